Gavrel time stretcher
=====================

Gavrel measures both dead times of a buck converter's switch node for a digital controller
on a SKY130 power-management chip. For each edge of the switch-node input SW it takes the
interval T from the edge (the hit) to the second following rising edge of the 100 MHz
controller clock, 10 to 20 ns, and stretches it by 40. A 4 pF ramp capacitor charges at
60 uA for T and discharges at 1.5 uA until an auto-zeroed comparator trips, and the control
counts the discharge in clock periods. One code is 250 ps of input, and a channel is ready
for its next hit within 1 us. Channel A converts the rising edges of SW and channel B the
falling ones, so both dead times are read in every switching cycle at up to 1 MHz, however
close the two edges come.

The macro holds the bias, with one reference mirror and a generator for each channel, and
for each channel a drawn core (41 cascoded 1.5 uA PMOS units, the steering switches, the
NMOS sink and C_R), a comparator and a conversion control on sky130_fd_sc_hd cells.

::

                        +--VBP_A, VBPC_A, VBNC_A-->[ core A ]--RAMP_A-->[ comparator A ]--TRIP_A--+
    IREF 10 uA -->[ bias ]                                                   ^  ^                   |
                        +--VBT_A, VREF_A-------------------------------------+  |                   |
                        +--(the same for channel B)-->[ core B ]--RAMP_B-->[ comparator B ]--TRIP_B-+
    SW, CLK, RST_N, REFRESH -->[ control: channel A on rising SW, channel B on falling SW ]<-------+
                                    CODE_A, VALID_A, READY_A, OVERFLOW_A, and the same for B

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 60

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, -40 to 125 C
   * - IREF
     - input
     - 10 uA reference current, sourced into the pin from VDD, shared by both channels
   * - CLK
     - input
     - 100 MHz controller clock, rising edges count
   * - RST_N
     - input
     - asynchronous reset, active low, released at least 60 us after VDD and IREF reach
       their levels (Timing), after which each channel auto-zeroes for eight cycles and
       runs one warm-up conversion before READY
   * - REFRESH
     - input
     - runs the warm-up conversion again on every channel that is armed, synchronous to CLK
   * - SW
     - input
     - switch-node edge: a rising edge is channel A's hit and a falling edge channel B's,
       each taken while that channel's READY is high
   * - CODE_A[6:0], CODE_B[6:0]
     - output
     - clock periods counted from the end of the charge to the comparator trip
   * - VALID_A, VALID_B
     - output
     - the code is valid, from one clock edge after the trip until the channel's next
       conversion
   * - READY_A, READY_B
     - output
     - a hit of that channel will be taken
   * - OVERFLOW_A, OVERFLOW_B
     - output
     - no trip within 88 counts (the code is then 127)

SW must stay low for at least 10 ns before each rising edge and high for at least 10 ns
before each falling edge, so that each channel's first-edge register has sampled SW at its
idle level before the hit (Timing). CHARGE, DISCHARGE, AZ_PRE, AZ_INV, RAMP and TRIP of
each channel are internal nets between the control and the analog blocks.

Operation
---------

The two channels work alone. Each has its own core, comparator, bias generator and control,
and they share only IREF, CLK, RST_N and REFRESH, so the description below holds for each
channel with its own edge of SW as its hit.

After reset the comparator's preamplifier is closed in unity feedback onto C_R and its
inverter stage is shorted, for eight clock cycles. AZ_PRE opens one cycle before AZ_INV,
and the ramp then rests at the comparator's own trip point.

A hit raises CHARGE at once, through a flip-flop clocked by the hit. The second clock edge
after the hit ends the charge and starts the discharge. The sink stops at the comparator's
own TRIP edge, through a flip-flop clocked by TRIP, so the ramp runs past its start level
only by the comparator delay. The control counts clock edges from the charge end until the
synchronised trip, and one edge later it sets CODE and VALID and starts the next
auto-zero. The count runs on through the auto-zero, which ends at count 97 whatever the
trip: AZ_PRE opens at count 96, and AZ_INV opens and READY rises at count 97, T + 970 ns
after the hit. The ramp-side source node therefore drifts for the same time before every
auto-zero ends, whatever the previous interval.

