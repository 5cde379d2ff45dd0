Gavrel comparator testbench: auto-zero, a 0.3 V lift and a 1.5 uA discharge through the trip

.param vdd=1.8
.include ../circuits/gavrel_bias.spice
.include ../circuits/gavrel_comparator.spice

* Supplies, the comparator on its own source
vdd vdd 0 {vdd}
vcomparator vdd comparator_vdd 0

* Bias
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbnc vbt vref vbp_idle vbpc_idle vbnc_idle vbt_idle vref_idle gavrel_bias

* Ramp capacitor, 4 pF as in the core
xramp ramp 0 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* Lift by 60 uA for 20 ns, then discharge at 1.5 uA
ilift 0 ramp pulse(0 60u 300n 1n 1n 20n 10u)
idischarge ramp 0 pulse(0 1.5u 340n 1n 1n 10u 20u)

* Auto-zero control through kit buffers; AZ_PRE opens 10 ns ahead of AZ_INV
vazpre azpre_source 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
vazinv azinv_source 0 pwl(0 {vdd} 210n {vdd} 210.2n 0)
razpre azpre_source azpre_in 50
razinv azinv_source azinv_in 50
xbufpre azpre_in 0 0 vdd vdd az_pre sky130_fd_sc_hd__buf_2
xbufinv azinv_in 0 0 vdd vdd az_inv sky130_fd_sc_hd__buf_2

xdut comparator_vdd 0 vbt vref ramp az_pre az_inv trip gavrel_comparator

* TRIP is read by a kit cell
xread trip 0 0 vdd vdd trip_read sky130_fd_sc_hd__buf_1

.save v(vdd) v(ramp) v(trip) i(vcomparator)
.tran 0.1n 1400n 0 1n

.control
set num_threads=1
run

* Auto-zero level, then the discharging ramp back through it
meas tran az_level find v(ramp) at=290n
meas tran armed_current avg i(vcomparator) from=240n to=290n
meas tran ramp_cross when v(ramp)=az_level fall=1 td=340n
let half = 0.5 * v(vdd)[0]
meas tran trip_time when v(trip)=$&half rise=1 td=340n
meas tran trip_level find v(ramp) at=trip_time

let trip_delay_ns = 1e9 * (trip_time - ramp_cross)
let trip_offset_mv = 1e3 * (trip_level - az_level)
let armed_ua = 1e6 * armed_current
echo trip_delay_ns = $&trip_delay_ns
echo trip_offset_mv = $&trip_offset_mv
echo armed_ua = $&armed_ua
.endc

.end
