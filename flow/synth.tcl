# Control on sky130_fd_sc_hd, for the transistor-level supply bench
yosys -import
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/flow
file mkdir $out

read_slang rtl/gavrel_control.sv --top gavrel_control
hierarchy -check -top gavrel_control
synth -top gavrel_control -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
tee -o $out/synth_stat.txt stat -liberty $liberty
write_json $out/gavrel_control.json
write_verilog -noattr $out/gavrel_control.v
