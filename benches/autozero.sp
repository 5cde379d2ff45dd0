Gavrel auto-zero loop: phase margin of the preamplifier in unity feedback on the ramp capacitor

.param vdd=1.8
.include ../circuits/gavrel_bias.spice
.include ../circuits/gavrel_comparator.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbnc vbt vref vbp_idle vbpc_idle vbnc_idle vbt_idle vref_idle gavrel_bias

* Comparator in its auto-zero state, loop open at the preamplifier input
* The inductor closes the loop for the operating point and the capacitor
* injects the test signal, so the ramp capacitor still loads the switch.
xpreamp vdd 0 vbt vref ramp_in outm outp gavrel_comparator_preamp
xazpre vdd 0 vdd outm ramp gavrel_comparator_switch
xramp ramp 0 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
lbreak ramp ramp_in 1e6
cbreak ramp_in inject 1
vinject inject 0 dc 0 ac 1

* Gain stage, shorted as during auto-zero, with its output stage
xcouple outm coupled sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xgain vdd 0 coupled gain hold gavrel_comparator_gain
xazinv vdd 0 vdd coupled gain hold gavrel_comparator_tswitch
xoutput vdd 0 gain trip gavrel_comparator_output

.save v(ramp) v(ramp_in) v(outm)

.control
set num_threads=1
op
ac dec 40 1k 10g

let loop = -v(ramp) / v(ramp_in)
let loop_mag = abs(loop)
let loop_deg = 180 / pi * cph(loop)
let preamp_mag = abs(v(outm) / v(ramp_in))
meas ac unity_hz when loop_mag=1 fall=1
meas ac unity_deg find loop_deg at=unity_hz
meas ac low_gain find preamp_mag at=1k

* Phase of the loop gain taken in (-360, 0], so a loop that feeds back positively
* at low frequencies reads as a negative margin.
let loop_lag = unity_deg - 360 * floor((unity_deg + 360) / 360)
let phase_margin_deg = 180 + loop_lag
let preamp_gain = low_gain
echo phase_margin_deg = $&phase_margin_deg
echo preamp_gain = $&preamp_gain
.endc

.end