After reset and after an accepted REFRESH, READY waits for one warm-up conversion. It is
an internal 15 ns charge, from a falling clock edge to the second rising edge after it,
then the discharge to the trip and the auto-zero to count 97, 990 ns in all. The warm-up
sets no VALID and leaves CODE and OVERFLOW as they were, and hits are ignored until READY.
READY rises at the 107th rising clock edge after the reset is released, once the bias has
settled after power-up (Timing). A reset released earlier times the warm-up out, delays
READY and gives codes of 127 with OVERFLOW until the bias has settled.

REFRESH is read by each channel only while its READY is high, so a refresh while one
channel converts restarts the auto-zero of the other alone, and the converting channel
ends with its own auto-zero as usual. READY falls at most 2.4 ns after the clock edge
that takes a refresh (OpenSTA on the routed netlist at ss_n40C_1v60), the warm-up starts
at the next edge, and READY rises 1000 ns after the edge that took the refresh. A hit
whose first counted edge is that edge, for example one 0.5 ns before it, is converted as
usual and the refresh is dropped. A hit after that edge is not converted, even while
READY is still falling. It raises CHARGE until the next edge, and the warm-up then
removes that charge, through a time-out if needed, so READY can come as late as 1730 ns
after the edge.

In steady operation the code follows

   CODE = floor(4 T / 1 ns + c)

with c set by the comparator delay and the charge at the steering edges. The convert bench
gives codes 42 and 43 for T = 10.05 and 10.3 ns and 62 and 82 for 15 and 19.95 ns at
tt_27C_1v80, so c lies between 2.2 and 2.8 there. The systematic
offset moves with process, supply and temperature (see the curves), and the dead-time loop
must absorb it.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Source
   * - hit to VALID, T up to 19.95 ns
     - 851 ns at most
     - convert bench, three locked corners
   * - hit to READY
     - T + 970 ns, 991 ns at most
     - convert bench, three locked corners
   * - VDD and IREF at their levels to the release of RST_N, supply ramp of 100 ns
     - at least 60 us
     - ``make startup``: the macro held in reset from the ramp with no initial condition,
       its bias within 2 mV of its operating point 55.3, 54.9 and 56.8 us after the ramp
       at tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98 (VBNC last)
   * - reset released to READY
     - 107 clock periods
     - logic bench, case warmup_reset
   * - refresh edge to READY
     - 1000 ns
     - logic bench, case refresh
   * - READY after a conversion with no trip
     - T + 1700 ns after the hit
     - ``make recovery``, three locked corners (1711 ns at T = 10.05 ns)
   * - decision point of the first counted edge, channel A
     - 50 to 60 ps (tt_27C_1v80 and ff_125C_1v98) and beyond 60 ps (ss_n40C_1v62) after
       the clock edge at the ports
     - ``make aperture-sweep``, routed front end
   * - decision point of the first counted edge, channel B
     - 0 to 10 ps after (tt_27C_1v80 and ff_125C_1v98), within 10 ps of (ss_n40C_1v62)
       the clock edge at the ports
     - ``make aperture-sweep`` and the aperture bench, routed front end
   * - SW at the channel's idle level before each hit (low before a rising edge, high
       before a falling one)
     - at least 10 ns (one clock edge)
     - design review findings 24, R8 and R9
   * - hold while armed for half an LSB, ff_125C_1v98
     - 5.6 us
     - model bench; the hold bench checks 9.4 us

By the definition of T, a hit exactly at a clock edge belongs to the interval that ends
20 ns later. The aperture bench counts the right edges for hits 0.05 and 0.9 ns before and
after an edge on both channels at the three locked corners, but for channel A's hit 0.05
ns after an edge, at every locked corner (Two channels). Every hit from the edge up to the
decision point is taken at the edge it follows and reads one clock period short, and every
hit between a decision point before the edge and the edge reads one period long. The
aperture sweep ran outside CI on the routing that c086fd2 builds.

While armed, leakage onto C_R and the drift of the comparator's trip level move the
result. The model bench puts half an LSB at 5.6 us armed at ff_125C_1v98 (16.1 us at
tt_27C_1v80 and 40.5 us at ss_n40C_1v62). That estimate reads the drift of the trip level
from two comparator runs whose ramps rise by different heights, and the 8 pF capacitor on
VREF, which follows the ramp's swing through the input pair's gate, makes it pessimistic:
the hold bench gives +112.7 ps, under half an LSB, for a hit after 9.4 us armed at
ff_125C_1v98. A refresh restarts the auto-zero through a warm-up, and with a refresh
whose warm-up ends 50 ns before a hit at 9.4 us the result moves by -3.5 ps (hold bench,
ff_125C_1v98). The controller should issue REFRESH only in a cycle in which no hit is due.

