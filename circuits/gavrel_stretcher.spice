* Gavrel time stretcher, one channel: the bias, core and comparator joined
.include gavrel_bias.spice
.include gavrel_core.spice
.include gavrel_comparator.spice

* Channel B's generator of the bias is left unloaded.
.subckt gavrel_stretcher VDD VSS IREF CHARGE DISCHARGE AZ_PRE AZ_INV RAMP TRIP
xbias VDD VSS IREF VBP VBPC VBNC VBT VREF vbp_idle vbpc_idle vbnc_idle vbt_idle vref_idle gavrel_bias
xcore VDD VSS VBP VBPC VBNC CHARGE DISCHARGE RAMP gavrel_core
xcomparator VDD VSS VBT VREF RAMP AZ_PRE AZ_INV TRIP gavrel_comparator

* wire estimates between the blocks
cw_vref VREF VSS 20f
cw_vbt VBT VSS 15f
.ends gavrel_stretcher
