# Gavrel

Gavrel is a two-channel dual-slope time stretcher on SKY130 for the dead-time loop of a
digitally controlled buck converter. For every edge of the switch node it measures the 10 to
20 ns interval between the edge (the hit) and the second following edge of the 100 MHz
controller clock. A 4 pF ramp capacitor is charged at 60 uA for that interval and
discharged at 1.5 uA, so the discharge lasts 40 times as long and the controller's counter
resolves 250 ps of input. The comparator that ends the discharge is auto-zeroed onto the
ramp capacitor before every hit, so the ramp starts at the comparator's own trip point.
Channel A converts the rising edges of the switch-node input SW and channel B the falling
ones, so both dead times of every switching cycle are read at up to 1 MHz.

```
                      +--VBP_A, VBPC_A, VBNC_A-->[ core A: 41 x 1.5 uA PMOS units, ]--RAMP_A-->[ comparator A ]--TRIP_A--+
 IREF 10 uA -->[ bias: one reference mirror,  ]   [ steering, NMOS sink, C_R 4 pF  ]             ^   ^                  |
               [ a generator for each channel ]--VBT_A, VREF_A------------------------------------+   |                  |
                      +--(the same for channel B: core B, comparator B, TRIP_B)----------------------|------------------+
                                                      CHARGE, DISCHARGE          AZ_PRE, AZ_INV      |                  |
 SW, CLK, RST_N, REFRESH --->[ control: channel A on rising SW, channel B on falling SW ]-------------+                  |
                     CODE_A[6:0], VALID_A, READY_A, OVERFLOW_A, and the same for B <-------------------------------------+
```

## Results

The datasheet, `doc/datasheet.rst`, holds every row of the specification with its figure at
each corner, its view and the run that made it, the timing, the two channels, the conversion
memory, the code density and the curves. In short, from the clean-clone run of `.ci/run`
on commit d243267, where `signoff run` ended SIGNOFF PASS on both configurations; the
flow rows from the clean-clone run of c086fd2, and the jitter row from that of 8430791,
which ended SIGNOFF OPEN on `signoff/gavrel.toml`; the supply row from the clean-clone run
of d362b4c, which ended SIGNOFF PASS on both configurations. The
whole-circuit rows are judged on the two-channel circuit, the worse channel giving the figure.

| Row | Limit | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 | View |
|---|---|---|---|---|---|
| Stretch factor | 39.2 to 40.8 | 40.110 | 39.899 | 40.234 | extracted core |
| Analog INL, input-referred | 60 ps | 3.1 ps | 7.2 ps | 2.9 ps | extracted core |
| Offset sigma after auto-zero | 20 ps | 17.7 ps | | | extracted core |
| Code span error, two channels | 2 LSB | 0.4 LSB | 0.6 LSB | 0.4 LSB | extracted cores |
| Hit to VALID / READY, two channels | 900 / 1000 ns | 851 / 991 ns | 851 / 991 ns | 851 / 991 ns | extracted cores |
| Supply current, two channels | 400 uA | 396.3 uA | | | extracted cores, routed control |
| Model stretch factor against transistors | 0.5 % | 0.036 % | 0.17 % | 0.056 % | model |
| Control bench failures | 0 | 0 | | | RTL in Icarus |
| Worst setup and hold slack, 5 % derate | 0 ns | 2.61 and 0.091 ns over the flow's own ss_n40C_1v60 and ff_n40C_1v95 Liberty corners | | | routed |
| Routing, slew, capacitance and fanout violations | 0 | 0 | | | routed |
| Jitter estimate from .noise (stretch row, gates nothing) | 25 ps | 20.9 ps | 17.0 ps | 26.3 ps, missed | noise circuits on the schematic, ramp slope from the extracted core |