With no trip (a comparator fault) the control times out at 88 counts and sets OVERFLOW
and CODE = 127. TRIP says nothing about the ramp while the inverter stage is shorted, so
the auto-zero then runs to count 170, long enough for the ramp to settle back from its
undershoot. READY returns T + 1700 ns after the hit, so a hit 1 us after the one that
timed out is not taken, which READY low marks, and a hit 2 us after it is. ``make
recovery`` reads codes 42, 43 and 42 for the hit 2 us after a time-out at tt_27C_1v80,
ss_n40C_1v62 and ff_125C_1v98, the same as for the hit 1 us after that. A hit still high
when READY returns is ignored until it falls and rises again.

Conversion memory
-----------------

Every conversion follows the same history: the auto-zero ends at the same count after the
charge end, and a warm-up conversion follows reset and refresh. What a conversion still
carries from the one before is the table below: the input-referred shift of a T = 15 ns
conversion against one that follows another 15 ns conversion, each hit 15 ns after its
READY. The memory bench runs one channel. The tt_27C_1v80 column comes from the CI run
named under Specification, and the other two from ``make memory`` on the one-channel
design of commit 94dd93d, whose channel A cells and control are the same.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - tt_27C_1v80
     - ss_n40C_1v62
     - ff_125C_1v98
   * - first conversion after reset
     - -0.6 ps
     - +0.5 ps
     - +0.8 ps
   * - after a 10.05 ns conversion
     - +8.4 ps
     - +7.5 ps
     - +8.3 ps
   * - after a 19.95 ns conversion
     - -13.4 ps
     - -10.3 ps
     - -15.8 ps
   * - after a refresh
     - -1.5 ps
     - 0.0 ps
     - 0.0 ps

The shift after a long interval misses the 10 ps that the design aims at, and stands in
``signoff/pending``. It is about -2 ps per ns of the previous interval, so over random
intervals from 10 to 20 ns it adds about 6 ps rms. The model carries it as its memory term
(model bench, -2.21, -1.57 and -2.45 ps per ns at tt_27C_1v80, ss_n40C_1v62 and
ff_125C_1v98).

Two channels
------------

Both channels are the same cells, and their own bias generators keep one channel's charge
edges off the other's bias lines. Each generator mirrors its currents from the one
reference diode on IREF, so the channels meet only at that gate and at the supply.

The crosstalk bench (benches/crosstalk.py) runs channel B at T = 15 ns twice, 1 us apart,
alone and with one hit of channel A (T = 20 ns) placed from 20 ns before B's first hit to
B's READY, overlapping charges included, and prints the worst shift of B's two stretched
times, input-referred. It drives both channels' control lines from sources through kit
buffers with the control's timing, after one warm-up each.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Crosstalk, worst shift of channel B
     - tt_27C_1v80
     - ss_n40C_1v62
     - ff_125C_1v98
   * - input-referred shift (limit 25 ps)
     - -1.2 ps
     - -3.5 ps
     - -4.0 ps
   * - A's hit against B's, and B's conversion
     - -20 ns, first
     - +20 ns, second
     - +10 ns, first

The tt_27C_1v80 figure comes from the CI run named under Specification, and the others from
``make crosstalk`` on commit 56be812, whose bench swept twelve offsets, these among them.
The largest shifts come with overlapping charges, or with A's charge in B's first
discharge edges, and are under 5 ps everywhere.

The offset between the channels has an analog part and a digital one. The analog cells
are the same, and the convert bench, whose channels convert the ends of the range in
opposite orders, finds channel B's input-referred results -13.1, -6.2 and -14.7 ps from
channel A's at tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98 (CI run), averaged over each
channel's three conversions. That is the memory of the different histories (Conversion
memory) and the analog INL at the different intervals, 0.06 LSB at most. The digital part is
the difference of the charge intervals that the two routed charge paths deliver: channel
B's hit passes the falling edge of SW through the clock buffers and an inverter ahead of
its flip-flop, and its CHARGE rises later after its hit than channel A's.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Charge interval of channel B less channel A
     - tt_025C_1v80
     - ss_n40C_1v60
     - ff_100C_1v95
   * - routed control, OpenSTA (``make front-end`` in the CI run)
     - -256 ps (-1.02 LSB)
     - -711 ps (-2.84 LSB)
     - -121 ps (-0.48 LSB)

