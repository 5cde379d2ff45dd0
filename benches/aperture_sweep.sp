* Gavrel aperture sweep: where between two 10 ps steps the first counted edge is decided
.param vdd=1.8
.include ../build/flow/front_end.spice

vvdd vdd 0 {vdd}

* As the aperture bench, with eight slots and hits 20 to 10 ps before and 10 to 60 ps after
* the clock edge at 35 ns + k 60 ns.
vclock clock_source 0 pulse(0 {vdd} 4.9n 200p 200p 4.8n 10n)
vhit hit_source 0 pwl(0 0
+ 34.88n 0 35.08n {vdd} 49n {vdd} 49.2n 0
+ 94.89n 0 95.09n {vdd} 109n {vdd} 109.2n 0
+ 154.91n 0 155.11n {vdd} 169n {vdd} 169.2n 0
+ 214.92n 0 215.12n {vdd} 229n {vdd} 229.2n 0
+ 274.93n 0 275.13n {vdd} 289n {vdd} 289.2n 0
+ 334.94n 0 335.14n {vdd} 349n {vdd} 349.2n 0
+ 394.95n 0 395.15n {vdd} 409n {vdd} 409.2n 0
+ 454.96n 0 455.16n {vdd} 469n {vdd} 469.2n 0)
vreset reset_source 0 pwl(0 0 12n 0 12.2n {vdd} 60n {vdd} 60.2n 0 72n 0 72.2n {vdd} 120n {vdd} 120.2n 0 132n 0 132.2n {vdd}
+ 180n {vdd} 180.2n 0 192n 0 192.2n {vdd} 240n {vdd} 240.2n 0 252n 0 252.2n {vdd} 300n {vdd} 300.2n 0 312n 0 312.2n {vdd}
+ 360n {vdd} 360.2n 0 372n 0 372.2n {vdd} 420n {vdd} 420.2n 0 432n 0 432.2n {vdd})
rclock clock_source clk 50
rhit hit_source hit 50
rreset reset_source reset_in 50
xreset reset_in 0 0 vdd vdd reset_n sky130_fd_sc_hd__buf_2

xfront vdd 0 clk hit hit_seen hit_sampled seen_sampled reset_n reset_n gavrel_front_end

.control
set num_threads=1
save clk hit hit_sampled seen_sampled
tran 2p 480n 0 20p
wrdata aperture.txt v(clk) v(hit) v(hit_sampled) v(seen_sampled)
.endc
.end
