* Gavrel aperture bench: routed SW and hit-sampling flip-flops of both channels, hits either side of a clock edge
.param vdd=1.8
.include ../build/flow/front_end.spice

vvdd vdd 0 {vdd}

* clock and SW ports from 50 ohm sources with 200 ps edges
* Rising clock edges cross half the supply at 5 ns + k 10 ns. Each 60 ns slot resets the
* front end and lets two edges pass. The first four slots raise SW at 35 ns + offset, channel
* A's hit; the last four hold SW high from 5 ns and drop it at 35 ns + offset, channel B's.
vclock clock_source 0 pulse(0 {vdd} 4.9n 200p 200p 4.8n 10n)
vsw sw_source 0 pwl(0 0 34.00n 0 34.20n {vdd}
+ 48.90n {vdd} 49.10n 0 94.85n 0 95.05n {vdd}
+ 108.90n {vdd} 109.10n 0 154.95n 0 155.15n {vdd}
+ 168.90n {vdd} 169.10n 0 215.80n 0 216.00n {vdd}
+ 228.90n {vdd} 229.10n 0 244.90n 0 245.10n {vdd}
+ 274.00n {vdd} 274.20n 0 304.90n 0 305.10n {vdd}
+ 334.85n {vdd} 335.05n 0 364.90n 0 365.10n {vdd}
+ 394.95n {vdd} 395.15n 0 424.90n 0 425.10n {vdd}
+ 455.80n {vdd} 456.00n 0)
vreset reset_source 0 pwl(0 0 12n 0 12.2n {vdd}
+ 60n {vdd} 60.2n 0 72n 0 72.2n {vdd} 120n {vdd} 120.2n 0 132n 0 132.2n {vdd}
+ 180n {vdd} 180.2n 0 192n 0 192.2n {vdd} 240n {vdd} 240.2n 0 252n 0 252.2n {vdd}
+ 300n {vdd} 300.2n 0 312n 0 312.2n {vdd} 360n {vdd} 360.2n 0 372n 0 372.2n {vdd}
+ 420n {vdd} 420.2n 0 432n 0 432.2n {vdd})
rclock clock_source clk 50
rsw sw_source sw 50
rreset reset_source reset_in 50
xreset reset_in 0 0 vdd vdd reset_n sky130_fd_sc_hd__buf_2

* front end while armed: each hit flip-flop's clear and the reset from the rest of the control
xfront vdd 0 clk sw a_hit_seen a_hit_sampled a_seen_sampled b_hit_seen b_hit_sampled b_seen_sampled
+ reset_n reset_n reset_n gavrel_front_end

.control
set num_threads=1
save clk sw a_hit_sampled a_seen_sampled b_hit_sampled b_seen_sampled a_hit_seen b_hit_seen
tran 2p 480n 0 20p
wrdata aperture.txt v(clk) v(sw) v(a_hit_sampled) v(a_seen_sampled) v(b_hit_sampled) v(b_seen_sampled)
+ v(a_hit_seen) v(b_hit_seen)
.endc
.end