These are the kit's Liberty corners nearest the locked ones, and ff_125C_1v98 has none of
its own. The plan aims at 0.25 LSB, so the three figures stand in ``signoff/pending``
with their attempts (design notes, Second channel and Supply current). The offset is
fixed at each corner, and a dead-time loop that calibrates each channel once takes it
out. With the mismatch run's
offset sigma of 17.7 ps for one channel, and the channels' devices drawn apart, the
sigma of the difference between the channels is sqrt(2) times that, 25 ps (0.10 LSB).

The aperture bench checks channel A on rising SW edges and channel B on falling ones, 0.05
and 0.9 ns either side of a clock edge, on the routed first-edge registers at the three
locked corners. Every count of channel B is right. Channel A takes a hit 0.05 ns after an
edge at that edge and reads one clock period short, at every locked corner: on the
low-power clock tree its register sees the clock 87 ps after SW reaches its D pin at
tt_025C_1v80, against 60 ps for channel B (OpenSTA), so channel A decides 50 to 60 ps after
the edge at tt_27C_1v80 and ff_125C_1v98 and more than 60 ps after it at ss_n40C_1v62
(Timing). The cases stand in ``signoff/pending``, and a centred aperture for both
polarities waits for SW's buffers and the first-edge registers to be drawn and matched by
hand.

Specification
-------------

Every row of the specification, with its figure at each locked corner. The figures come
from the clean-clone run of ``.ci/run`` named at the end of this section. "Extracted"
means that the core is simulated from its layout as Magic extracts it (capacitance, no
resistance), while the bias, the comparator and the bench's kit cells stay schematic with
junction areas and estimated wire loads. The whole-circuit rows (code span, valid and ready
times, supply) are judged on the two-channel macro, the worse channel giving the figure,
and the other rows on one channel, whose cells both channels share.

.. list-table::
   :header-rows: 1
   :widths: 26 12 11 11 11 16 13

   * - Row
     - Limit
     - tt_27C_1v80
     - ss_n40C_1v62
     - ff_125C_1v98
     - Bench
     - View
   * - Stretch factor
     - 39.2 to 40.8
     - 40.110
     - 39.899
     - 40.234
     - stretch
     - extracted core
   * - Stretch factor of the core alone
     - 39.2 to 40.8
     - 40.073
     - 39.855
     - 40.203
     - core
     - extracted core
   * - Analog INL, input-referred
     - 60 ps
     - 3.1 ps
     - 7.2 ps
     - 2.9 ps
     - stretch
     - extracted core
   * - Stretch-factor mismatch, sigma/mean
     - 1.0 %
     - 0.52 %
     -
     -
     - mismatch, 30 samples
     - extracted core
   * - Offset sigma after auto-zero
     - 20 ps
     - 17.7 ps
     -
     -
     - mismatch, 30 samples
     - extracted core
   * - Code span error, 10.05 to 19.95 ns, both channels
     - 2 LSB
     - 0.4 LSB
     - 0.6 LSB
     - 0.4 LSB
     - convert
     - extracted cores
   * - Hit to VALID, both channels
     - 900 ns
     - 851 ns
     - 851 ns
     - 851 ns
     - convert
     - extracted cores
   * - Hit to READY, both channels
     - 1000 ns
     - 991 ns
     - 991 ns
     - 991 ns
     - convert
     - extracted cores
   * - Supply current of both channels, largest 1 us mean
     - 400 uA
     - 396.3 uA
     -
     -
     - supply
     - extracted cores
   * - Auto-zero loop phase margin
     - 60 deg
     - 100.7 deg
     - 103.0 deg
     - 100.0 deg
     - autozero
     - schematic
   * - Model stretch factor against the transistors
     - 0.5 %
     - 0.036 %
     - 0.17 %
     - 0.056 %
     - model
     - model and extracted core
   * - Jitter, an estimate from .noise (stretch row)
     - 25 ps
     - 20.9 ps
     - 17.0 ps
     - 26.3 ps, missed
     - jitter
     - noise circuits on the schematic, ramp slope from the extracted core
   * - Control bench failures, one and two channels
     - 0
     - 0
     -
     -
     - logic
     - RTL in Icarus
   * - Worst setup slack, slow and fast, 5 % derate
     - 0 ns
     - 2.613 ns
     -
     -
     - flow
     - routed two-channel control
   * - Worst hold slack, slow and fast, 5 % derate
     - 0 ns
     - 0.091 ns
     -
     -
     - flow
     - routed two-channel control
   * - Routing, slew, capacitance and fanout violations
     - 0
     - 0
     -
     -
     - flow
     - routed two-channel control

