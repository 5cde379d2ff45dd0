* Gavrel aperture sweep: where between two 10 ps steps the first counted edge is decided, on both channels
.param vdd=1.8
.include ../build/flow/front_end.spice

vvdd vdd 0 {vdd}

* As the aperture bench, with eight slots for each channel and hits 20 to 10 ps before and 10
* to 60 ps after the clock edge at 35 ns + k 60 ns: rising SW edges for channel A, then falling
* ones for channel B.
vclock clock_source 0 pulse(0 {vdd} 4.9n 200p 200p 4.8n 10n)
vsw sw_source 0 pwl(0 0 34.88n 0 35.08n {vdd}
+ 48.90n {vdd} 49.10n 0 94.89n 0 95.09n {vdd}
+ 108.90n {vdd} 109.10n 0 154.91n 0 155.11n {vdd}
+ 168.90n {vdd} 169.10n 0 214.92n 0 215.12n {vdd}
+ 228.90n {vdd} 229.10n 0 274.93n 0 275.13n {vdd}
+ 288.90n {vdd} 289.10n 0 334.94n 0 335.14n {vdd}
+ 348.90n {vdd} 349.10n 0 394.95n 0 395.15n {vdd}
+ 408.90n {vdd} 409.10n 0 454.96n 0 455.16n {vdd}
+ 468.90n {vdd} 469.10n 0 484.90n 0 485.10n {vdd}
+ 514.88n {vdd} 515.08n 0 544.90n 0 545.10n {vdd}
+ 574.89n {vdd} 575.09n 0 604.90n 0 605.10n {vdd}
+ 634.91n {vdd} 635.11n 0 664.90n 0 665.10n {vdd}
+ 694.92n {vdd} 695.12n 0 724.90n 0 725.10n {vdd}
+ 754.93n {vdd} 755.13n 0 784.90n 0 785.10n {vdd}
+ 814.94n {vdd} 815.14n 0 844.90n 0 845.10n {vdd}
+ 874.95n {vdd} 875.15n 0 904.90n 0 905.10n {vdd}
+ 934.96n {vdd} 935.16n 0)
vreset reset_source 0 pwl(0 0 12n 0 12.2n {vdd}
+ 60n {vdd} 60.2n 0 72n 0 72.2n {vdd} 120n {vdd} 120.2n 0 132n 0 132.2n {vdd}
+ 180n {vdd} 180.2n 0 192n 0 192.2n {vdd} 240n {vdd} 240.2n 0 252n 0 252.2n {vdd}
+ 300n {vdd} 300.2n 0 312n 0 312.2n {vdd} 360n {vdd} 360.2n 0 372n 0 372.2n {vdd}
+ 420n {vdd} 420.2n 0 432n 0 432.2n {vdd} 480n {vdd} 480.2n 0 492n 0 492.2n {vdd}
+ 540n {vdd} 540.2n 0 552n 0 552.2n {vdd} 600n {vdd} 600.2n 0 612n 0 612.2n {vdd}
+ 660n {vdd} 660.2n 0 672n 0 672.2n {vdd} 720n {vdd} 720.2n 0 732n 0 732.2n {vdd}
+ 780n {vdd} 780.2n 0 792n 0 792.2n {vdd} 840n {vdd} 840.2n 0 852n 0 852.2n {vdd}
+ 900n {vdd} 900.2n 0 912n 0 912.2n {vdd})
rclock clock_source clk 50
rsw sw_source sw 50
rreset reset_source reset_in 50
xreset reset_in 0 0 vdd vdd reset_n sky130_fd_sc_hd__buf_2

xfront vdd 0 clk sw a_hit_seen a_hit_sampled a_seen_sampled b_hit_seen b_hit_sampled b_seen_sampled
+ reset_n reset_n reset_n gavrel_front_end

.control
set num_threads=1
save clk sw a_hit_sampled a_seen_sampled b_hit_sampled b_seen_sampled a_hit_seen b_hit_seen
tran 2p 960n 0 20p
wrdata aperture.txt v(clk) v(sw) v(a_hit_sampled) v(a_seen_sampled) v(b_hit_sampled) v(b_seen_sampled)
+ v(a_hit_seen) v(b_hit_seen)
.endc
.end
