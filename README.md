# Gavrel

Gavrel is a dual-slope time stretcher on SKY130 for the dead-time loop of a digitally
controlled buck converter. It measures the 10 to 20 ns interval between a switch-node edge
(the hit) and the second following edge of the 100 MHz controller clock. A 4 pF ramp
capacitor is charged at 60 uA for that interval and discharged at 1.5 uA, so the discharge
lasts 40 times as long and the controller's counter resolves 250 ps of input. The
comparator that ends the discharge is auto-zeroed onto the ramp capacitor before every
hit, so the ramp starts at the comparator's own trip point.

```
 IREF 10 uA -->[ bias ]--VBP, VBPC, VBNC-->[ core: 41 x 1.5 uA PMOS units, steering, ]--RAMP-->[ comparator ]--TRIP--+
                   |                       [ NMOS sink, C_R 4 pF                   ]            ^   ^                |
                   +--VBT, VREF------------------------------------------------------------------+   |                |
                                                   CHARGE, DISCHARGE        AZ_PRE, AZ_INV           |                |
 HIT, CLK --->[ control (SystemVerilog) ]----------------------------------------------------------+                |
                 CODE[6:0], VALID, READY, OVERFLOW <------------------------------------------------------------------+
```

## Results

The datasheet, `doc/datasheet.rst`, holds every row of the specification with its figure at
each corner, its view and the run that made it, the timing, the conversion memory, the code
density and the curves. In short, from the clean-clone run of `.ci/run` on commit
94dd93d, where `signoff run` ended SIGNOFF PASS on both configurations:

| Row | Limit | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 | View |
|---|---|---|---|---|---|
| Stretch factor | 39.2 to 40.8 | 40.110 | 39.900 | 40.234 | extracted core |
| Analog INL, input-referred | 60 ps | 3.1 ps | 7.1 ps | 2.9 ps | extracted core |
| Offset sigma after auto-zero | 20 ps | 10.5 ps | | | extracted core |
| Code span error | 2 LSB | 0.4 LSB | 0.6 LSB | 0.4 LSB | extracted core |
| Hit to VALID / READY | 900 / 1000 ns | 851 / 991 ns | 851 / 991 ns | 851 / 991 ns | extracted core |
| Supply current | 400 uA | 192 uA | | | extracted core |
| Model stretch factor against transistors | 0.5 % | 0.036 % | 0.17 % | 0.056 % | model |
| Control bench failures | 0 | 0 | | | RTL in Icarus |
| Worst setup and hold slack, 5 % derate | 0 ns | 2.45 and 0.166 ns over the flow's own ss_n40C_1v60 and ff_n40C_1v95 Liberty corners | | | routed |
| Routing, slew, capacitance and fanout violations | 0 | 0 | | | routed |
| Jitter estimate from .noise (stretch row, gates nothing) | 25 ps | 19.1 ps | 16.3 ps | 22.4 ps | schematic |

A conversion no longer depends on much more than its own interval. The auto-zero ends at
the same count after every charge end, a warm-up conversion follows reset and refresh, and
the sink stops at the comparator's own edge. `make memory` reads a 15 ns conversion within
2 ps of a steady one after reset and after a refresh, and within 8.4 ps after a 10.05 ns
conversion, at every locked corner. After a 19.95 ns conversion it reads 10.3 to 15.8 ps
low, which misses the 10 ps aim and stands in `signoff/pending` as a listed miss.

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
| `make` | builds the control and runs one whole-circuit conversion at tt_27C_1v80, printing its codes and figures |
| `make layout` | draws the core into build/layout/gavrel_core.gds from the kit's generated devices |
| `make flow` | runs the control through the stock OpenROAD flow on sky130_fd_sc_hd into build/flow/orfs, about 2 minutes |
| `make test` | runs the pytest tests, then `signoff run` on each configuration in `signoff/` beside the aperture bench at the three locked corners, the hold bench at ff_125C_1v98 and the memory bench at tt_27C_1v80 |
| `make aperture` | the routed hit and clock front end on transistors, with hits 0.05 and 0.9 ns before and after a clock edge, at the three locked corners, failing on a wrong count |
| `make aperture-sweep` | the same front end with hits in 10 ps steps from 20 ps before to 60 ps after an edge, printing where the first counted edge is decided |
| `make hold` | a hit after the 9.4 us hold limit while armed, with and without a refresh, at ff_125C_1v98, failing past half an LSB unless the case is a listed miss |
| `make density` | the model bench at the three locked corners, then code-density DNL and INL of the model over 10^6 seeded random hits each, every hit following the one before through the memory term, into build/density |
| `make memory` | a 15 ns conversion after reset, after 10.05 and 19.95 ns and after a refresh, against one after another 15 ns, at the three locked corners side by side, into build/memory, failing on a shift over 10 ps unless the case is a listed miss |
| `make recovery` | a conversion with no trip, a hit 1 us later that must be ignored, and the hits 2 us and 3 us after it, at the three locked corners, into build/recovery |
| `make plots` | the datasheet curves in `doc/figures`, from the last `signoff run`, `make corners` and `make density` |
| `make layout-caps` | prints the extracted capacitance of the charge nets, after `signoff extract signoff/core.toml gavrel_core` |
| `make offset-budget` | the offset sensitivity budget at typical, device by device (`VIEW=extracted` for the drawn core), about 20 and 45 minutes |
| `make corners` | runs the block, stretch and convert benches at the nine crossed corners, outside CI, about 40 minutes |
| `make tables` | regenerates the gm/ID tables in `sizing/tables` |

`.ci/run` installs the Python packages into `build/venv` and calls `make test`, which took 35.8 minutes on 8 cores on a clean clone, past the 30 minutes that CI aims at. The supply bench's window decks run for about 18 minutes and start some 6 minutes into `signoff run`. Benches that
hold no row (the bias, core and comparator blocks of `signoff/gavrel.toml`, and the
aperture, hold and recovery benches) are skipped by `signoff run`. The block benches are
run by hand while designing, as `signoff sim signoff/gavrel.toml comparator --corner
tt_27C_1v80`, and the others by their make targets. The core bench holds the row of
`signoff/core.toml`.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | bias, core and comparator subcircuits, and `gavrel_stretcher.spice` joining them |
| `layout/` | the core's layout script, its device generator call, the capacitance report and the layout plot |
| `rtl/` | the conversion control and its d_cosim wrapper |
| `benches/` | ngspice testbenches, the model bench, the control's SystemVerilog testbenches (`benches/logic/`) and their command scripts |
| `gavrel/` | measurement code (`measure.py`) and the figures of each bench (`benchpost.py`) |
| `model/` | the behavioural model (`gavrel_model.py`) and its code-density run |
| `sizing/` | gm/ID sweep script, its generated tables, a lookup script and the offset budget |
| `corners/` | the crossed corners and the script that runs them |
| `flow/` | the control's flow configuration, constraints and report script, its synthesis for the supply bench, and the routed front end for the aperture bench |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | pytest tests, test cases and planted faults |
| `doc/` | datasheet and its curves, design review table, design notes and the layout plot |

The datasheet is `doc/datasheet.rst`. The design review is in `doc/design_review.rst`, and
each failure met while designing, with its cause and fix, is in `doc/design_notes.rst`,
with the crossed-corner results.
