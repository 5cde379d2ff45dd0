* Gavrel aperture bench: routed hit and hit-sampling flip-flops, hits either side of a clock edge
.param vdd=1.8
.include ../build/flow/front_end.spice

vvdd vdd 0 {vdd}

* clock and hit ports from 50 ohm sources with 200 ps edges
* Rising clock edges cross half the supply at 5 ns + k 10 ns. Each 60 ns slot resets the
* front end, lets two edges pass with the hit low, and raises the hit at 35 ns + offset.
vclock clock_source 0 pulse(0 {vdd} 4.9n 200p 200p 4.8n 10n)
vhit hit_source 0 pwl(0 0
+ 34.0n 0 34.2n {vdd} 49n {vdd} 49.2n 0
+ 94.85n 0 95.05n {vdd} 109n {vdd} 109.2n 0
+ 154.95n 0 155.15n {vdd} 169n {vdd} 169.2n 0
+ 215.8n 0 216n {vdd} 229n {vdd} 229.2n 0)
vreset reset_source 0 pwl(0 0 12n 0 12.2n {vdd} 60n {vdd} 60.2n 0 72n 0 72.2n {vdd}
+ 120n {vdd} 120.2n 0 132n 0 132.2n {vdd} 180n {vdd} 180.2n 0 192n 0 192.2n {vdd})
rclock clock_source clk 50
rhit hit_source hit 50
rreset reset_source reset_in 50
xreset reset_in 0 0 vdd vdd reset_n sky130_fd_sc_hd__buf_2

* front end while armed: the hit flip-flop's clear and the reset from the rest of the control
xfront vdd 0 clk hit hit_seen hit_sampled seen_sampled reset_n reset_n gavrel_front_end

.control
set num_threads=1
save clk hit hit_sampled seen_sampled
tran 2p 240n 0 20p
wrdata aperture.txt v(clk) v(hit) v(hit_sampled) v(seen_sampled)
.endc
.end
