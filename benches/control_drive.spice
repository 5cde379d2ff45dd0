* Whole stretcher with the control in d_cosim; the deck gives hit_source, refresh_source and trip_control
.include ../circuits/gavrel_stretcher.spice

vvdd vdd 0 {vdd}
iref vdd iref 10u
xstretcher vdd 0 iref charge discharge az_pre az_inv ramp trip gavrel_stretcher

* clock and reset
* Clock edges cross half the supply at 5.1 ns + k 10 ns. Every edge has a corner at half the
* supply, because the bridges see a crossing only at an accepted time point.
vclock clock_source 0 pwl(0 0 5n 0 5.1n {vdd/2} 5.2n {vdd} 10n {vdd} 10.1n {vdd/2} 10.2n 0 15n 0) r=5n
vreset reset_source 0 pwl(0 0 20n 0 20.2n {vdd})

rclock clock_source clock_in 50
rreset reset_source reset_in 50
rhit hit_source hit_in 50
rrefresh refresh_source refresh_in 50
xclock clock_in 0 0 vdd vdd clock sky130_fd_sc_hd__buf_2
xreset reset_in 0 0 vdd vdd reset_n sky130_fd_sc_hd__buf_1
xhit hit_in 0 0 vdd vdd hit sky130_fd_sc_hd__buf_2
xrefresh refresh_in 0 0 vdd vdd refresh sky130_fd_sc_hd__buf_1

* control in Icarus
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gavrel_control.vvp"]
* d_cosim maps a bracketed list onto a vector from its top bit down
* HIT and CLK are read at the sources, whose edges load kit buffers, so that both reach
* the control at exactly their crossing times.
ain [refresh trip_control hit_source reset_n clock_source] [d_refresh d_trip d_hit d_reset_n d_clock] to_logic
acontrol [d_refresh d_trip d_hit d_reset_n d_clock]
+ [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_overflow d_ready d_valid d_az_inv_n d_az_pre_n d_discharge d_charge] control
aout [d_charge d_discharge d_az_pre_n d_az_inv_n] [charge_logic discharge_logic az_pre_n az_inv_n] to_analog
aflags [d_valid d_ready d_overflow] [valid ready overflow] to_analog
acode [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6] [code0 code1 code2 code3 code4 code5 code6] to_analog

* drivers into the analog blocks
* Clock inverters in pairs, because into the core's inputs their rise and fall delays agree
* within a few ps at every corner, so the charge interval reaches the core as the control made it.
xcharge1 charge_logic 0 0 vdd vdd charge_bar sky130_fd_sc_hd__clkinv_1
xcharge2 charge_bar 0 0 vdd vdd charge sky130_fd_sc_hd__clkinv_4
xdischarge1 discharge_logic 0 0 vdd vdd discharge_bar sky130_fd_sc_hd__clkinv_1
xdischarge2 discharge_bar 0 0 vdd vdd discharge sky130_fd_sc_hd__clkinv_4
xazpre az_pre_n 0 0 vdd vdd az_pre sky130_fd_sc_hd__clkinv_2
xazinv az_inv_n 0 0 vdd vdd az_inv sky130_fd_sc_hd__clkinv_2
