* Gavrel hold bench: a hit after the longest hold while armed, with and without a refresh
.param vdd=1.8
.include ../circuits/gavrel_stretcher.spice

* One conversion from the operating point sets the history of a running stretcher, as the
* warm-up after reset does. The second follows after an armed time of 20 ns, of the hold
* limit, or of the hold limit with a refresh, whose warm-up ends 50 ns before the hit.
* T = 15 ns in every run. The sources keep the control's timing: the auto-zero ends 940 and
* 950 ns after the charge end, and the discharge stops just after the trip.
.param armed=20n
.param refresh=0
.param second={1035n+armed}

vvdd vdd 0 {vdd}
iref vdd iref 10u
xstretcher vdd 0 iref charge discharge az_pre az_inv ramp trip gavrel_stretcher

* The refresh's warm-up sits on sources of its own in series, so that every PWL runs forward
* in time for the short armed time too.
vazpre azpre_base 0 pwl(0 {vdd} 40n {vdd} 40.2n 0 720n 0 720.2n {vdd} 1025n {vdd} 1025.2n 0)
vazinv azinv_base 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 720n 0 720.2n {vdd} 1035n {vdd} 1035.2n 0)
vrefpre azpre_src azpre_base pwl(0 0 {second-365n} 0 {second-364.8n} {refresh*vdd}
+ {second-60n} {refresh*vdd} {second-59.8n} 0)
vrefinv azinv_src azinv_base pwl(0 0 {second-365n} 0 {second-364.8n} {refresh*vdd}
+ {second-50n} {refresh*vdd} {second-49.8n} 0)
vcharge charge_base 0 pwl(0 0 70n 0 70.2n {vdd} 85n {vdd} 85.2n 0
+ {second} 0 {second+0.2n} {vdd} {second+15n} {vdd} {second+15.2n} 0)
vrefcharge charge_src charge_base pwl(0 0 {second-1015n} 0 {second-1014.8n} {refresh*vdd}
+ {second-1000n} {refresh*vdd} {second-999.8n} 0)
vdischarge discharge_base 0 pwl(0 0 87n 0 87.2n {vdd} 700n {vdd} 700.2n 0
+ {second+17n} 0 {second+17.2n} {vdd} {second+700n} {vdd} {second+700.2n} 0)
vrefdischarge discharge_src discharge_base pwl(0 0 {second-998n} 0 {second-997.8n} {refresh*vdd}
+ {second-385n} {refresh*vdd} {second-384.8n} 0)
rs1 azpre_src azpre_in 50
rs2 azinv_src azinv_in 50
rs3 charge_src charge_in 50
rs4 discharge_src discharge_in 50
xb1 azpre_in 0 0 vdd vdd az_pre sky130_fd_sc_hd__buf_2
xb2 azinv_in 0 0 vdd vdd az_inv sky130_fd_sc_hd__buf_2
xb3 charge_in 0 0 vdd vdd charge sky130_fd_sc_hd__buf_2
xb4 discharge_in 0 0 vdd vdd discharge sky130_fd_sc_hd__buf_2
xb5 trip 0 0 vdd vdd trip_read sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save charge discharge trip ramp
alterparam armed=20n
reset
tran 20p 1.9u 0 2n
wrdata hold_reference.txt v(charge) v(discharge) v(trip) v(ramp)
alterparam armed=9.4u
reset
tran 20p 11.2u 0 5n
wrdata hold_limit.txt v(charge) v(discharge) v(trip) v(ramp)
alterparam refresh=1
reset
tran 20p 11.2u 0 5n
wrdata hold_refresh.txt v(charge) v(discharge) v(trip) v(ramp)
.endc
.end