Channel B's conversions move by at most 1.2 ps for a hit of channel A anywhere from
20 ns before B's hit to B's READY (crosstalk bench, tt_27C_1v80). Four items stand in
`signoff/pending`, the first three each after three recorded attempts. The supply row no
longer stands there: with the control as the flow routes it, its clock gates, small clock
buffers and wires counted, the macro draws 396.3 uA at most, in the window of two 10.5 ns
conversions, 0.9 % under the limit (supply bench at a relative tolerance of 1e-3, in the
clean-clone run of d362b4c; design notes, Supply current). A 15 ns conversion after
a 19.95 ns one reads 10.3 to 15.8 ps low against the 10 ps aim (memory bench). Channel A
takes a rising SW edge 0.05 ns after a clock edge at that edge at every locked corner,
deciding 50 to 60 ps after the edge at tt and ff (aperture bench in CI, and `make aperture-sweep`
outside CI on the routing of c086fd2). And the routed charge
paths leave channel B's charge interval 1.02 LSB (tt), 2.84 LSB (ss) and 0.48 LSB (ff)
shorter than channel A's, against the 0.25 LSB aim, a fixed offset that the dead-time loop
can calibrate out. And the jitter estimate, a stretch row that gates nothing, is 26.3 ps
at ff_125C_1v98 against 25 ps (jitter bench): the bench refers the comparator's noise with
the ramp's own slope at each corner, and there one ps of input is 12.1 uV of ramp, against
the nominal 15 uV. No attempt at it has been made yet.

## Tools

The project needs, as installed on the chip machine: ngspice 45 with XSPICE d_cosim and the
Icarus Verilog shim, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenSTA and the
OpenROAD-flow-scripts under `$FLOW_HOME` (the stock flow for the control on
sky130_fd_sc_hd), Magic, netgen and KLayout, the SKY130 kit under `$PDK_ROOT`, Python 3
with the packages in `requirements.txt` (gdstk draws the core, matplotlib draws the
datasheet curves), and `signoff`, the project's sign-off command (`signoff help`). The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. The verdict is
SIGNOFF OPEN while a failed item stands in `signoff/pending` under a key with a colon. The
project's own rows there (keys with no colon) are cases of its own benches that fail and
stay in as listed misses.

## Use

| Command | What it does |
|---|---|
| `make` | builds the control and runs one whole-circuit conversion of the two-channel macro at tt_27C_1v80 (SW at 1 MHz, duty cycles of 10, 50 and 90 %), printing each channel's codes and figures |
| `make layout` | draws the core into build/layout/gavrel_core.gds from the kit's generated devices |
| `make flow` | runs the two-channel control through the stock OpenROAD flow on sky130_fd_sc_hd into build/flow/orfs, about 4 minutes |
| `make routed-control` | the routed control on the kit's cells, every net loaded with its routed capacitance, as SPICE for the supply bench (build/flow/gavrel_pingpong_routed.spice) |
| `make front-end` | the routed SW, clock and first-edge cells of both channels as SPICE for the aperture bench, and build/flow/front_end_delays.txt with the routed delays and each channel's charge interval |
| `make test` | runs the pytest tests, then `signoff run` on each configuration in `signoff/` beside the hold bench at ff_125C_1v98 and the memory and crosstalk benches at tt_27C_1v80; the sign-off's flow bench routes the control and runs the aperture bench on it at the three locked corners |
| `make aperture` | the routed front end on transistors, with rising SW edges for channel A and falling ones for channel B 0.05 and 0.9 ns before and after a clock edge, at the three locked corners, failing on a wrong count, and on an offset between the channels' charge intervals over 0.25 LSB, unless the case is a listed miss |
| `make aperture-sweep` | the same front end with hits in 10 ps steps from 20 ps before to 60 ps after an edge, printing where each channel's first counted edge is decided |
| `make crosstalk` | channel B at T = 15 ns alone and with channel A's hit from 20 ns before B's hit to B's READY, at the three locked corners side by side, into build/crosstalk, failing on a shift over 25 ps unless the case is a listed miss |
| `make hold` | a hit after the 9.4 us hold limit while armed, with and without a refresh, at ff_125C_1v98, failing past half an LSB unless the case is a listed miss |
| `make density` | the model bench at the three locked corners, then code-density DNL and INL of the model over 10^6 seeded random hits each, every hit following the one before through the memory term, into build/density |
| `make memory` | a 15 ns conversion after reset, after 10.05 and 19.95 ns and after a refresh, against one after another 15 ns, at the three locked corners side by side, into build/memory, failing on a shift over 10 ps unless the case is a listed miss |
| `make startup` | the macro held in reset from a 100 ns ramp of VDD and IREF with no initial condition, at the three locked corners, printing when each bias net settles within 2 mV of its operating point, into build/startup; RST_N is released at least 60 us after the ramp (datasheet, Timing) |
| `make supply-reltol` | the supply bench's three windows at tt_27C_1v80 at a relative tolerance of 3e-4 instead of the bench's 1e-3, into build/supply_reltol, printing the supply figure to set beside the sign-off's (design notes, Supply current); three decks of about 4 GB of memory each, about two hours |
| `make recovery` | a conversion with no trip, a hit 1 us later that must be ignored, and the hits 2 us and 3 us after it, at the three locked corners, into build/recovery |
| `make plots` | the datasheet curves in `doc/figures`, from the last `signoff run`, `make corners` and `make density` |
| `make layout-caps` | prints the extracted capacitance of the charge nets, after `signoff extract signoff/core.toml gavrel_core` |
| `make offset-budget` | the offset sensitivity budget of channel A at typical, device by device (`VIEW=extracted` for the drawn core), about 20 and 45 minutes |
| `make corners` | runs the block, stretch and convert benches at the nine crossed corners, outside CI, about 40 minutes |
| `make tables` | regenerates the gm/ID tables in `sizing/tables` |

