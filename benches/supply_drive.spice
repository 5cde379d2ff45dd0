* Supply bench drive: the stretcher and the synthesised control; the deck gives hit_source

* A mean current over microseconds does not need the tight tolerance of the timing benches,
* and KLU suits the few thousand devices of the control.
.options klu reltol=1e-3

* The IP's own supply, with the 10 uA reference drawn from it
vvdd vdd 0 {vdd}
iref vdd iref 10u
xstretcher vdd 0 iref charge discharge az_pre az_inv ramp trip gavrel_stretcher

* stimulus drivers, on a supply of their own
vbench bench 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 5n 200p 200p 4.8n 10n)
vreset reset_source 0 pwl(0 0 20n 0 20.2n {vdd})
rclock clock_source clock_in 50
rreset reset_source reset_in 50
rhit hit_source hit_in 50
xclock clock_in 0 0 bench bench clock sky130_fd_sc_hd__buf_2
xreset reset_in 0 0 bench bench reset_n sky130_fd_sc_hd__buf_1
xhit hit_in 0 0 bench bench hit sky130_fd_sc_hd__buf_2

* control and its drivers into the analog blocks
xcontrol clock reset_n hit trip 0 charge_logic discharge_logic az_pre_logic az_inv_logic
+ code0 code1 code2 code3 code4 code5 code6 valid ready overflow vdd 0 gavrel_control_cells
xcharge charge_logic 0 0 vdd vdd charge sky130_fd_sc_hd__buf_2
xdischarge discharge_logic 0 0 vdd vdd discharge sky130_fd_sc_hd__buf_2
xazpre az_pre_logic 0 0 vdd vdd az_pre sky130_fd_sc_hd__buf_2
xazinv az_inv_logic 0 0 vdd vdd az_inv sky130_fd_sc_hd__buf_2
