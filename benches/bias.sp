Gavrel bias testbench: bias lines under the core's unit and sink loads

.include ../circuits/gavrel_bias.spice

* Supplies and reference
vdd vdd 0 {vdd}
vbias_supply vdd bias_vdd 0
iref bias_vdd iref 10u

xbias bias_vdd 0 iref vbp vbpc vbnc vbt vref vbp_idle vbpc_idle vbnc_idle vbt_idle vref_idle gavrel_bias

* Rest of the core on VBP
* The 40 other units only load VBP here, so one instance with m stands for them.
xload_units load_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.9 l=16 m=40 ad=3.741 as=3.741 pd=26.38 ps=26.38
xload_keeper load_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=77.4 l=16 nf=6 ad=11.22 as=14.96 pd=79.14 ps=105.5
xload_holder load_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=77.4 l=16 nf=6 ad=11.22 as=14.96 pd=79.14 ps=105.5
vload_drain load_drain 0 {vdd - 0.3}

* Unit stack with the ramp at its lowest level
xlow_unit low_unit vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xlow_switch low_source 0 low_unit vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_cascode low_drain vbpc low_source vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
vlow low_drain 0 0.45

* Unit stack with the ramp at its highest peak
xhigh_unit high_unit vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xhigh_switch high_source 0 high_unit vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_cascode high_drain vbpc high_source vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
vhigh high_drain 0 1.04

* Sink reference unit, as unit 41
xsink_unit sink_unit vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xsink_unit_switch sink_source 0 sink_unit vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_unit_cascode sink_in vbpc sink_source vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* Wide-swing sink mirror
* A second output at 0.75 V gives the saturated current to compare with.
xmirror_in sink_tail_in sink_in 0 0 sky130_fd_pr__nfet_01v8 w=4.25 l=20 ad=1.232 as=1.232 pd=9.08 ps=9.08
xncascode_in sink_in vbnc sink_tail_in 0 sky130_fd_pr__nfet_01v8 w=0.53 l=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
xmirror_out sink_tail_out sink_in 0 0 sky130_fd_pr__nfet_01v8 w=4.25 l=20 ad=1.232 as=1.232 pd=9.08 ps=9.08
xncascode_out sink_out vbnc sink_tail_out 0 sky130_fd_pr__nfet_01v8 w=0.53 l=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
xsink_switch sink_drain vdd sink_out 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vsink sink_drain 0 0.38
xmirror_top top_tail sink_in 0 0 sky130_fd_pr__nfet_01v8 w=4.25 l=20 ad=1.232 as=1.232 pd=9.08 ps=9.08
xncascode_top top_out vbnc top_tail 0 sky130_fd_pr__nfet_01v8 w=0.53 l=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
xswitch_top top_drain vdd top_out 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vtop top_drain 0 0.75

.control
set num_threads=1
save v(vdd) v(vbp) v(vbpc) v(vbnc) v(vbt) v(vref) v(high_unit) v(sink_tail_out)
+ i(vlow) i(vhigh) i(vsink) i(vtop) i(vbias_supply)
+ @m.xhigh_unit.msky130_fd_pr__pfet_01v8[vdsat] @m.xmirror_out.msky130_fd_pr__nfet_01v8[vdsat]

op
let vbp = v(vbp)
let vbpc = v(vbpc)
let vbnc = v(vbnc)
let vbt = v(vbt)
let vref = v(vref)
echo vbp = $&vbp
echo vbpc = $&vbpc
echo vbnc = $&vbnc
echo vbt = $&vbt
echo vref = $&vref

* Unit current at both ramp levels
let unit_low_ua = 1e6 * i(vlow)
let unit_high_ua = 1e6 * i(vhigh)
let unit_shift_pct = 100 * (unit_high_ua - unit_low_ua) / unit_low_ua
let unit_vsd = v(vdd) - v(high_unit)
let unit_vdsat = @m.xhigh_unit.msky130_fd_pr__pfet_01v8[vdsat]
echo unit_low_ua = $&unit_low_ua
echo unit_high_ua = $&unit_high_ua
echo unit_shift_pct = $&unit_shift_pct
echo unit_vsd = $&unit_vsd
echo unit_vdsat = $&unit_vdsat

* Sink at the lowest ramp level
let sink_ua = -1e6 * i(vsink)
let sink_drop_pct = 100 * (i(vtop) - i(vsink)) / i(vtop)
let sink_mirror_vds = v(sink_tail_out)
let sink_mirror_vdsat = @m.xmirror_out.msky130_fd_pr__nfet_01v8[vdsat]
echo sink_ua = $&sink_ua
echo sink_drop_pct = $&sink_drop_pct
echo sink_mirror_vds = $&sink_mirror_vds
echo sink_mirror_vdsat = $&sink_mirror_vdsat

* Supply with the reference, averaged over 1 us from the operating point
tran 10n 1u
linearize i(vbias_supply)
let supply_ua = 1e6 * mean(i(vbias_supply))
echo supply_ua = $&supply_ua
.endc

.end
