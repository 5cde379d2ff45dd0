* Gavrel time stretcher: bias, core and comparator joined
.include gavrel_bias.spice
.include gavrel_core.spice
.include gavrel_comparator.spice

.subckt gavrel_stretcher VDD VSS IREF CHARGE DISCHARGE AZ_PRE AZ_INV RAMP TRIP
xbias VDD VSS IREF VBP VBPC VBNC VBT VREF gavrel_bias
xcore VDD VSS VBP VBPC VBNC CHARGE DISCHARGE RAMP gavrel_core
xcomparator VDD VSS VBT VREF RAMP AZ_PRE AZ_INV TRIP gavrel_comparator

* wire estimates between the blocks
cw_vref VREF VSS 20f
cw_vbt VBT VSS 15f
.ends gavrel_stretcher
