* Gavrel charge and discharge core

.subckt gavrel_core VDD VSS VBP VBPC VBNC CHARGE DISCHARGE RAMP

* Unit sources
* Each unit is its own instance so that every unit draws its own mismatch.
* pfet_01v8 W=12.9 L=16 at 1.5 uA: gm/ID 8, 0.39 % sigma(I) at 206 um2
xunit1 unit1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit2 unit2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit3 unit3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit4 unit4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit5 unit5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit6 unit6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit7 unit7 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit8 unit8 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit9 unit9 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit10 unit10 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit11 unit11 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit12 unit12 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit13 unit13 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit14 unit14 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit15 unit15 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit16 unit16 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit17 unit17 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit18 unit18 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit19 unit19 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit20 unit20 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit21 unit21 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit22 unit22 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit23 unit23 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit24 unit24 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit25 unit25 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit26 unit26 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit27 unit27 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit28 unit28 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit29 unit29 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit30 unit30 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit31 unit31 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit32 unit32 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit33 unit33 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit34 unit34 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit35 unit35 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit36 unit36 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit37 unit37 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit38 unit38 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit39 unit39 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit40 unit40 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38
xunit41 unit41 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.9 l=16 ad=3.741 as=3.741 pd=26.38 ps=26.38

* Steering pairs
* pfet_01v8 W=1 L=0.35 in triode, under 20 mV at 1.5 uA with the gate at VSS (VSG above 1.3 V).
* Not lvt: forty lvt switches held off by only 0.25 V leak about 100 nA into RAMP at 125 C.
xsteer_ramp1 ramp_source pgate_ramp unit1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump1 dump_source pgate_dump unit1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp2 ramp_source pgate_ramp unit2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump2 dump_source pgate_dump unit2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp3 ramp_source pgate_ramp unit3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump3 dump_source pgate_dump unit3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp4 ramp_source pgate_ramp unit4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump4 dump_source pgate_dump unit4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp5 ramp_source pgate_ramp unit5 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump5 dump_source pgate_dump unit5 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp6 ramp_source pgate_ramp unit6 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump6 dump_source pgate_dump unit6 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp7 ramp_source pgate_ramp unit7 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump7 dump_source pgate_dump unit7 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp8 ramp_source pgate_ramp unit8 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump8 dump_source pgate_dump unit8 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp9 ramp_source pgate_ramp unit9 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump9 dump_source pgate_dump unit9 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp10 ramp_source pgate_ramp unit10 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump10 dump_source pgate_dump unit10 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp11 ramp_source pgate_ramp unit11 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump11 dump_source pgate_dump unit11 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp12 ramp_source pgate_ramp unit12 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump12 dump_source pgate_dump unit12 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp13 ramp_source pgate_ramp unit13 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump13 dump_source pgate_dump unit13 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp14 ramp_source pgate_ramp unit14 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump14 dump_source pgate_dump unit14 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp15 ramp_source pgate_ramp unit15 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump15 dump_source pgate_dump unit15 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp16 ramp_source pgate_ramp unit16 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump16 dump_source pgate_dump unit16 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp17 ramp_source pgate_ramp unit17 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump17 dump_source pgate_dump unit17 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp18 ramp_source pgate_ramp unit18 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump18 dump_source pgate_dump unit18 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp19 ramp_source pgate_ramp unit19 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump19 dump_source pgate_dump unit19 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp20 ramp_source pgate_ramp unit20 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump20 dump_source pgate_dump unit20 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp21 ramp_source pgate_ramp unit21 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump21 dump_source pgate_dump unit21 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp22 ramp_source pgate_ramp unit22 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump22 dump_source pgate_dump unit22 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp23 ramp_source pgate_ramp unit23 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump23 dump_source pgate_dump unit23 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp24 ramp_source pgate_ramp unit24 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump24 dump_source pgate_dump unit24 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp25 ramp_source pgate_ramp unit25 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump25 dump_source pgate_dump unit25 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp26 ramp_source pgate_ramp unit26 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump26 dump_source pgate_dump unit26 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp27 ramp_source pgate_ramp unit27 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump27 dump_source pgate_dump unit27 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp28 ramp_source pgate_ramp unit28 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump28 dump_source pgate_dump unit28 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp29 ramp_source pgate_ramp unit29 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump29 dump_source pgate_dump unit29 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp30 ramp_source pgate_ramp unit30 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump30 dump_source pgate_dump unit30 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp31 ramp_source pgate_ramp unit31 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump31 dump_source pgate_dump unit31 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp32 ramp_source pgate_ramp unit32 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump32 dump_source pgate_dump unit32 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp33 ramp_source pgate_ramp unit33 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump33 dump_source pgate_dump unit33 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp34 ramp_source pgate_ramp unit34 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump34 dump_source pgate_dump unit34 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp35 ramp_source pgate_ramp unit35 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump35 dump_source pgate_dump unit35 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp36 ramp_source pgate_ramp unit36 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump36 dump_source pgate_dump unit36 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp37 ramp_source pgate_ramp unit37 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump37 dump_source pgate_dump unit37 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp38 ramp_source pgate_ramp unit38 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump38 dump_source pgate_dump unit38 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp39 ramp_source pgate_ramp unit39 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump39 dump_source pgate_dump unit39 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_ramp40 ramp_source pgate_ramp unit40 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump40 dump_source pgate_dump unit40 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Shared cascodes
* lvt L=1 at 60 uA in W=300 (1 uA per 5 um finger): gm/ID 14, gm/gds 44, V_DSsat 0.10 V
* 60 fingers of 5 um, so that the two fit side by side in the core's width
* The unit drains move by the threshold difference of these two at every charge edge, and
* that charge is the largest offset term. 300 um2 each holds the difference to 0.77 mV (sigma).
xcascode_ramp RAMP VBPC ramp_source VDD sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328.0
xcascode_dump pdump VBPC dump_source VDD sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328.0

