Design review
=============

The plan was read by reviewers who had no part in it, working from the requirements and
the plan alone. Each finding below came with a failing case, and the plan was changed
before any circuit was drawn. A second reading of the plan added the cases R1 to R4. No
limit was eased for any of them.

"Covered" means a bench or test in this repository exercises the case today. A case that
a bench covers and that still fails stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Preamplifier with plain diode loads gives a single-ended gain of 0.5 to 1.2, so the
       auto-zero loop has no crossover and offsets are not divided down.
     - blocks rows
     - Cross-coupled NMOS of about 0.7 of the diode size beside the loads.
     - Covered: autozero bench prints ``phase_margin_deg`` and ``preamp_gain`` at every corner.
   * - 2
     - The comparator is undefined while armed, so a stale trip can stop the count at 1
       for T near 10 ns.
     - blocks rows
     - The control ignores TRIP for the first four discharge edges, then stops on the
       first rising edge of the synchronised trip.
     - Covered: convert bench hit at T = 10.05 ns, and the logic bench's case trip_armed
       (TRIP high while armed, a stale pulse inside the ignored edges and a stale level past
       them).
   * - 3
     - Co-simulation stamps outputs on the design's time precision, and slow edges read by
       bridges at 0.1 and 0.9 V are unknown for most of a period.
     - blocks rows
     - Control compiled with 1 ps precision; kit cells load HIT, CLK and TRIP; bridges
       switch at half the supply.
     - Covered: convert bench, which prints the charge-interval error at the core as
       ``charge_error_ps`` and fails on a wrong code (finding 15).
   * - 4
     - The supply figure left out the control.
     - incomplete figure
     - Supply bench runs the routed control on the kit's transistor cells, with its clock
       tree and wire capacitance, the clock entering at its clk port.
     - Covered: supply bench, 396.3 uA at most (clean-clone run of d362b4c, R12).
   * - 5
     - Jitter estimate missed the held sample, the coupling node's kT/C and source noise,
       and .noise cannot sit at the trip point with switches.
     - stretch row
     - Switches replaced by large inductors in the jitter bench; all terms added.
     - Covered: jitter bench, which says its figure is an estimate.
   * - 6
     - The first counted edge decided on a delayed copy of the hit reads a hit 0.3 ns
       before an edge as 20.3 ns at the slow corner.
     - blocks rows on silicon
     - The first edge flip-flop samples the buffered hit itself, ORed with CHARGE. On the
       routed control that register still had two gates ahead of its D and missed a hit
       0.05 ns before an edge, so the hit is now sampled by a register with no gate ahead
       of its D, and the decision (that sample or the sampled hit flip-flop) is decoded
       after the registers (design notes, Control).
     - Covered: ``make aperture`` at the three locked corners, in ``make test``.
   * - 7
     - Leakage through the open AZ_INV switch at 125 C moves the stretch factor by about 3 %.
     - threatens stretch rows
     - AZ_INV is a T-switch whose middle node is held at the trip level.
     - Covered: stretch bench at ff_125C_1v98, and the model bench, whose block runs take
       the leakage onto C_R and the drift of the trip level at every corner.
   * - 8
     - A missing trip times out at 127 counts, which also loses the next hit.
     - minor
     - Time-out after 88 counts, READY near 980 ns.
     - Covered: logic bench case no_trip (OVERFLOW, code 127, READY T + 1700 ns after the
       hit after a longer auto-zero, the hit 1 us later ignored and the next one right), and
       ``make recovery`` on transistors at the three locked corners, which reads the same
       code after the time-out as a microsecond later. With the old eight-cycle auto-zero,
       READY came 981 ns after the hit and the next conversion read 2 to 6 LSB off.
   * - 9
     - With the cascode below the steering switch the cascode drains carry their charge to
       the dump node, and the stretch factor falls to about 39.0.
     - blocks stretch rows
     - Order unit, switch, cascode, with shared ramp-side and dump-side cascodes.
     - Covered: stretch bench, and the model bench, whose core runs on the extracted core
       hold the charge shared at switching.
   * - 10
     - A minimum output inverter has a trip sigma near 29 mV, about 37 ps at the input.
     - blocks offset row
     - Output inverter sized for sigma(Vm) of 5 mV at most.
     - Covered: mismatch bench.
   * - 11
     - The valid-time chain missed a register edge and the fixed charge offsets.
     - margin
     - VALID from the synchronised stop edge, chain recomputed.
     - Covered: convert bench.
   * - 12
     - One dump node for the 60 uA steps and the sink leaves the sink no headroom at
       ff_125C_1v98.
     - margin
     - The sink has its own dump node, which sees only 1.5 uA steps.
     - Covered: stretch bench at ff_125C_1v98 and ss_n40C_1v62.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A hit still high when READY returns was taken as a new hit at the next edge. The
       conversion then overflowed, and the real hit 1 us later was lost, cycle after cycle.
     - blocks function at low duty cycle
     - The discharge starts only if the hit flip-flop saw the hit rise. A hit held high
       from before READY cannot set it, because it was cleared until READY. The first fix,
       a direct hit path that counted an edge only if the hit was low at the edge before,
       was replaced with the aperture fix.
     - Covered: every hit of the convert bench stays high for 600 ns, past READY after the
       short intervals, and the logic bench's case held_hit. The planted logic fault
       ``discharge_without_hit_seen`` drops the qualification and is caught there.
   * - R2
     - While armed, C_R and the coupling node hold their auto-zero levels without limit.
       At the leakage budget the ramp drifts 0.75 mV/us, about 50 ps of input per
       microsecond, so a hit after a long idle reads wrong.
     - blocks rows at low switching rates
     - The control has a ``refresh`` input that repeats the auto-zero while armed.
     - Covered: the model bench gives the hold limit from the leakage (5.6 us at
       ff_125C_1v98, a pessimistic reading, see the datasheet), and ``make hold`` (in
       ``make test``) gives +112.7 ps at 9.4 us. With a refresh, whose warm-up ends 50 ns
       before the hit, it gives -3.5 ps.
   * - R3
     - The aperture bench tried hits only before a clock edge, so a routed clock tree that
       delays the edge flip-flop can count an edge that has already passed.
     - blocks function on silicon
     - The aperture bench must also take hits 0.05 and 0.9 ns after an edge, with the
       routed clock-tree and hit-path delays, and check the edges counted at every corner.
     - Covered: ``make aperture`` with the routed front end (cells and wire capacitance
       from the flow), hits 0.05 and 0.9 ns before and after an edge, at the three locked
       corners.
   * - R4
     - The supply row was read at T = 19.95 ns only, where the comparator spends least time
       at its trip point and draws least.
     - blocks supply row
     - The supply bench takes the mean over three 1 us windows (armed, T = 10.5 ns and
       T = 19.5 ns) and reports the largest.
     - Covered: supply bench.

