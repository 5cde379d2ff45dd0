Gavrel core testbench: two charge and discharge cycles at T = 10 ns and 20 ns

.include ../circuits/gavrel_core.spice

* Supplies
vdd vdd 0 {vdd}
vcore vdd core_vdd 0

* Bias
.include ../circuits/gavrel_bias.spice
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbnc vbt vref vbp_idle vbpc_idle vbnc_idle vbt_idle vref_idle gavrel_bias

* Device under test
xcore core_vdd 0 vbp vbpc vbnc charge discharge ramp gavrel_core

* Control inputs through kit buffers
* One warm-up pulse sets the same history before both measured cycles.
vcharge_src charge_src 0 pwl(0 0 30n 0 30.2n {vdd} 32n {vdd} 32.2n 0
+ 1000n 0 1000.2n {vdd} 1010n {vdd} 1010.2n 0
+ 1978n 0 1978.2n {vdd} 1998n {vdd} 1998.2n 0)
vdischarge_src discharge_src 0 pwl(0 0 32n 0 32.2n {vdd} 112n {vdd} 112.2n 0
+ 1010n 0 1010.2n {vdd} 1480n {vdd} 1480.2n 0
+ 1998n 0 1998.2n {vdd} 2950n {vdd})
vreset_src reset_src 0 pwl(0 {vdd} 960n {vdd} 960.2n 0 1490n 0 1490.2n {vdd}
+ 1940n {vdd} 1940.2n 0)
rcharge charge_src charge_in 50
rdischarge discharge_src discharge_in 50
rreset reset_src reset_in 50
xbuf_charge charge_in 0 0 vdd vdd charge sky130_fd_sc_hd__buf_2
xbuf_discharge discharge_in 0 0 vdd vdd discharge sky130_fd_sc_hd__buf_2
xbuf_reset reset_in 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2

* Ramp reset to VREF between cycles
xreset ramp reset vref 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(vdd) v(ramp) v(charge) v(discharge) v(xcore.pdump) v(xcore.ndump) i(vcore)
.tran 0.1n 2950n 0 2n

.control
set num_threads=1
run

* Start levels, sampled just before each charge
meas tran start10 find v(ramp) at=999n
meas tran start20 find v(ramp) at=1977n

* Discharge time, from the DISCHARGE edge at the core to the ramp back at its start level
let half = 0.5 * v(vdd)[0]
meas tran t_dis10 trig v(discharge) val=$&half rise=2 targ v(ramp) val=$&start10 fall=1 td=1011n
meas tran t_dis20 trig v(discharge) val=$&half rise=3 targ v(ramp) val=$&start20 fall=1 td=1999n
let factor = (t_dis20 - t_dis10) / 10n
echo factor = $&factor

* Budget figures
meas tran ramp_peak max v(ramp) from=1978n to=2100n
meas tran pdump_at find v(xcore.pdump) at=1977n
meas tran ndump_at find v(xcore.ndump) at=1977n
meas tran ndump_high max v(xcore.ndump) from=1900n to=2950n
meas tran ndump_low min v(xcore.ndump) from=1900n to=2950n
meas tran core_current avg i(vcore) from=1978n to=2950n
let pdump_mv = 1000 * (pdump_at - start20)
let ndump_mv = 1000 * (ndump_at - start20)
let ndump_worst_mv = 1000 * max(ndump_high - start20, start20 - ndump_low)
let core_ua = 1e6 * core_current
echo pdump_mv = $&pdump_mv
echo ndump_mv = $&ndump_mv
echo ndump_worst_mv = $&ndump_worst_mv
echo core_ua = $&core_ua
.endc

.end
