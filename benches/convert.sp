* Gavrel convert bench: whole circuit with the control in d_cosim, four hits 1 us apart
.param vdd=1.8
.include control_drive.spice

* hits
* The first hit comes after the warm-up conversion that follows reset. Each hit stays high
* for 600 ns, as the switch node does, so it is still high when READY returns.
vhit hit_source 0 pwl(0 0
+ 1304.95n 0 1305.05n {vdd/2} 1305.15n {vdd} 1904.95n {vdd} 1905.05n {vdd/2} 1905.15n 0
+ 2304.7n 0 2304.8n {vdd/2} 2304.9n {vdd} 2904.7n {vdd} 2904.8n {vdd/2} 2904.9n 0
+ 3300n 0 3300.1n {vdd/2} 3300.2n {vdd} 3900n {vdd} 3900.1n {vdd/2} 3900.2n 0
+ 4295.05n 0 4295.15n {vdd/2} 4295.25n {vdd} 4895.05n {vdd} 4895.15n {vdd/2} 4895.25n 0)
vrefresh refresh_source 0 0
xtrip trip 0 0 vdd vdd trip_control sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save hit_source clock_source charge discharge valid ready overflow code0 code1 code2 code3 code4 code5 code6 ramp trip
tran 20p 5.3u 0 1n
wrdata convert.txt v(hit_source) v(clock_source) v(charge) v(discharge) v(valid) v(ready) v(overflow)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
wrdata convert_ramp.txt v(ramp) v(trip)
.endc
.end
