* Gavrel two-channel macro: the bias and two channels of core and comparator
.include gavrel_bias.spice
.include gavrel_core.spice
.include gavrel_comparator.spice

* Channel A converts the rising edges of SW and channel B its falling edges.
.subckt gavrel_pingpong VDD VSS IREF CHARGE_A DISCHARGE_A AZ_PRE_A AZ_INV_A RAMP_A TRIP_A
+ CHARGE_B DISCHARGE_B AZ_PRE_B AZ_INV_B RAMP_B TRIP_B
xbias VDD VSS IREF VBP_A VBPC_A VBNC_A VBT_A VREF_A VBP_B VBPC_B VBNC_B VBT_B VREF_B gavrel_bias

* Channel A
xcore_a VDD VSS VBP_A VBPC_A VBNC_A CHARGE_A DISCHARGE_A RAMP_A gavrel_core
xcomparator_a VDD VSS VBT_A VREF_A RAMP_A AZ_PRE_A AZ_INV_A TRIP_A gavrel_comparator

* Channel B
xcore_b VDD VSS VBP_B VBPC_B VBNC_B CHARGE_B DISCHARGE_B RAMP_B gavrel_core
xcomparator_b VDD VSS VBT_B VREF_B RAMP_B AZ_PRE_B AZ_INV_B TRIP_B gavrel_comparator

* wire estimates between the blocks
* Each channel's bias lines run from the shared bias block to its own core and comparator,
* as in the single channel.
cw_vref_a VREF_A VSS 20f
cw_vbt_a VBT_A VSS 15f
cw_vref_b VREF_B VSS 20f
cw_vbt_b VBT_B VSS 15f
.ends gavrel_pingpong
