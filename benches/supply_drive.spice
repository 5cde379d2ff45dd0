* Supply bench drive: the two-channel macro and its routed control; the deck gives sw_source

* KLU suits the few thousand devices of the control. At a relative tolerance of 1e-3 both
* channels convert in every window; at 3e-3 channel A converted in neither window (design notes,
* Supply current). make supply-reltol runs the windows at 3e-4 to show how far the figure
* moves.
.options klu reltol=1e-3

* The IP's own supply, with the 10 uA reference drawn from it
vvdd vdd 0 {vdd}
iref vdd iref 10u
xmacro vdd 0 iref charge_a discharge_a az_pre_a az_inv_a ramp_a trip_a
+ charge_b discharge_b az_pre_b az_inv_b ramp_b trip_b gavrel_pingpong

* stimulus drivers, on a supply of their own
* The controller drives the clk port as the flow's constraints assume, from a buf_4; the
* control's own clock tree, from that port to its flip-flops, draws from the IP's VDD.
vbench bench 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 5n 200p 200p 4.8n 10n)
vreset reset_source 0 pwl(0 0 20n 0 20.2n {vdd})
rclock clock_source clock_in 50
rreset reset_source reset_in 50
rsw sw_source sw_in 50
xclock clock_in 0 0 bench bench clock sky130_fd_sc_hd__buf_4
xreset reset_in 0 0 bench bench reset_n sky130_fd_sc_hd__buf_1
xsw sw_in 0 0 bench bench sw sky130_fd_sc_hd__buf_2

* control and its drivers into the analog blocks
xcontrol clock reset_n sw 0 trip_a trip_b
+ charge_logic_a discharge_logic_a az_pre_logic_a az_inv_logic_a
+ code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_a6 valid_a ready_a overflow_a
+ charge_logic_b discharge_logic_b az_pre_logic_b az_inv_logic_b
+ code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 valid_b ready_b overflow_b
+ vdd 0 gavrel_pingpong_routed
xcharge_a charge_logic_a 0 0 vdd vdd charge_a sky130_fd_sc_hd__buf_2
xdischarge_a discharge_logic_a 0 0 vdd vdd discharge_a sky130_fd_sc_hd__buf_2
xazpre_a az_pre_logic_a 0 0 vdd vdd az_pre_a sky130_fd_sc_hd__buf_2
xazinv_a az_inv_logic_a 0 0 vdd vdd az_inv_a sky130_fd_sc_hd__buf_2
xcharge_b charge_logic_b 0 0 vdd vdd charge_b sky130_fd_sc_hd__buf_2
xdischarge_b discharge_logic_b 0 0 vdd vdd discharge_b sky130_fd_sc_hd__buf_2
xazpre_b az_pre_logic_b 0 0 vdd vdd az_pre_b sky130_fd_sc_hd__buf_2
xazinv_b az_inv_logic_b 0 0 vdd vdd az_inv_b sky130_fd_sc_hd__buf_2
