Gavrel jitter estimate from .noise: comparator at its trip point, coupling-node kT/C and source noise

.param vdd=1.8
.include ../circuits/gavrel_bias.spice
.include ../circuits/gavrel_comparator.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbnc vbt vref vbp_idle vbpc_idle vbnc_idle vbt_idle vref_idle gavrel_bias

* Comparator at its trip point
* Both auto-zero switches are inductors here, so the operating point is the
* auto-zeroed one while the loops stay open for the noise analysis.
xpreamp vdd 0 vbt vref ramp_in outm outp gavrel_comparator_preamp
lazpre outm ramp_in 1e9
cinput ramp_in inject 1
vinject inject 0 dc 0 ac 1
xcouple outm coupled sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xgain vdd 0 coupled gain hold gavrel_comparator_gain
lazinv coupled gain 1e9
xoutput vdd 0 gain trip gavrel_comparator_output

* kT/C of the coupling capacitor alone
* The gate of the gain stage adds to the sampled node, so this overstates the term.
vktc ktc_source 0 dc 0 ac 0
rktc ktc_source ktc 1k
xktc ktc 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* Charge sources: 40 units on the bias line, drains held at the steering level
* One device with m=40 has the noise power of forty independent units.
xunits charge_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.9 l=16 m=40 ad=3.741 as=3.741 pd=26.38 ps=26.38
vcharge_sense charge_drain charge_level 0
vcharge_level charge_level 0 {vdd-0.4}
hcharge charge_noise 0 vcharge_sense 1

* Discharge source: unit 41 into the cascoded NMOS mirror
xunit41 sink_in vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xcascode_in sink_in vbnc tail_in 0 sky130_fd_pr__nfet_01v8 w=0.53 l=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
xmirror_in tail_in sink_in 0 0 sky130_fd_pr__nfet_01v8 w=4.25 l=20 ad=1.232 as=1.232 pd=9.08 ps=9.08
xmirror_out tail_out sink_in 0 0 sky130_fd_pr__nfet_01v8 w=4.25 l=20 ad=1.232 as=1.232 pd=9.08 ps=9.08
xcascode_out sink_drain vbnc tail_out 0 sky130_fd_pr__nfet_01v8 w=0.53 l=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
vsink_sense sink_level sink_drain 0
vsink_level sink_level 0 0.7
hsink sink_noise 0 vsink_sense 1

.control
set num_threads=1
op

* gains from the ramp, below the comparator's own poles
ac lin 1 10k 10k
let gain_total = abs(v(gain) / v(ramp_in))
let gain_coupled = abs(v(coupled) / v(ramp_in))

* Trip-point noise at the gain stage output
* A .save would drop the noise vectors, so every node is kept; the circuit is small.
* Noise below 10 kHz is nearly the same in the auto-zero sample and at the trip, so it is left out.
noise v(gain) vinject dec 20 10k 10g
setplot noise1
let comparator_power = mean(onoise_spectrum^2 * frequency) * length(frequency) * ln(10) / 20

noise v(ktc) vktc dec 20 1k 100g
setplot noise3
let ktc_power = mean(onoise_spectrum^2 * frequency) * length(frequency) * ln(10) / 20

* Source charge over T and 40 T at T = 20 ns, with the window |sin(pi f t)/(pi f)|^2 smoothed
noise v(charge_noise) vinject dec 20 1k 10g
setplot noise5
let window = 20n^2 / (1 + 2 * pi^2 * frequency^2 * 20n^2)
let charge_power = mean(onoise_spectrum^2 * window * frequency) * length(frequency) * ln(10) / 20

noise v(sink_noise) vinject dec 20 1k 10g
setplot noise7
let window = 800n^2 / (1 + 2 * pi^2 * frequency^2 * 800n^2)
let sink_power = mean(onoise_spectrum^2 * window * frequency) * length(frequency) * ln(10) / 20

* Input-referred: 15 uV of ramp or 60 uA for 1 ps
let comparator_ps = sqrt(2 * noise1.comparator_power) / ac1.gain_total / 15u
let ktc_ps = sqrt(noise3.ktc_power) / ac1.gain_coupled / 15u
let source_ps = sqrt(noise5.charge_power + noise7.sink_power) / 60u / 1p
let rms_ps = sqrt(comparator_ps^2 + ktc_ps^2 + source_ps^2)
echo comparator_ps = $&comparator_ps
echo ktc_ps = $&ktc_ps
echo source_ps = $&source_ps
echo rms_ps = $&rms_ps
echo rms_ps is an estimate from .noise, with the held sample counted twice and coupling kT/C and source noise added
.endc

.end
