* Gavrel auto-zeroed comparator

* Preamplifier
* OUTM falls when RAMP rises. The loads are sized at the current density of the
* VREF diode in the bias, so the stage balances with RAMP near VREF.
.subckt gavrel_comparator_preamp VDD VSS VBT VREF RAMP OUTM OUTP
* tail
* gm/ID 7 at 1.25 uA/um, mirrors the W=4 VBT diode: 20 uA nominal
xtail tail VBT VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair
* gm/ID 16 at 0.1 uA/um (13.6 at ff_125C_1v98). The load noise is divided by the pair's gm,
* so W=100 rather than 50 took about 2 ps off the jitter at ff. L=1 keeps gm/gds near 50, so
* the pair barely loads the outputs.
* Bulk at VDD rather than at the tail. Auto-zero holds V_SD equal to V_SG, which at fs_125C_1v62
* is 0.29 V with the back bias and 0.15 V without it, for a gm/gds of 35 against 9. At
* ss_n40C_1v62 the tail sits near VDD, so the pair is hardly back-biased.
* eight fingers, drains inside, to halve the junction on the outputs
xinm OUTM RAMP tail VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9
xinp OUTP VREF tail VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9

* diode loads
* gm/ID 12.6 at 2.5 uA/um with the cross device, as the VREF diode (W=2 L=1 at 5 uA)
xdiodem OUTM OUTM VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xdiodep OUTP OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98

* cross-coupled pair
* 0.82 of the diode. A higher ratio buys gain, but the gain then follows the load mismatch so
* steeply that the comparator delay becomes the largest offset term: 0.87 doubled the offset
* sigma of the schematic mismatch run.
xcrossm OUTM OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xcrossp OUTP OUTM VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* wire estimates
cw_ramp RAMP VSS 10f
cw_outm OUTM VSS 3f
.ends gavrel_comparator_preamp

* Transmission gate, closed while CLOSE is high
.subckt gavrel_comparator_switch VDD VSS CLOSE A B
xinvn closeb CLOSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp closeb CLOSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* L=0.5 keeps the leakage onto the ramp low at 125 C; 10 kOhm is far below the 4 pF pole
xpassn A CLOSE B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpassp A closeb B VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gavrel_comparator_switch

* T-switch, closed while CLOSE is high
* When open, the middle node is held at HOLD, so the switch on A sees almost no
* voltage and does not leak onto A. The hold switch closes only after the
* series switches have opened, because an overlap would pull A towards HOLD.
.subckt gavrel_comparator_tswitch VDD VSS CLOSE A B HOLD
* phases
xinv1n closeb CLOSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p closeb CLOSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2n shuntb closeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p shuntb closeb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3n shunt shuntb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3p shunt shuntb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* series switches, minimum size for the least charge on A
xseriesan A CLOSE middle VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xseriesap A closeb middle VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xseriesbn middle CLOSE B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xseriesbp middle closeb B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold switch
xholdn middle shunt HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdp middle shuntb HOLD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gavrel_comparator_tswitch

* AC-coupled gain stage and its trip-level replica
.subckt gavrel_comparator_gain VDD VSS IN OUT HOLD
* 16 uA at the trip point, gm/ID 4.9 (nfet) and 5.0 (lvt pfet); L=1 trades gain for
* speed, since the stage lag is C/gds and sets most of the trip delay
xgainn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgainp OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica, shorted to its own trip level
* same widths at L=4 for 2 uA; its level sits 27 mV below the stage, close enough to stop leakage
xholdn HOLD HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xholdp HOLD HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends gavrel_comparator_gain

* Output inverter and buffer
.subckt gavrel_comparator_output VDD VSS IN TRIP
* output inverter, the gain stage's ratio and length so that both trip at the same level
* gm/ID 4.9 and 5.0 as the gain stage; sigma(Vm) 4.1 to 4.3 mV at 3 um2 of gate, 10 uA at the trip point
xoutn mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xoutp mid IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* buffer
* L=0.5 in the first stage limits its current while the output inverter passes mid-rail
xbuf1n midb mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1p midb mid VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xbuf2n TRIP midb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xbuf2p TRIP midb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=2.18 ps=2.18

* wire estimate
cw_trip TRIP VSS 5f
.ends gavrel_comparator_output

* Comparator
.subckt gavrel_comparator VDD VSS VBT VREF RAMP AZ_PRE AZ_INV TRIP
xpreamp VDD VSS VBT VREF RAMP outm outp gavrel_comparator_preamp
xazpre VDD VSS AZ_PRE outm RAMP gavrel_comparator_switch

* coupling capacitor, 249 fF
xcouple outm coupled sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xgain VDD VSS coupled gain hold gavrel_comparator_gain
xazinv VDD VSS AZ_INV coupled gain hold gavrel_comparator_tswitch
xoutput VDD VSS gain TRIP gavrel_comparator_output
.ends gavrel_comparator