Third review: the first cut and the layout plan
-----------------------------------------------

The first whole circuit was read as netlists and waveforms and run once at eight crossed
corners. The layout plan was then read by a reviewer who had no part in it, looking for
what breaks once the core is drawn and simulated after extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The offset table had no term for the charge moved at the steering edges. The first
       cut gave 20.85 ps of offset sigma against 20 ps, and about 19 ps of it was not in
       the table. The ramp keeps moving for several ns after each CHARGE edge.
     - blocks offset_mismatch
     - A sensitivity budget by device group names the terms, and the largest are fixed at
       their own node. The target is 16 ps, held on the extracted core.
     - Covered: ``make offset-budget`` (schematic and extracted core) and the mismatch
       bench, which simulates the extracted core.
   * - 14
     - The preamplifier gain fell to 2.74 at fs_125C_1v62, below the 3 that finding 1 asks
       for. The locked corners gave 3.39 to 3.82.
     - offset and jitter margin
     - Gain of at least 3 at every crossing, or the case listed with its reason.
     - Covered: autozero bench in ``make corners``, which prints ``preamp_gain`` at every
       crossing. Results are in the design notes.
   * - 15
     - The convert bench stopped on correct conversions at sf_n40C_1v62, ss_125C_1v62 and
       fs_125C_1v62, because the charge interval at the core was 15 to 18 ps off the source
       interval there. The kit inverters that drive CHARGE rise and fall at different speeds
       at skewed corners.
     - bench fails at a legal corner
     - The charge-interval error is printed as ``charge_error_ps``. The bench fails only on
       a wrong code, that is a code more than 1 LSB from the best line of 4 codes per ns
       (``code_error_lsb``), or on an overflow.
     - Covered: convert bench in CI and in ``make corners``.
   * - 16
     - The systematic offset moves by 1.4 LSB over the corners (158 to 511 ps), mostly the
       comparator delay divided by the stretch factor. No row bounds it, but the dead-time
       loop sees it as drift.
     - datasheet item
     - State it at every corner and crossing.
     - Covered: stretch bench ``offset_ps`` in CI and in ``make corners``, stated in the
       datasheet for every corner and crossing.
   * - 17
     - A circuit fault in the drawn core stops reaching the simulation once the core is
       extracted. Patching only the schematic either fails LVS, which is no catch, or leaves
       the extracted mirror as it was.
     - faults check void
     - The sink fault patches the layout script as well, with ``build = "make layout"``.
     - Covered: the faults check of ``signoff/gavrel.toml``.
   * - 18
     - Separate fingers for interdigitated cascodes nearly double the junction on
       ramp_source (about 27 fF more), and the node the offset hunt blames grows by about
       70 %. The two cascodes carry different currents, so interdigitation buys nothing.
     - keeps offset_mismatch blocked
     - Each cascode is one multi-finger device with shared diffusion, with 40 fF of wiring
       on ramp_source.
     - Covered: ``make layout-caps`` and the mismatch bench on the extracted core.
   * - 19
     - A layout fault can void the core bench instead of moving its figure, because the
       bench probes pdump and ndump and only labelled nets can be probed under a layout
       fault.
     - layout fault proves nothing
     - pdump and ndump are labelled in the top cell. The layout fault must fail LVS or move
       ``core.factor``.
     - Covered: the faults check of ``signoff/core.toml``.
   * - 20
     - 53 unit-sized devices cannot fill a rectangle about a centre cell, and a 5 by 11
       array with its ring is 216 um wide before taps.
     - minor
     - A 7 by 9 array with 10 point-symmetric inner dummies, 9 by 11 cells with the ring.
     - Covered: DRC of ``signoff/core.toml`` and the layout plot.
   * - 21
     - A 10 fF budget on each unit drain net cannot be met with equal routes from a 9 by 11
       array to a switch row, and the schematic carries no load on those nets, so the offset
       hunt never sees their 0.64 pF.
     - misleads the offset hunt
     - 16 fF a net, and the sensitivity budget is run on the extracted core too.
     - Covered: ``make layout-caps`` and ``make offset-budget VIEW=extracted``.
   * - 22
     - The core's VREF port connects to nothing inside.
     - minor, LVS
     - VREF leaves the core's port list.
     - Covered: LVS of ``signoff/core.toml``.