* Sink reference unit and its cascode
* lvt L=1 at 1.5 uA in two 3.75 um fingers: gm/ID 14, same density as the shared cascodes
xcascode_sink sink_in VBPC sink_source VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16
* Always-on copy of a steering switch, so unit 41 sees the same drain voltage as the others
xsteer_sink sink_source VSS unit41 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wide-swing NMOS sink mirror
* nfet_01v8 W=4.25 L=20 at 1.5 uA: gm/ID 8, 0.34 % sigma(I) at 85 um2
xmirror_in sink_tail_in sink_in VSS VSS sky130_fd_pr__nfet_01v8 w=4.25 l=20 ad=1.232 as=1.232 pd=9.08 ps=9.08
xmirror_out sink_tail_out sink_in VSS VSS sky130_fd_pr__nfet_01v8 w=4.25 l=20 ad=1.232 as=1.232 pd=9.08 ps=9.08
* nfet_01v8 W=0.53 L=1 at 1.5 uA: gm/ID 12, V_DSsat 0.14 V
xncascode_in sink_in VBNC sink_tail_in VSS sky130_fd_pr__nfet_01v8 w=0.53 l=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
xncascode_out sink_out VBNC sink_tail_out VSS sky130_fd_pr__nfet_01v8 w=0.53 l=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64

* Sink steering pair
* nfet W=0.42 L=0.15 in triode, a few mV at 1.5 uA
xsink_ramp RAMP ngate_ramp sink_out VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_dump ndump ngate_dump sink_out VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS dump holder
* The diode runs at the VREF diode density (2.5 uA/um, gm/ID 12.6), so pdump sits at VREF
* while the 60 uA and the 9 uA keeper flow into it.
xpdump_diode pdump pdump VSS VSS sky130_fd_pr__nfet_01v8 w=27.6 l=1 nf=4 ad=4.002 as=6.003 pd=28.76 ps=43.14
* Six unit widths at VBP keep 9 uA in the dump cascode while charging, so its source
* node settles early and its level at the end of a charge does not depend on T.
xdump_keeper dump_source VBP VDD VDD sky130_fd_pr__pfet_01v8 w=77.4 l=16 nf=6 ad=11.22 as=14.96 pd=79.14 ps=105.5

* NMOS dump holder
* Six unit widths at VBP give 9 uA, and the diode at 7.5 to 9 uA sits within 10 mV of VREF
* (2.5 uA/um at the mean, gm/ID 12.6).
xndump_source ndump VBP VDD VDD sky130_fd_pr__pfet_01v8 w=77.4 l=16 nf=6 ad=11.22 as=14.96 pd=79.14 ps=105.5
xndump_diode ndump ndump VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
* VBP steps by a few mV at every charge edge, and the 1240 um2 holder gate turns that into
* charge on ndump through its drain-gate transcapacitance. 1 pF keeps the step near 10 mV.
xcap_ndump ndump VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* PMOS pair driver
* A cross-coupled NOR pair turns the new side on before the old one off. Strong pull-downs
* and weaker series pull-ups make the two gates cross low. The devices are four times the
* size that speed alone needs, because the mismatch of their edge times is charge offset.
xcharge_inv_n charge_bar CHARGE VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xcharge_inv_p charge_bar CHARGE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnor_ramp_na pgate_ramp CHARGE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnor_ramp_nb pgate_ramp pgate_dump VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnor_ramp_pa nor_ramp_mid CHARGE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnor_ramp_pb pgate_ramp pgate_dump nor_ramp_mid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnor_dump_na pgate_dump charge_bar VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnor_dump_nb pgate_dump pgate_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnor_dump_pa nor_dump_mid charge_bar VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnor_dump_pb pgate_dump pgate_ramp nor_dump_mid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS pair driver
* A cross-coupled NAND pair does the same for the sink, with the gates crossing high.
xdischarge_inv_n discharge_bar DISCHARGE VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xdischarge_inv_p discharge_bar DISCHARGE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnand_ramp_pa ngate_ramp discharge_bar VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnand_ramp_pb ngate_ramp ngate_dump VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnand_ramp_na ngate_ramp discharge_bar nand_ramp_mid VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnand_ramp_nb nand_ramp_mid ngate_dump VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnand_dump_pa ngate_dump DISCHARGE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnand_dump_pb ngate_dump ngate_ramp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnand_dump_na ngate_dump DISCHARGE nand_dump_mid VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnand_dump_nb nand_dump_mid ngate_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Ramp capacitor
* 2 fF/um2 on (w + 0.15) x (l + 0.15) in the kit model gives 4.00 pF
xcap_ramp RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

.ends gavrel_core
