Gavrel jitter estimate from .noise: comparator at its trip point, coupling-node kT/C and source noise

.param vdd=1.8

* The stretcher (bias, core and comparator) converts 10 and 20 ns, so that the noise is
* referred to input time with the ramp's own slopes at this corner. Its netlist brings the
* bias and comparator subcircuits that the noise circuits below use too.
.include stretcher_drive.spice

* The noise circuits on a supply of their own, switched off through the transients, where
* their open loops would slow the stretcher's runs many times over at ss_n40C_1v62
vnoise vdd_noise 0 {vdd}
iref_noise vdd_noise iref_noise 10u
xbias vdd_noise 0 iref_noise vbp vbpc vbnc vbt vref vbp_idle vbpc_idle vbnc_idle vbt_idle vref_idle gavrel_bias

* Comparator at its trip point
* Both auto-zero switches are inductors here, so the operating point is the
* auto-zeroed one while the loops stay open for the noise analysis.
xpreamp vdd_noise 0 vbt vref ramp_in outm outp gavrel_comparator_preamp
lazpre outm ramp_in 1e9
cinput ramp_in inject 1
vinject inject 0 dc 0 ac 1
xcouple outm coupled sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xgain vdd_noise 0 coupled gain hold gavrel_comparator_gain
lazinv coupled gain 1e9
xoutput vdd_noise 0 gain trip_noise gavrel_comparator_output

* kT/C of the coupling capacitor alone
* The gate of the gain stage adds to the sampled node, so this overstates the term.
vktc ktc_source 0 dc 0 ac 0
rktc ktc_source ktc 1k
xktc ktc 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* Charge sources: 40 units on the bias line, drains held at the steering level
* One device with m=40 has the noise power of forty independent units.
xunits charge_drain vbp vdd_noise vdd_noise sky130_fd_pr__pfet_01v8 w=12.9 l=16 m=40 ad=3.741 as=3.741 pd=26.38 ps=26.38
vcharge_sense charge_drain charge_level 0
vcharge_level charge_level 0 {vdd-0.4}
hcharge charge_noise 0 vcharge_sense 1

* Discharge source: unit 41 into the cascoded NMOS mirror
xunit41 sink_in vbp vdd_noise vdd_noise sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xcascode_in sink_in vbnc tail_in 0 sky130_fd_pr__nfet_01v8 w=0.53 l=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
xmirror_in tail_in sink_in 0 0 sky130_fd_pr__nfet_01v8 w=4.25 l=20 ad=1.232 as=1.232 pd=9.08 ps=9.08
xmirror_out tail_out sink_in 0 0 sky130_fd_pr__nfet_01v8 w=4.25 l=20 ad=1.232 as=1.232 pd=9.08 ps=9.08
xcascode_out sink_drain vbnc tail_out 0 sky130_fd_pr__nfet_01v8 w=0.53 l=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
vsink_sense sink_level sink_drain 0
vsink_level sink_level 0 0.7
hsink sink_noise 0 vsink_sense 1

.control
set num_threads=1
* Each analysis's figures are kept in the const plot, since the transients' resets renumber
* the plots; a vector must be there before another plot can write it.
setplot const
let charge_current = 0
let gain_total = 0
let gain_coupled = 0
let comparator_power = 0
let ktc_power = 0
let charge_power = 0
let sink_power = 0
op
let half = v(vdd) / 2
set half_supply = $&half
let const.charge_current = i(vcharge_sense)

* The ramp's slope at the trip and the stretch factor, from conversions of 10 and 20 ns
* The trip is read after the first 40 ns of the discharge, as in the stretch bench, and the
* slope is the ramp's fall over the 20 ns before it.
setplot const
let intervals = vector(2)
let durations = vector(2)
let fall_slope = 0
let run = 0
save charge discharge trip ramp
foreach interval 10n 20n
  alterparam tcharge=$interval
  reset
  alter vnoise dc = 0
  alter iref_noise dc = 0
  tran 20p 1u 0 1n
  meas tran charge_start when v(charge)=$half_supply rise=1
  meas tran charge_end when v(charge)=$half_supply fall=1
  meas tran discharge_start when v(discharge)=$half_supply rise=1
  let blank_end = discharge_start + 40n
  meas tran trip_time when v(trip)=$half_supply rise=1 td=$&blank_end
  let before_trip = trip_time - 20n
  meas tran ramp_before find v(ramp) at=$&before_trip
  meas tran ramp_at_trip find v(ramp) at=$&trip_time
  let const.intervals[const.run] = charge_end - charge_start
  let const.durations[const.run] = trip_time - discharge_start
  let const.fall_slope = (ramp_before - ramp_at_trip) / 20n
  let const.run = const.run + 1
end
setplot const
* Every node kept again and the noise circuits on again for the noise analyses
delete all
reset

* After a noise analysis the spectrum is the plot before the integrated one.

* gains from the ramp, below the comparator's own poles
ac lin 1 10k 10k
let const.gain_total = abs(v(gain) / v(ramp_in))
let const.gain_coupled = abs(v(coupled) / v(ramp_in))

* Trip-point noise at the gain stage output
* A .save would drop the noise vectors, so every node is kept; the circuit is small.
* Noise below 10 kHz is nearly the same in the auto-zero sample and at the trip, so it is left out.
noise v(gain) vinject dec 20 10k 10g
setplot previous
let const.comparator_power = mean(onoise_spectrum^2 * frequency) * length(frequency) * ln(10) / 20

noise v(ktc) vktc dec 20 1k 100g
setplot previous
let const.ktc_power = mean(onoise_spectrum^2 * frequency) * length(frequency) * ln(10) / 20

* Source charge over T and 40 T at T = 20 ns, with the window |sin(pi f t)/(pi f)|^2 smoothed
noise v(charge_noise) vinject dec 20 1k 10g
setplot previous
let window = 20n^2 / (1 + 2 * pi^2 * frequency^2 * 20n^2)
let const.charge_power = mean(onoise_spectrum^2 * window * frequency) * length(frequency) * ln(10) / 20

noise v(sink_noise) vinject dec 20 1k 10g
setplot previous
let window = 800n^2 / (1 + 2 * pi^2 * frequency^2 * 800n^2)
let const.sink_power = mean(onoise_spectrum^2 * window * frequency) * length(frequency) * ln(10) / 20

setplot const
let stretch_factor = (durations[1] - durations[0]) / (intervals[1] - intervals[0])
let fall_mv_per_ns = fall_slope * 1e-6

* Input-referred: one ps of input moves the trip by the stretch factor times the ramp's
* fall in a ps; the sources' charge over the charge current of the 40 units.
let ramp_per_ps = fall_slope * stretch_factor * 1p
let comparator_ps = sqrt(2 * comparator_power) / gain_total / ramp_per_ps
let ktc_ps = sqrt(ktc_power) / gain_coupled / ramp_per_ps
let source_ps = sqrt(charge_power + sink_power) / charge_current / 1p
let ramp_uv_per_ps = ramp_per_ps * 1e6
let charge_ua = charge_current * 1e6
echo stretch_factor = $&stretch_factor
echo fall_mv_per_ns = $&fall_mv_per_ns
echo ramp_uv_per_ps = $&ramp_uv_per_ps
echo charge_ua = $&charge_ua
let rms_ps = sqrt(comparator_ps^2 + ktc_ps^2 + source_ps^2)
echo comparator_ps = $&comparator_ps
echo ktc_ps = $&ktc_ps
echo source_ps = $&source_ps
echo rms_ps = $&rms_ps
echo rms_ps is an estimate from .noise, with the held sample counted twice and coupling kT/C and source noise added
.endc

.end
