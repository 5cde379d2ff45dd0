# Two-channel control on sky130_fd_sc_hd, for the transistor-level supply bench
yosys -import
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/flow
file mkdir $out

read_slang rtl/gavrel_control.sv rtl/gavrel_pingpong.sv --top gavrel_pingpong
hierarchy -check -top gavrel_pingpong
synth -top gavrel_pingpong -flatten
# no falling-edge flip-flops, as in the flow
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *dfrtn* -dont_use *dfbbn* -dont_use *dfxbn* -dont_use *dfrbn*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
tee -o $out/synth_stat.txt stat -liberty $liberty
write_json $out/gavrel_pingpong.json
write_verilog -noattr $out/gavrel_pingpong.v