`.ci/run` installs the Python packages into `build/venv` and calls `make test`, which took
83.7 minutes on 8 cores on a clean clone of d362b4c, with decks of `make supply-reltol`
beside it at the lowest priority for its first 48 minutes, far over the 30 minutes that CI
aims at. The supply bench's three window decks are the longest part, 57 minutes (armed)
and 73 minutes (both conversion windows) with the routed control on transistors at a
relative tolerance of 1e-3, and they start about 8 minutes in, once the flow has routed
the control.
The sign-off's flow and model benches, and the memory, crosstalk and hold benches beside
it, run at a lower priority, so that the supply decks keep their cores. Benches
that hold no row (the bias, core and comparator blocks of `signoff/gavrel.toml`, and the
aperture, crosstalk, hold, memory, recovery and startup benches) are skipped by `signoff run`. The
block benches are run by hand while designing, as `signoff sim signoff/gavrel.toml
comparator --corner tt_27C_1v80`, and the others by their make targets. The core bench
holds the row of `signoff/core.toml`.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | bias, core and comparator subcircuits, `gavrel_stretcher.spice` joining one channel and `gavrel_pingpong.spice` joining both |
| `layout/` | the core's layout script, its device generator call, the capacitance report and the layout plot |
| `rtl/` | the channel control, its clock gate, the two-channel control and their d_cosim wrappers |
| `benches/` | ngspice testbenches, the model bench, the control's SystemVerilog testbenches (`benches/logic/`) and their command scripts |
| `gavrel/` | measurement code (`measure.py`), the figures of each bench (`benchpost.py`) and the decks that command benches write (`spicedeck.py`) |
| `model/` | the behavioural model (`gavrel_model.py`) and its code-density run |
| `sizing/` | gm/ID sweep script, its generated tables, a lookup script and the offset budget |
| `corners/` | the crossed corners and the script that runs them |
| `flow/` | the two-channel control's flow configuration, constraints and report script, the routed control with its wire capacitance for the supply bench, and the routed front end for the aperture bench |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | pytest tests, test cases and planted faults |
| `doc/` | datasheet and its curves, design review table, design notes and the layout plot |

The datasheet is `doc/datasheet.rst`. The design review is in `doc/design_review.rst`, and
each failure met while designing, with its cause and fix, is in `doc/design_notes.rst`,
with the crossed-corner results.
