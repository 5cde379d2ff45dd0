* Two-channel macro with the control in d_cosim; the deck gives sw_source and refresh_source
.include ../circuits/gavrel_pingpong.spice

* KLU takes the two channels about an eighth faster than the default solver, at the same tolerance.
.options klu

vvdd vdd 0 {vdd}
iref vdd iref 10u
xmacro vdd 0 iref charge_a discharge_a az_pre_a az_inv_a ramp_a trip_a
+ charge_b discharge_b az_pre_b az_inv_b ramp_b trip_b gavrel_pingpong

* clock and reset
* Clock edges cross half the supply at 5.1 ns + k 10 ns. Every edge has a corner at half the
* supply, because the bridges see a crossing only at an accepted time point.
vclock clock_source 0 pwl(0 0 5n 0 5.1n {vdd/2} 5.2n {vdd} 10n {vdd} 10.1n {vdd/2} 10.2n 0 15n 0) r=5n
vreset reset_source 0 pwl(0 0 20n 0 20.2n {vdd})

rclock clock_source clock_in 50
rreset reset_source reset_in 50
rsw sw_source sw_in 50
rrefresh refresh_source refresh_in 50
xclock clock_in 0 0 vdd vdd clock sky130_fd_sc_hd__buf_2
xreset reset_in 0 0 vdd vdd reset_n sky130_fd_sc_hd__buf_1
xsw sw_in 0 0 vdd vdd sw sky130_fd_sc_hd__buf_2
xrefresh refresh_in 0 0 vdd vdd refresh sky130_fd_sc_hd__buf_1
xtrip_a trip_a 0 0 vdd vdd trip_control_a sky130_fd_sc_hd__buf_1
xtrip_b trip_b 0 0 vdd vdd trip_control_b sky130_fd_sc_hd__buf_1

* control in Icarus
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gavrel_pingpong.vvp"]
* d_cosim maps a bracketed list onto a vector from its top bit down
* SW and CLK are read at the sources, whose edges load kit buffers, so that both reach the
* control at exactly their crossing times.
ain [refresh trip_control_b trip_control_a sw_source reset_n clock_source]
+ [d_refresh d_trip_b d_trip_a d_sw d_reset_n d_clock] to_logic
acontrol [d_refresh d_trip_b d_trip_a d_sw d_reset_n d_clock]
+ [d_code_b6 d_code_b5 d_code_b4 d_code_b3 d_code_b2 d_code_b1 d_code_b0 d_overflow_b d_ready_b d_valid_b
+ d_az_inv_n_b d_az_pre_n_b d_discharge_b d_charge_b
+ d_code_a6 d_code_a5 d_code_a4 d_code_a3 d_code_a2 d_code_a1 d_code_a0 d_overflow_a d_ready_a d_valid_a
+ d_az_inv_n_a d_az_pre_n_a d_discharge_a d_charge_a] control
aout_a [d_charge_a d_discharge_a d_az_pre_n_a d_az_inv_n_a] [charge_logic_a discharge_logic_a az_pre_n_a az_inv_n_a] to_analog
aout_b [d_charge_b d_discharge_b d_az_pre_n_b d_az_inv_n_b] [charge_logic_b discharge_logic_b az_pre_n_b az_inv_n_b] to_analog
aflags [d_valid_a d_ready_a d_overflow_a d_valid_b d_ready_b d_overflow_b]
+ [valid_a ready_a overflow_a valid_b ready_b overflow_b] to_analog
acode_a [d_code_a0 d_code_a1 d_code_a2 d_code_a3 d_code_a4 d_code_a5 d_code_a6]
+ [code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_a6] to_analog
acode_b [d_code_b0 d_code_b1 d_code_b2 d_code_b3 d_code_b4 d_code_b5 d_code_b6]
+ [code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6] to_analog

* drivers into the analog blocks
* Clock inverters in pairs, as in the single channel
xcharge_a1 charge_logic_a 0 0 vdd vdd charge_bar_a sky130_fd_sc_hd__clkinv_1
xcharge_a2 charge_bar_a 0 0 vdd vdd charge_a sky130_fd_sc_hd__clkinv_4
xdischarge_a1 discharge_logic_a 0 0 vdd vdd discharge_bar_a sky130_fd_sc_hd__clkinv_1
xdischarge_a2 discharge_bar_a 0 0 vdd vdd discharge_a sky130_fd_sc_hd__clkinv_4
xazpre_a az_pre_n_a 0 0 vdd vdd az_pre_a sky130_fd_sc_hd__clkinv_2
xazinv_a az_inv_n_a 0 0 vdd vdd az_inv_a sky130_fd_sc_hd__clkinv_2
xcharge_b1 charge_logic_b 0 0 vdd vdd charge_bar_b sky130_fd_sc_hd__clkinv_1
xcharge_b2 charge_bar_b 0 0 vdd vdd charge_b sky130_fd_sc_hd__clkinv_4
xdischarge_b1 discharge_logic_b 0 0 vdd vdd discharge_bar_b sky130_fd_sc_hd__clkinv_1
xdischarge_b2 discharge_bar_b 0 0 vdd vdd discharge_b sky130_fd_sc_hd__clkinv_4
xazpre_b az_pre_n_b 0 0 vdd vdd az_pre_b sky130_fd_sc_hd__clkinv_2
xazinv_b az_inv_n_b 0 0 vdd vdd az_inv_b sky130_fd_sc_hd__clkinv_2
