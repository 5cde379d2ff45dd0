* Gavrel start-up bench: the two-channel macro held in reset from a 100 ns supply ramp
* VDD and IREF rise together from zero with no initial condition on any node. The bias of
* both channels is written out against its operating point at the full supply, and the post
* script prints how long after the end of the ramp each bias net stays within 2 mV of it.
.param vdd=1.8
.param ramp=100n
.include ../circuits/gavrel_pingpong.spice

.options klu

* The DC values give the operating point; the transient starts from zero.
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iref vdd iref dc 10u pwl(0 0 {ramp} 10u)
xmacro vdd 0 iref charge_a discharge_a az_pre_a az_inv_a ramp_a trip_a
+ charge_b discharge_b az_pre_b az_inv_b ramp_b trip_b gavrel_pingpong

* The control held in reset drives CHARGE and DISCHARGE low and AZ_PRE and AZ_INV high on
* both channels. Its clock does not move those levels, so the drivers of the whole-circuit
* benches take them here from fixed logic levels, on the ramping supply.
xcharge_a1 0 0 0 vdd vdd charge_bar_a sky130_fd_sc_hd__clkinv_1
xcharge_a2 charge_bar_a 0 0 vdd vdd charge_a sky130_fd_sc_hd__clkinv_4
xdischarge_a1 0 0 0 vdd vdd discharge_bar_a sky130_fd_sc_hd__clkinv_1
xdischarge_a2 discharge_bar_a 0 0 vdd vdd discharge_a sky130_fd_sc_hd__clkinv_4
xazpre_a 0 0 0 vdd vdd az_pre_a sky130_fd_sc_hd__clkinv_2
xazinv_a 0 0 0 vdd vdd az_inv_a sky130_fd_sc_hd__clkinv_2
xcharge_b1 0 0 0 vdd vdd charge_bar_b sky130_fd_sc_hd__clkinv_1
xcharge_b2 charge_bar_b 0 0 vdd vdd charge_b sky130_fd_sc_hd__clkinv_4
xdischarge_b1 0 0 0 vdd vdd discharge_bar_b sky130_fd_sc_hd__clkinv_1
xdischarge_b2 discharge_bar_b 0 0 vdd vdd discharge_b sky130_fd_sc_hd__clkinv_4
xazpre_b 0 0 0 vdd vdd az_pre_b sky130_fd_sc_hd__clkinv_2
xazinv_b 0 0 0 vdd vdd az_inv_b sky130_fd_sc_hd__clkinv_2

.control
set num_threads=1
op
wrdata startup_op.txt v(xmacro.vbp_a) v(xmacro.vbpc_a) v(xmacro.vbnc_a) v(xmacro.vbt_a) v(xmacro.vref_a)
+ v(xmacro.vbp_b) v(xmacro.vbpc_b) v(xmacro.vbnc_b) v(xmacro.vbt_b) v(xmacro.vref_b)
save vdd xmacro.vbp_a xmacro.vbpc_a xmacro.vbnc_a xmacro.vbt_a xmacro.vref_a
+ xmacro.vbp_b xmacro.vbpc_b xmacro.vbnc_b xmacro.vbt_b xmacro.vref_b
* 150 us holds the slowest settling seen, about 60 us, with room; the step is left to the
* solver after the ramp, up to 200 ns.
tran 1n 150u 0 200n uic
wrdata startup.txt v(vdd) v(xmacro.vbp_a) v(xmacro.vbpc_a) v(xmacro.vbnc_a) v(xmacro.vbt_a) v(xmacro.vref_a)
+ v(xmacro.vbp_b) v(xmacro.vbpc_b) v(xmacro.vbnc_b) v(xmacro.vbt_b) v(xmacro.vref_b)
.endc
.end
