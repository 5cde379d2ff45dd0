* Stretcher driven through kit buffers from 50 ohm sources
.include ../circuits/gavrel_stretcher.spice

.param tcharge=10n
.param tstart=70n
.param tgap=2n

vvdd vdd 0 {vdd}
iref vdd iref 10u
xstretcher vdd 0 iref charge discharge az_pre az_inv ramp trip gavrel_stretcher

* auto-zero from the operating point, then one charge and discharge
vazpre azpre_src 0 pulse({vdd} 0 40n 200p 200p 10u 20u)
vazinv azinv_src 0 pulse({vdd} 0 50n 200p 200p 10u 20u)
vcharge charge_src 0 pulse(0 {vdd} {tstart} 200p 200p {tcharge-200p} 10u)
vdischarge discharge_src 0 pulse(0 {vdd} {tstart+tcharge+tgap} 200p 200p {41*tcharge+30n} 10u)

rs1 azpre_src azpre_in 50
rs2 azinv_src azinv_in 50
rs3 charge_src charge_in 50
rs4 discharge_src discharge_in 50
xb1 azpre_in 0 0 vdd vdd az_pre sky130_fd_sc_hd__buf_2
xb2 azinv_in 0 0 vdd vdd az_inv sky130_fd_sc_hd__buf_2
xb3 charge_in 0 0 vdd vdd charge sky130_fd_sc_hd__buf_2
xb4 discharge_in 0 0 vdd vdd discharge sky130_fd_sc_hd__buf_2

* TRIP is read by a kit cell, as in the whole circuit
xb5 trip 0 0 vdd vdd trip_read sky130_fd_sc_hd__buf_1