Fourth review: the control after the aperture fix
-------------------------------------------------

The aperture bench made the first-edge decision move behind its registers. The changed
control was read by a reviewer who had no part in it, with the requirements of the hit,
the refresh and the reset, and worked through Icarus probes with a 150 ps clock-to-output
on the hit flip-flop and on ``armed``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A hit 0.1 ns before the first edge after READY read 20.1 ns, because the direct
       path was masked for the sample taken at the arming edge, and the hit flip-flop's
       path is a clock-to-output too late.
     - margin
     - The masking register is gone. The discharge starts only if the hit flip-flop saw
       the hit rise, which covers the race at the arming edge and a held hit.
     - Covered in part. The logic bench's case ready_edge covers the race at the arming
       edge, and ``make aperture`` the sampling of a hit near an edge on the routed cells.
       The zero-delay logic bench has no clock-to-output, so the case itself was run once,
       outside CI, in an Icarus probe with 150 ps on the hit flip-flop, which gives 10.1 ns
       after the fix.
   * - 24
     - A hit that falls and rises again with no clock edge in its low time is decided on
       the sample of the held hit. Before the fix it read 20.1 ns when it rose 0.1 ns before
       an edge. After it, a rise 0.5 ns after an edge reads 9.5 ns for 19.5 ns.
     - minor
     - None in the logic. The datasheet asks for a low time of at least 10 ns before each
       hit, as the switch node gives, and with two channels for 10 ns at the idle level of
       each channel (review R8 and R9).
     - Covered in part: the two-channel logic bench's case short_pulse runs edges that
       break the rule and checks that they still give a whole conversion.
   * - 25
     - A refresh and a hit within about 0.15 ns of the same edge can leave a CHARGE pulse of
       that length and lose the hit, because the refresh decision reads the hit flip-flop
       directly.
     - minor
     - None in the logic. The controller issues a refresh only in a cycle with no hit due,
       which it knows from its own switching command, and the datasheet says so.
     - Not covered by a bench. The rule stands in the datasheet, Timing.

Fifth review: conversion memory and the second channel
-------------------------------------------------------

