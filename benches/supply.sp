* Gavrel supply bench: whole circuit with the synthesised control on the kit's transistor cells
.param vdd=1.8
.include ../circuits/gavrel_stretcher.spice
.include ../build/flow/gavrel_control_cells.spice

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
vhit hit_source 0 pwl(0 0
+ 2204.95n 0 2205.15n {vdd} 2804.95n {vdd} 2805.15n 0
+ 3205.05n 0 3205.25n {vdd} 3805.05n {vdd} 3805.25n 0)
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

* Windows of 1 us after the warm-up that follows reset: armed with no hit, then one
* conversion at T = 10.05 ns and one at 19.95 ns.
.control
set num_threads=1
save i(vvdd) charge valid ready
tran 20p 4.21u 0 1n
wrdata supply.txt i(vvdd) v(valid)
echo "armed 1200e-9 2200e-9 idle" > windows.txt
echo "short 2205.05e-9 3205.05e-9 conversion" >> windows.txt
echo "long 3205.15e-9 4205.15e-9 conversion" >> windows.txt
.endc
.end
