* Gavrel convert bench: the two-channel macro with its control in d_cosim, SW at 1 MHz
.param vdd=1.8
.include pingpong_drive.spice

* switch node
* Three cycles 1 us apart with duty cycles of 10, 50 and 90 %. Channel A sees T = 10.05, 15
* and 19.95 ns on the rising edges and channel B 19.95, 10.3 and 10.05 ns on the falling
* ones. The first rising edge comes 10 ns after the READY of the warm-up that follows reset.
* The duty cycle only rises, because a falling edge must come at least one conversion after
* the one before.
vsw sw_source 0 pwl(0 0
+ 1104.95n 0 1105.05n {vdd/2} 1105.15n {vdd} 1205.05n {vdd} 1205.15n {vdd/2} 1205.25n 0
+ 2100n 0 2100.1n {vdd/2} 2100.2n {vdd} 2604.7n {vdd} 2604.8n {vdd/2} 2604.9n 0
+ 3095.05n 0 3095.15n {vdd/2} 3095.25n {vdd} 3994.95n {vdd} 3995.05n {vdd/2} 3995.15n 0)
vrefresh refresh_source 0 0

.control
set num_threads=1
save sw_source clock_source charge_a discharge_a valid_a ready_a overflow_a
+ code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_a6
+ charge_b discharge_b valid_b ready_b overflow_b
+ code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 ramp_a trip_a ramp_b trip_b
tran 20p 4.99u 0 1n
wrdata convert_a.txt v(sw_source) v(clock_source) v(charge_a) v(discharge_a) v(valid_a) v(ready_a) v(overflow_a)
+ v(code_a0) v(code_a1) v(code_a2) v(code_a3) v(code_a4) v(code_a5) v(code_a6) v(trip_a)
wrdata convert_b.txt v(sw_source) v(clock_source) v(charge_b) v(discharge_b) v(valid_b) v(ready_b) v(overflow_b)
+ v(code_b0) v(code_b1) v(code_b2) v(code_b3) v(code_b4) v(code_b5) v(code_b6) v(trip_b)
wrdata convert_ramp.txt v(ramp_a) v(ramp_b)
.endc
.end