Whole-circuit runs with hit patterns that no row uses showed that a conversion remembers
the one before it (finding 26). The plan for removing that memory, and the plan for a
second channel on the other edge of the switch node, were then read by a reviewer who had
no part in either. Findings 27 to 29 belong to the second channel.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - A 15 ns conversion moved by +40.5 ps after a 10.05 ns one and by -33.5 ps after a
       19.95 ns one, and the first conversion after reset read 330 ps low. The auto-zero
       ended a fixed time after the trip, so ramp_source had drifted for a time that
       followed the previous interval.
     - accuracy in use
     - The auto-zero ends at a fixed count from the charge end, one warm-up conversion
       follows reset and refresh, and the sink stops at the comparator's own edge.
     - Covered: the memory bench, at tt_27C_1v80 in ``make test`` and at every locked
       corner in ``make memory``. The case after a 19.95 ns conversion still misses by
       about 2.5 ps and stands in ``signoff/pending``. The model carries the rest as its
       memory term, and ``make density`` draws its hits in sequence.
   * - 27
     - A gate ahead of channel B's first-edge register moves its decision about 100 ps
       at ss_n40C_1v62, so a hit 0.05 ns before an edge reads 40 codes high.
     - blocks the second channel
     - Both first-edge registers sample SW itself, and channel B inverts after its
       register.
     - Covered: ``make aperture`` counts the edges for rising SW edges on channel A and
       falling ones on channel B, 0.05 and 0.9 ns either side of a clock edge, on the routed
       front end at the three locked corners. Channel A's hit 0.05 ns after an edge at
       ss_n40C_1v62 is still taken at that edge, and stands in ``signoff/pending`` with its
       attempts (design notes, Second channel). The delay difference between the channels'
       charge paths is judged by the same target against 0.25 LSB.
   * - 28
     - With SW high for only 10 ns both channels charge together, and a shared VBP held
       1.4 mV off moves the other channel by about 112 ps.
     - blocks the second channel
     - A crosstalk bench that sweeps one hit from 20 ns before the other to its READY, and
       a bias generator for each channel unless one shared bias passes that sweep.
     - Covered: each channel has its own generator from one reference diode, and the
       crosstalk bench (benches/crosstalk.py) runs at tt_27C_1v80 in ``make test`` and at
       every locked corner in ``make crosstalk``.
   * - 29
     - A two-channel supply bench in one deck takes about 26 minutes, past the CI budget.
     - CI time
     - The supply windows run as parallel decks, and the two-channel benches are timed on
       the first cut.
     - Covered: the two-channel supply bench runs its three windows as parallel decks
       (benches/supply.py), 20.7 minutes each in the clean-clone run of d243267, which took
       24.5 minutes in all (design notes, Second channel).
   * - 30
     - One warm-up may not reach 10 ps, since the second conversion after reset was still
       13 ps off on the old control.
     - accuracy after reset
     - Conversions 2 to 5 after reset were measured on the new control with no warm-up
       (memory bench, case sequence): +1.9, +0.3, 0.0 and 0.0 ps at tt_27C_1v80, +1.0,
       -0.1, 0.0 and 0.0 ps at ss_n40C_1v62 and +2.0, -0.9, 0.0 and 0.0 ps at
       ff_125C_1v98, against the sixth. One warm-up is therefore enough.
     - Covered: the memory bench's first and refresh cases, at every locked corner.
   * - 31
     - After a time-out the ramp sits about 167 mV under V0, and the auto-zero, which
       slews at about 1.7 mV/ns, cannot bring it back within eight cycles, so the next
       conversion read 2 to 6 LSB off.
     - minor, a fault case
     - The auto-zero after a time-out runs to count 170, so READY comes T + 1700 ns after
       the hit and the hit 1 us later is not taken, which READY low shows.
     - Covered: the logic bench's case no_trip and ``make recovery``.

Sixth review: the control after the memory fix
----------------------------------------------