The flow's slacks come from ``.ci/run`` on a clean clone of commit c086fd2 (81.7 minutes
on 8 cores), which ended SIGNOFF PASS on ``signoff/core.toml`` and SIGNOFF OPEN on
``signoff/gavrel.toml``. The supply figures come from the clean-clone run of d362b4c
(83.7 minutes on 8 cores), which ended SIGNOFF PASS on both configurations. The other figures
come from the clean-clone run of d243267 with an empty HOME (24.5 minutes on 8 cores), whose
analog circuits and control function are unchanged. The jitter figures come from the
clean-clone run of 8430791 (71.9 minutes on 8 cores), which ended as that of c086fd2 did
on both configurations. Every other row is met but the jitter estimate at ff_125C_1v98,
26.3 ps against 25 ps, a stretch row that is printed and gates nothing. The core row is judged in
``signoff/core.toml``. The flow's slacks are the worst over its slow (ss_n40C_1v60) and
fast (ff_n40C_1v95) Liberty corners in one run. The autozero bench gives a preamplifier
gain of 4.18, 3.53 and 4.62. The convert bench runs SW at 1 MHz for three cycles of 10, 50
and 90 % duty. Channel A reads codes 42, 62 and 82 for T = 10.05, 15 and 19.95 ns and
channel B 82, 43 and 42 for T = 19.95, 10.3 and 10.05 ns at tt_27C_1v80 and ff_125C_1v98,
and at ss_n40C_1v62 channel A 43, 62 and 82 and channel B 82, 44 and 43.

The offset sigma is drawn from 30 fixed seeds, and each channel's bias generator added
devices ahead of the core's in the netlist, so every sample now draws other values for
the same devices. The figure went from 10.5 ps on the one-channel design, whose offset
work had been tuned on those draws, to 17.7 ps, which is met with less margin than the
16 ps that the plan aims at (design notes, Second channel).

The supply bench runs three 1 us windows of the two-channel macro with the control as the
flow routed it, every cell on the kit's transistor netlist and every net loaded with its
routed capacitance, each from reset through the warm-up, at a relative tolerance of 1e-3:
both channels armed, and both converting, channel B's hit 90 or 100 ns after channel A's,
at T = 10.5 ns and 19.5 ns, each hit 0.5 ns from a clock edge. The controller drives the
clk port from a kit buf_4 on its own supply, and the control's clock tree, from that port
to its flip-flops and clock gates, draws from VDD. The windows' means are 328.3 uA armed,
396.3 uA at T = 10.5 ns and 377.1 uA at T = 19.5 ns (clean-clone run of d362b4c): the row
is met with 0.9 % to spare (design notes, Supply current). The control clocks its sequence
registers only at the edges where they move and stops its counter while armed, and its
tree is built from small clock buffers, so the control alone draws about 116 uA while
both channels convert at tt_27C_1v80, against 246 uA with the flow's stock tree and no
gating (runs of the control alone outside CI, design notes, Supply current). The jitter row is a stretch row, printed and
gating nothing. Its estimate adds the comparator's noise at the trip point with the held
auto-zero sample, the coupling node's kT/C and the current sources' noise, because ngspice
has no periodic noise analysis. The bench refers the comparator's noise and the kT/C to
input time with the ramp's own fall at the trip times the stretch factor, both from
conversions of 10 and 20 ns of the stretcher with the extracted core at each corner: one ps
of input is 13.1, 14.2 and 12.1 uV of ramp at tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98,
against the nominal 15 uV of 60 uA into 4 pF. The sources' noise charge is referred with
the 40 units' own current, 59.7, 58.5 and 60.5 uA.

Model and code density
----------------------

