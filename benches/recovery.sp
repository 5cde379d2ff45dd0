* Gavrel recovery bench: a conversion with no trip, then hits 1, 2 and 3 us after it
.param vdd=1.8
.include control_drive.spice

* hits
* The first hit has the shortest interval, so the ramp runs furthest below its start level
* before the time-out. The second comes 1 us later, while READY is still low, and must be
* ignored. The third is the conversion after the time-out and the fourth its reference.
vhit hit_source 0 pwl(0 0
+ 1304.95n 0 1305.05n {vdd/2} 1305.15n {vdd} 1904.95n {vdd} 1905.05n {vdd/2} 1905.15n 0
+ 2304.95n 0 2305.05n {vdd/2} 2305.15n {vdd} 2904.95n {vdd} 2905.05n {vdd/2} 2905.15n 0
+ 3304.95n 0 3305.05n {vdd/2} 3305.15n {vdd} 3904.95n {vdd} 3905.05n {vdd/2} 3905.15n 0
+ 4304.95n 0 4305.05n {vdd/2} 4305.15n {vdd} 4904.95n {vdd} 4905.05n {vdd/2} 4905.15n 0)
vrefresh refresh_source 0 0

* TRIP is kept from the control through the first conversion only
* The warm-up after reset still sees TRIP. The enable returns 5 ns before the time-out edge,
* too late for the synchroniser to stop the conversion.
xtrip trip 0 0 vdd vdd trip_read sky130_fd_sc_hd__buf_1
venable enable_source 0 pwl(0 {vdd} 1290n {vdd} 1290.2n 0 2200n 0 2200.2n {vdd})
renable enable_source enable_in 50
xenable enable_in 0 0 vdd vdd enable sky130_fd_sc_hd__buf_1
xgate trip_read enable 0 0 vdd vdd trip_control sky130_fd_sc_hd__and2_1

.control
set num_threads=1
save hit_source clock_source charge discharge valid ready overflow code0 code1 code2 code3 code4 code5 code6 ramp trip
tran 20p 5.3u 0 1n
wrdata recovery.txt v(hit_source) v(clock_source) v(charge) v(discharge) v(valid) v(ready) v(overflow)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
wrdata recovery_ramp.txt v(ramp) v(trip)
.endc
.end