The memory fix changed the control beyond the plan: the auto-zero ends at count 97, one
warm-up follows reset and refresh, and the sink stops at the comparator's own edge through
a flip-flop clocked by TRIP. The changed control was read by a reviewer who had no part in
it, with Icarus probes that give every flip-flop 0.6 ns of clock-to-output delay and the
hit flip-flop 0.86 ns, and with OpenSTA on a fresh routing of the control.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5
     - A hit about 0.5 ns before the edge that takes a refresh was lost while READY was
       still high, because the hit flip-flop had not yet risen at that edge.
     - minor
     - The refresh is taken by one register, READY falls from it, and a conversion whose
       first counted edge is that edge wins over the refresh at the next edge. A hit after
       the first-edge decision and before READY has fallen, at most 2.4 ns at the slow
       corner, is still lost, and the datasheet says so.
     - Covered: the logic bench's case refresh_race, hits from 5 ns before the refresh edge
       up to it in 0.25 ns steps.
   * - R6
     - Several registers read ``refresh && !hit_seen`` through paths of 2.45 to 4.37 ns at
       the slow corner. For a hit 2.9 to 4.4 ns before a refresh edge they decided
       differently, and CHARGE stayed high for 1 us or the control locked out hits until
       the next refresh or reset.
     - blocks function in use
     - As R5: only refresh_taken reads the racing signal, and every other register acts on
       registered values one edge later.
     - Covered in part. The zero-delay logic bench cannot show the skew between registers,
       so the case refresh_race checks the decision, and the bench limits CHARGE to 25 ns
       and READY low to 1.8 us over every run.
   * - R7
     - The memory bench's first and refresh hits followed READY by 215 and 155 ns, against
       15 ns for the reference, and the refresh came right after the reset's warm-up, so it
       never followed a real conversion.
     - margin
     - Every measured hit comes 15 ns after its READY, and the refresh follows a 19.95 ns
       conversion.
     - Covered: the memory bench at every locked corner.

Seventh review: the two-channel control
---------------------------------------

The two-channel control (rtl/gavrel_pingpong.sv and the falling-edge option of
rtl/gavrel_control.sv) and its constraints were read by a reviewer who had no part in
them. The reviewer ran Icarus probes at zero delay and with 0.15 ns of clock-to-output on
every register and 0.5 ns on the hit and trip flip-flops, and OpenSTA on the routed
netlist. A first-edge decode that counted only a change of the sample was under review
then, to drop the 10 ns rule of finding 24.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - With the decode on a change of the sample, SW reaching the hit level just before the
       edge that arms a channel, leaving it and coming back before the next edge started the
       discharge one edge early (5 ns of CHARGE for a 15 ns interval).
     - blocks function
     - The decode went back to the sample itself, ORed with seen_sampled, as on one channel.
     - Covered: the two-channel logic bench's cases duty and short_pulse pass on the
       decode that was kept.
   * - R9
     - With cell delays, the same decode read a hit less than the hit flip-flop's delay
       before an edge, after a short low pulse, 10 ns long.
     - blocks function
     - As R8. SW must rest at its idle level for 10 ns before every hit, on both channels,
       and the datasheet says so.
     - Covered in part. The two-channel logic bench's case short_pulse checks that an edge
       that breaks the rule still gives a whole conversion, and that the edge that keeps
       it is right. The zero-delay bench cannot show the delayed case.
   * - R10
     - A pulse that starts less than the hit flip-flop's delay before an edge and ends
       before it is missed by both first-edge registers, on either decode.
     - minor
     - None in the logic. Such a pulse breaks the 10 ns rule.
     - Not covered by a bench. The rule stands in the datasheet, Timing.
   * - R11
     - SW is in its own asynchronous clock group, so no path that starts at SW is timed,
       and the charge path difference between the channels (2.3 LSB at ss_n40C_1v60 on the
       first routing) or the hit flip-flop's delay can grow with any new routing unseen.
     - margin
     - The front end's delays and the charge interval of each channel are printed by every
       ``make front-end``, and ``make aperture`` judges the difference between the channels
       against 0.25 LSB. The flow rows do not carry it, because with the 5 % derate an
       aperture window on SW cannot be met (design notes, Second channel).
     - Covered in part: ``make aperture`` in ``make test``. The offsets miss at all three
       corners and stand in ``signoff/pending``.
   * - R12
     - The supply bench left out the flow's clock tree; with the routed control the macro
       drew 516.8 uA.
     - blocks a row
     - Routed control in the bench; clock gates and small clock buffers.
     - Covered: supply bench; 396.3 uA in the T = 10.5 ns window (clean-clone run of
       d362b4c).
   * - R13
     - No wait from power-up to RST_N in the datasheet; jitter noise referred with the
       nominal 4 pF.
     - misleads a user
     - A 60 us wait; the ramp's own slope at each corner.
     - Covered: ``make startup``; jitter bench (26.3 ps at ff_125C_1v98).
   * - R14
     - At a relative tolerance of 3e-3 the supply decks lost channel A's conversions, so CI
       gave no supply figure.
     - blocks a row
     - Tolerance 1e-3; hits 0.5 ns from clock edges.
     - Covered: supply bench; ``make supply-reltol`` at 3e-4.
