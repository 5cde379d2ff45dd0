* Gavrel bias: one reference mirror and a wide-swing generator for each channel

* One channel's generator, its sinks mirrored from the reference diode's gate on IREF
.subckt gavrel_bias_channel VDD VSS IREF VBP VBPC VBNC VBT VREF

* Reference sinks
* nfet_01v8 L=8, 0.5 uA per 2.5 um finger, as the reference diode
xsink_vbp VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
xsink_vbpc VBPC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=8 nf=12 ad=4.35 as=5.075 pd=33.48 ps=39.06
xsink_vbt VBT IREF VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=8 nf=10 ad=3.625 as=4.35 pd=27.9 ps=33.48

* Unit replica
* The unit, its steering switch and its cascode, with the unit gate taken from the cascode
* drain, so the replica unit sees exactly the V_SD of the core's units.
* pfet_01v8 W=12.9 L=16 at 1.5 uA: gm/ID 8, as the unit
xreplica_unit replica_drain VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
* switch held on, as a steering switch
xreplica_switch replica_source VSS replica_drain VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt L=1 in two 3.75 um fingers at 0.2 uA/um: gm/ID 14, as the cascodes
xreplica_cascode VBP VBPC replica_source VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16

* Cascode gate
* lvt L=5 in 0.42 um fingers at 6 uA (1.8 uA/um). Keep the fingers at 0.42 um, because the
* narrow-width shift is what makes the diode track the cascode over corners.
* VBPC splits the headroom between the units and the cascodes. The 40 unit drains swap
* between the ramp and dump cascode levels at every charge edge, and a unit close to
* V_DSsat still holds drain charge that follows V_SD (30 fF a unit at 0.33 V, 7 fF at
* 0.46 V), which made the threshold mismatch of the two cascodes the largest offset term
* with L=4. L=6 left the ramp cascode too little at the ramp peak at fs_125C_1v62, where the
* stretch factor fell to 39.11.
xcascode_diode VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=5 nf=8 ad=0.4872 as=0.5964 pd=5.88 ps=7.14

* NMOS cascode gate
* pfet_01v8 L=16 at the unit density (gm/ID 8), 1 uA
xncascode_source VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=16 ad=2.494 as=2.494 pd=17.78 ps=17.78
* nfet_01v8 W=0.42 L=16 at 2.4 uA/um (gm/ID 2.6) holds VBNC between 1.18 and 1.20 V at all three
* corners. A VBNC sweep gave the flattest sink current down to the lowest ramp level near 1.15 V
* at every corner, although that puts the mirror 0.1 V above its V_DSsat at tt.
xncascode_diode VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Preamplifier tail gate
* pfet_01v8 L=2 at 1.25 uA/um: gm/ID 7, 5 uA
xtail_diode VBT VBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Comparator reference
* source copies the tail diode, so VREF follows the preamplifier current
xvref_source VREF VBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet_01v8 L=1 at 2.5 uA/um: gm/ID 12.6, the density of the preamplifier loads
xvref_diode VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8 pF on the diode's 1/gm (14 to 19 kOhm) filters the bias noise that reaches the input pair,
* and the time constant stays at 170 ns or less (ff_125C_1v98). A resistor in front of the pair
* filtered better, but its 5 us node held the gate-charge kick of each conversion into the next.
xcap_vref VREF VSS sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1

* Decoupling
* 2 fF/um2 on (w + 0.15) x (l + 0.15): 5 pF, 1 pF and 0.5 pF
xcap_vbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcap_vbpc VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_vbt VBT VDD sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcap_vbnc VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Wire estimates
cw_vbp VBP VSS 20f
cw_vbpc VBPC VSS 20f
cw_vbnc VBNC VSS 10f

.ends gavrel_bias_channel


* A generator for each channel, so that the charge edges of one channel reach the other only
* through the reference gate and the supply.
.subckt gavrel_bias VDD VSS IREF VBP_A VBPC_A VBNC_A VBT_A VREF_A VBP_B VBPC_B VBNC_B VBT_B VREF_B

* Reference mirror
* nfet_01v8 L=8, 0.5 uA per 2.5 um finger: gm/ID 15, V_DSsat 0.11 V. The low V_DSsat keeps the
* VBP sinks in saturation at ss_n40C_1v62, where VBP sits only 0.26 V above VSS.
xref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=8 nf=20 ad=7.25 as=7.975 pd=55.8 ps=61.38

xchannel_a VDD VSS IREF VBP_A VBPC_A VBNC_A VBT_A VREF_A gavrel_bias_channel
xchannel_b VDD VSS IREF VBP_B VBPC_B VBNC_B VBT_B VREF_B gavrel_bias_channel

* IREF runs to both generators' sinks
cw_iref IREF VSS 20f

.ends gavrel_bias