The behavioural model (model/gavrel_model.py) takes its parameters from block runs of the
bias, core and comparator at each corner in the model bench: the charge and discharge
currents of the core on its own C_R, their output conductance, the ramp capacitance, the
charge at the steering edges, the leakage at the corner's temperature, the comparator delay
at the discharge slope with the drift of its trip level, and the three jitter terms. Its
stretch factor agrees with a two-point run of the whole stretcher within the row above.
Under the planted fault that doubles the sink mirror's output device, the model bench gives
a model stretch factor of 18.655 against 18.671 for the transistors at tt_27C_1v80 (one run
outside CI, on a copy with the fault's patch applied and the layout drawn again). The
model's offset is that of a conversion from the operating point with no warm-up, 1 to 2
codes under the codes of the convert bench.

The model also carries the memory of the previous interval as a term, taken from two block
runs of the stretcher that follow the control's timing after a 10.05 and a 19.95 ns
conversion: -2.21, -1.57 and -2.45 ps per ns at tt_27C_1v80, ss_n40C_1v62 and
ff_125C_1v98. Beside the fitted stretch factor the model bench prints the one from the
core's DC currents with its named corrections, so the gap between them is shown:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_27C_1v80
     - ss_n40C_1v62
     - ff_125C_1v98
   * - I_hi / I_lo from DC currents at V0
     - 40.002
     - 40.007
     - 40.022
   * - output conductance
     - -0.021 %
     - -0.027 %
     - -0.027 %
   * - charge sharing at switching
     - -0.449 %
     - -1.258 %
     - -0.306 %
   * - sink settling
     - +0.689 %
     - +0.860 %
     - +0.769 %
   * - trip level drift, leakage and edge charges
     - +0.022 %
     - +0.004 %
     - +0.045 %
   * - fitted model stretch factor
     - 40.098
     - 39.838
     - 40.214
   * - transistors, two-point run
     - 40.112
     - 39.906
     - 40.236

The charge-sharing and sink-settling rows compare the fitted currents with the DC ones, so
only their sum is firm: an error in the core's ramp capacitance moves them in opposite
directions.

``make density`` runs the model over 10^6 hits drawn uniformly over 10 to 20 ns with seed 1
at each corner, each conversion with the previous hit's interval as its T_prev, and gives
the code-density DNL and INL of the codes inside the range. The statistical bound of the
record is 0.0063 LSB (one sigma for each code).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Figure
     - tt_27C_1v80
     - ss_n40C_1v62
     - ff_125C_1v98
   * - DNL, largest magnitude
     - -0.016 LSB
     - -0.013 LSB
     - +0.015 LSB
   * - INL, largest magnitude
     - -0.021 LSB
     - -0.024 LSB
     - -0.019 LSB

These figures come from the density step of ``make density`` (``python3 -m model.density``)
on the model bench's block runs of the CI run of commit 94dd93d, on the one-channel design,
whose cells and model are those of each channel here, and ``make density`` has not been run
since. The largest DNL is about three times the record's bound for one code, and
the INL, a sum over codes, about four times. The record's own noise sets both, so the
model's nonlinearity (an analog INL of a few ps, about 0.01 LSB) is not resolved by a
record of this length.

Curves
------

The curves are drawn by doc/plots.py. The code and INL curves come from the sign-off run
folder of the CI run above, and the DNL curve from the density run named under Model and
code density, on the one-channel design of commit 94dd93d, whose model and cells are the
same.
The stretch factor and offset curve was drawn before the memory fix, from the CI run of
commit c70917e and the crossed-corner runs of that design, and has not been drawn again.

.. figure:: figures/code_vs_interval.png

   Code against T at the three locked corners. Lines are the model, circles channel A's
   and squares channel B's three conversions in the convert bench. The first conversion of
   each channel is the first after reset and its warm-up.

.. figure:: figures/inl.png

   Analog INL against T, stretch bench on the extracted core.

.. figure:: figures/factor_offset.png

   Stretch factor and systematic offset at the locked corners and at the nine crossings,
   from the design before the memory fix and the comparator change (CI run of commit
   c70917e and ``corners/run.py stretch``). The dashed lines are the limits of the stretch
   factor. The stretch bench starts each conversion from the operating point, so its
   offset is that of a conversion with no warm-up.

.. figure:: figures/dnl.png

   Code-density DNL of the model, 10^6 random hits a corner in sequence. The same seed
   serves every corner, so the record's own noise, which sets these curves, repeats from
   corner to corner.

.. figure:: gavrel_core_layout.png

   The drawn core, 215.8 by 217.9 um.
