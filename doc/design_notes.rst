Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures name the
bench and corner that gave them. Attempts at a row that is still missed are kept under
their row, in order.

Core
----

Stretch factor 42.4 at ff_125C_1v98
   The 40 off steering switches were low-Vt PMOS held off by only 0.25 V, and together they
   leaked 97 nA into RAMP at 125 C (core bench, ideal bias). The switches are now regular
   ``pfet_01v8`` W=1 L=0.35, which leak 0.54 nA, and the factor came to 39.60.

Stretch factor 39.40 at tt_27C_1v80
   Unit 41 had no series switch, and its cascode had other fingers than the shared ones, so
   its drain sat 13 mV lower. With only about 40 mV above V_DSsat that gave it 0.4 % more
   current than the other units. A small keeper also left the dump-side cascode source
   drifting at charge end, so the crossover depended on T. Unit 41 now has an always-on
   copy of a steering switch, the shared cascodes use the same 3.75 um finger, and the
   keeper carries 9 uA. The factor came to 39.82 (core bench, ideal bias).

NMOS dump node dipped 105 mV at every charge edge
   VBP steps by about 2.6 mV at a charge edge, through the units' drain-gate capacitance.
   The holder's L=16 current source, with 1240 um2 of gate, turns that step into charge on
   the dump node. A 1 pF MIM capacitor on the node keeps the worst step near 13.5 mV.

The VREF port of the core was not used inside
   The dump holders are diodes at the current density of the VREF diode in the bias, so
   they sit at VREF without a connection to it. The port left the core's port list before
   LVS, which would otherwise see a pin with nothing on it.

Layout
------

The drawn core is built by ``make layout`` from layout/gavrel_core.py, which places the
kit's generated devices and draws the wiring, and ``make layout-caps`` prints the extracted
capacitance of the charge nets after ``signoff extract signoff/core.toml gavrel_core``.
For the unit drains it counts only the capacitance to nets that do not switch with them,
because the 40 drains move together at every edge.

Offset sigma of 31.5 ps on the first extracted core
   The first layout routed each unit drain on its own met2 track, spaced out, partly under
   the VSS plate of C_R. ``make layout-caps`` gave 15.8 to 26.7 fF on the unit drains,
   86.0 fF on ramp_source, 196.1 fF on dump_source and 73.2 fF on RAMP besides C_R. With
   that core the mismatch bench gave an offset sigma of 31.5 ps against 20.3 ps for the
   schematic, and the stretch bench at tt_27C_1v80 gave a factor of 39.777 and 14.3 ps of
   INL (39.398 at ss_n40C_1v62). Grounded capacitors added to the schematic core split
   the cause (mismatch bench, 30 samples each): 19 fF on every unit drain alone gave
   32.2 ps, 86 fF on ramp_source alone 26.3 ps, and 196 fF on dump_source moved little.
   Every unit drain swings between the source levels of the ramp-side and dump-side
   cascodes, and the charge that this takes at the start of a charge comes out of the ramp.
   The difference of those levels carries the threshold mismatch of the two cascodes, and
   the ramp cascode's own output conductance makes the ramp-side level follow RAMP, which
   costs stretch factor and linearity. The drain tracks of each array column now run as one
   tight met2 bus, neighbouring switch pairs share their stubs, the switch row is 146 um
   long instead of 189 um, and C_R sits over the left dummy column so that its plate
   covers a single bus. The unit drains now carry 6.8 to 11.4 fF (mean 8.4 fF), RAMP
   54.8 fF, ramp_source 71.8 fF and dump_source 178.2 fF. The stretch bench at
   tt_27C_1v80 gives 39.901 with 6.0 ps of INL, and the offset sigma is 20.9 ps. The drain
   tracks are no longer of equal length, since each runs only from its own row down. Their
   spread is a fixed charge, the same in every sample, so it moves the systematic offset
   and not its sigma.

Layout after the offset fix
   With the shared cascodes at W=300 (see Offset) the core is 215.8 by 217.9 um, and
   ``make layout-caps`` gives 79.8 fF on RAMP besides C_R, 97.2 fF on ramp_source,
   206.4 fF on dump_source and 6.8 to 11.4 fF (mean 8.4 fF) on the unit drains. The larger
   cascode drain puts RAMP over its 60 fF budget. The stretch bench on this extracted core
   gives a factor of 40.117, 39.899 and 40.231 with 4.5, 9.8 and 3.5 ps of INL at
   tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98, with the comparator of the 0.87 ratio and
   the VBPC diode at L=6. The final figures are in the README.

Capacitance budgets of ramp_source and dump_source still missed
   About 31 fF of ramp_source lies inside the generated cells (the 40-finger cascode's
   source strips and the 40 switch drains), and the rest is the 146 um track along the
   switch row. A switch row folded into two facing rows would be needed for 40 fF.
   dump_source carries the six keeper fingers, which sit in the array for the centroid and
   reach the switch row over the gates. In the grounded-capacitor runs above dump_source
   moved the offset little, while ramp_source did (86 fF alone took it from 20.3 to
   26.3 ps), so ramp_source is the next place to look in the layout.

ndump stepped by 29 mV at each edge
   A track of ngate_dump ran beside ndump and coupled 14.5 fF into it. Held nets now get an
   empty track on each side, and the step is 10 mV (core bench, tt_27C_1v80).

Magic adds 172 fF across the plates of C_R
   Extracted alone, the generated C_R cell shows a plate-edge capacitance beside the MIM
   device. It stays in the simulated netlist, where it only scales the ramp swing. The
   capacitance report takes it off to show the wiring.

Small gate contacts failed the met1 minimum area
   The generator's gate contact on the W=1 switches is a met1 patch under the minimum
   area. The script widens every gate contact it connects.

Bias
----

Unit current fell 0.65 % between the lowest ramp and the peak
   With VBPC set for a unit V_SD of V_DSsat + 50 mV, the unit was still on the soft knee
   of its output curve: a sweep of one W=12.9 L=16 unit reaches 97 % of its current only
   at V_SD = 0.28 V. VBPC now comes from a denser low-Vt diode that leaves 85 to 165 mV
   above V_DSsat, and the change between drains of 0.45 V and 1.04 V is 0.05 to 0.1 %
   (bias bench).

Sink 2.5 % low at the bottom of the ramp
   VBNC from a diode at four times the cascode density left the W=4.25 L=20 mirror at
   0.13 V, on its knee. VBNC is now about 1.18 V from a long nfet diode, which put the
   mirror near 0.3 V at every corner. At ff_125C_1v98 the sink still loses 1.6 % at a
   drain of 0.38 V, but the ramp never goes lower than about 0.64 V there.

Unit current 2.5 % low at ss_n40C_1v62
   The copy of the reference that feeds the unit replica sits at VBP, only 0.26 V at ss,
   on its knee. The reference mirror runs at gm/ID 15 now, and the unit current is within
   -2.8 % and +1.3 % of 1.5 uA over the corners. The stretch factor does not depend on it.

Comparator
----------

Preamplifier gain below 3 with a cross-coupled pair of 0.7
   The input pair's own output conductance adds to that of the loads, so 0.7 of the diode
   gave a gain of 2.4 and 0.78 gave 2.8 to 3.2. The pair is now 0.82 of the diode, for a
   gain of 3.39 to 3.81 (autozero bench, three corners).

Preamplifier gain of 2.74 at fs_125C_1v62
   The crossed-corner run of the autozero bench found the gain under 3 at fs_125C_1v62
   alone. Auto-zero holds the input device's V_SD at its own V_SG, and the low-Vt V_SG falls
   to 0.20 V there, so with the bulk at the tail the pair sat at the edge of triode with a
   gm/gds of 13. The pair's bulk now goes to VDD, which raises V_SG and gives gm/gds 39 at
   that corner, and the pair is drawn in four fingers with the drains inside, which halves
   the junction on the outputs. The cross-coupled pair stays at 0.82 of the diode. The gain
   is now 3.23 to 4.57 over the three locked corners and the nine crossings, with at least
   99 degrees of phase margin (autozero bench). The trip delay is 10.0, 14.9 and 7.4 ns
   (comparator bench) and the jitter estimate 22.8, 18.0 and 27.5 ps (jitter bench), at
   tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98.

   Attempts, each on the autozero and comparator benches:

   1. Bulk at VDD alone, one finger: 3.87 at fs_125C_1v62 and 3.23 at ss_n40C_1v62. The
      design that was kept is this one drawn in four fingers.
   2. Input pair at L=2 and W=100, bulk at the tail: lowest gain 3.27. With a ratio of 0.86
      the gain was 3.91 to 6.17, but the trip delay rose to 20.4 ns at tt.
   3. Ratio 0.9: gain 5.29 to 7.36 with the bulk at VDD, but 13.4 ns of trip delay at tt.
   4. Loads at L=2: gain 4.28 to 5.77, trip delay 16.0 ns at tt.
   5. Wider loads at a lower density: V0 fell below the balance point of the loads and the
      gain collapsed to 0.34 to 1.96.
   6. A 25 uA tail: 3.38 at ss_n40C_1v62, where the tail is in triode, for 4.4 uA more.
   7. Bulk at VDD, four fingers and a ratio of 0.87 (loads 2.27 um, cross devices 1.98 um):
      gain 4.02 to 5.74 and trip delay 10.9 ns at tt, and this version was kept for a while.
      Its gain follows the load and cross-device mismatch so steeply (3.99 to 6.84 over 30
      samples at tt) that the comparator delay became the largest offset term. On the same
      30 draws of the schematic mismatch run the offset sigma was 18.5 ps with 0.87 and
      10.0 ps with 0.82, so the ratio went back to 0.82.

Trip delay of 28 ns at tt and 39 ns at ss
   With the slow ramp the L=2 gain stage lagged by C/gds, and at -40 C its devices sat
   nearly in weak inversion at the trip point. The stage is now L=1 with a low-Vt PMOS at
   16 uA, for 11.5 ns at tt (comparator bench). The plan books 10 ns. The extra delay is
   a constant offset and costs only valid-time margin.

A node of the T-switch shorted to its HOLD port
   ngspice names are not case sensitive, so an inner node ``hold`` was the port ``HOLD``.
   The node is now ``shunt``.

Jitter estimate of 31 ps from bias noise on VREF
   With no capacitor on VREF the bias noise dominated. The bias then took 1 pF on VREF, which
   the next entry grows to 8 pF.

Jitter estimate of 27.5 ps at ff_125C_1v98 (row jitter)
   The jitter bench gave 22.8, 18.0 and 27.5 ps at tt_27C_1v80, ss_n40C_1v62 and
   ff_125C_1v98, and at ff_125C_1v98 the comparator term alone was 24.7 ps. To find the
   source we ran the bench's .noise at ff_125C_1v98 with a summary for each device
   (``noise v(gain) vinject dec 20 10k 10g 1`` and its ``noise2`` plot). The gain-stage
   output carries 32.8 mV rms from 10 kHz to 10 GHz, which is 262 uV at the ramp for a gain
   of 125. That power splits as follows.

   .. list-table::
      :header-rows: 1

      * - Devices
        - Share of the power
      * - VREF diode (bias), half of it flicker noise
        - 23 %
      * - VBT sink of the reference mirror (bias)
        - 12 %
      * - reference diode, VREF source and tail diode (bias)
        - 10 %
      * - diode loads and cross-coupled pair (preamplifier)
        - 42 %
      * - input pair (preamplifier)
        - 12 %
      * - gain stage and the rest
        - 2 %

   The bias noise reaches the trip through VREF and hardly through the tail. As a check
   outside the design, a noiseless 1 GOhm and 10 pF in front of the pair's VREF gate took
   the comparator term to 18.6 ps, while the same filter on the tail's VBT gate gave
   24.0 ps, because tail noise is common mode at the preamplifier outputs. More capacitance
   on VREF without a resistor helps less, since the diode's flicker noise lies below its
   pole: 4 pF more gave 21.5 ps and 20 pF more 19.9 ps.

   Attempts, each at tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98:

   1. A filter at the preamplifier's VREF input, 1 MOhm of res_high_po_0p35 (l=1000) and
      5 pF of MIM to VSS, so the corner lies at 32 kHz.
   2. Attempt 1 with 100 fF of MIM on each preamplifier output, to narrow the noise
      bandwidth of the preamplifier.
   3. Attempt 1 with the input pair at W=100 in eight fingers instead of W=50 in four. From
      the gm/ID tables (sizing/lookup.py, pfet_01v8_lvt at L=1) 0.1 uA/um gives a gm/ID of
      15.9 at tt_27C_1v80 and 13.6 at ff_125C_1v98, against 14.2 and 12.0 at 0.2 uA/um. The
      load noise is divided by the pair's gm, so its share falls by about a quarter at ff.
   4. Attempt 3 without the resistor. The pair's gate goes back to VREF, and the VREF
      capacitor in the bias grows from 1 to 8 pF, so the diode's 1/gm sets the time
      constant instead of 1 MOhm.

   .. list-table::
      :header-rows: 1

      * - Design
        - Jitter ps (jitter bench)
        - Comparator term ps at ff (jitter bench)
        - Trip delay ns (comparator bench)
        - Preamplifier gain (autozero bench)
        - Phase margin deg (autozero bench)
      * - before
        - 22.8, 18.0, 27.5
        - 24.7
        - 10.00, 14.88, 7.40
        - 3.98, 3.23, 4.35
        - 101.5, 105.2, 100.8
      * - attempt 1
        - 18.3, 15.3, 22.6
        - 19.0
        - 9.79, 14.96, 7.02
        - 3.98, 3.23, 4.35
        - 102.0, 105.2, 101.3
      * - attempt 2
        - 17.1, 15.1, 19.1
        - 14.8
        - 18.49, 22.08, 18.16
        - 3.98, 3.23, 4.35
        - 100.2, 103.4, 99.6
      * - attempt 3
        - 17.3, 14.8, 20.8
        - 16.8
        - 10.53, 15.36, 7.88
        - 4.18, 3.53, 4.62
        - 100.8, 103.2, 100.1
      * - attempt 4
        - 19.1, 16.3, 22.4
        - 18.8
        - 10.68, 15.24, 8.26
        - 4.18, 3.53, 4.62
        - 100.7, 103.0, 100.0

   Attempt 1 meets the row by itself. The noise left at ff_125C_1v98 is that of the
   preamplifier, with the current sources' 11.9 ps as a floor that the comparator cannot
   touch. Attempt 2 was not kept, because 3.4 ps at ff cost 7 to 11 ns of trip delay, which
   comes straight off the valid-time margin. Attempt 3 buys 1.8 ps at ff for 0.7 ns of
   delay, and it raises the preamplifier gain at every corner. The autozero bench at the
   nine crossings of corners/crossings.toml gives a gain of 3.53 to 4.85 (3.23 to 4.57
   before) with at least 97.9 degrees of phase margin. The crossed-corner table under
   Corners is still that of the comparator before this change.

   Attempt 3 was kept for a while, and attempt 4 replaced it because of the filter's 5 us
   time constant. When the ramp steps up, the pair's gate charge kicks the filtered node by
   565 uV, and 63 uV of that has leaked away through the resistor by the trip (comparator
   bench, tt_27C_1v80, attempt 1). The leak grows with the discharge time, and with
   conversions every 1 us the node also carries part of each kick into the conversions
   that follow, which ties one conversion to the ones before it. The model bench's hold
   estimate at ff_125C_1v98 fell from 9.41 to 6.27 us with attempt 3 (see below). The poly
   resistor also makes noise of its own, a thermal term of 3.3 mV of the 25.2 mV at the
   gain-stage output (attempt 1 at ff_125C_1v98), and the kit has no flicker term for it.

   In attempt 4 the VREF diode's 1/gm and the VREF capacitor set the time constant. The
   impedance at VREF falls by 3 dB at a time constant of 131, 102 and 168 ns at
   tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98, and 155 ns at fs_125C_1v62, with the kit's
   capacitor corner and the pair's gate included, so a kick decays to under 0.3 % within
   the 1 us of a conversion. The jitter bench at ff_125C_1v98 against the VREF capacitor,
   with the W=100 pair:

   .. list-table::
      :header-rows: 1

      * - VREF capacitor pF
        - 1
        - 4
        - 6
        - 8
        - 10
        - 12
        - 16
      * - Jitter ps at ff_125C_1v98
        - 25.8
        - 23.3
        - 22.8
        - 22.4
        - 22.2
        - 22.0
        - 21.8

   The return falls quickly above 8 pF, because the diode's flicker noise lies below its
   pole, and 10 pF would put the time constant above 200 ns at ff_125C_1v98. The bias
   holds 8 pF (63.1 um square, 4000 um2 of MIM). Attempt 4 gives up 1.6 ps at ff against
   attempt 3 and keeps 2.6 ps of margin to the row. At power-up the VREF source's 5 uA
   takes about 1.2 us to charge the 8 pF, against 0.14 us for 1 pF. ``make startup`` runs
   the macro from a 100 ns supply ramp: VREF is within 2 mV of its operating point 1.8 to
   2.2 us after the ramp, and VBNC, the last of the bias, 54.9 to 56.8 us after it
   (datasheet, Timing).

   The kept design (attempt 4) against the design before attempt 1:

   .. list-table::
      :header-rows: 1

      * - Figure (bench)
        - tt_27C_1v80
        - ss_n40C_1v62
        - ff_125C_1v98
      * - jitter rms_ps (jitter)
        - 19.1 (22.8)
        - 16.3 (18.0)
        - 22.4 (27.5)
      * - phase_margin_deg (autozero)
        - 100.7 (101.5)
        - 103.0 (105.2)
        - 100.0 (100.8)
      * - preamp_gain (autozero)
        - 4.18 (3.98)
        - 3.53 (3.23)
        - 4.62 (4.35)
      * - trip_delay_ns (comparator)
        - 10.68 (10.00)
        - 15.24 (14.88)
        - 8.26 (7.40)
      * - armed_ua (comparator)
        - 42.15 (42.05)
        - 21.26 (20.08)
        - 70.91 (70.82)
      * - factor (stretch)
        - 40.110 (40.101)
        - 39.900 (39.890)
        - 40.234 (40.217)
      * - inl_ps (stretch)
        - 3.09 (2.92)
        - 7.14 (8.0)
        - 2.93 (2.6)

   Figures in parentheses are those of the design before attempt 1. The stretch bench's
   systematic offset is -146.0 ps at tt_27C_1v80 (-159.9 ps before, -154.5 ps with attempt
   3). The trip delay grows by 0.4 to 0.9 ns, so the valid time moves from 851 ns to about
   851.7 ns at tt_27C_1v80. The comparator draws 0.1 uA more while armed at tt_27C_1v80,
   within a 400 uA row that stands at 179 uA. At ss_n40C_1v62 it draws 1.2 uA more, because
   the wider pair's lower V_SG leaves the tail, which sits near triode there, more V_SD. The
   bias draws the same current as before, since only its VREF capacitor changed.

   The mismatch bench (30 samples, tt_27C_1v80) gives a factor sigma over mean of 0.543 %
   and an offset sigma of 10.5 ps with attempt 4. The kit's MIM and poly models take random
   numbers of their own, and the filter of attempts 1 to 3 put two devices ahead of the rest
   of the comparator in the netlist, so every comparator device after them got a new draw.
   Attempt 4 adds no device to the comparator, and its 10.5 ps lies close to the 10.3 ps of
   the W=100 pair alone.

   .. list-table::
      :header-rows: 1

      * - Run (mismatch bench, tt_27C_1v80)
        - Offset sigma ps
        - Change of each sample against the run it is compared with, rms ps
      * - before
        - 10.4
        -
      * - pair at W=100 alone, against before
        - 10.3
        - 1.2
      * - attempt 1, against before
        - 12.1
        - 7.3
      * - attempt 3, against attempt 1
        - 12.4
        - 1.9
      * - attempt 4 (kept)
        - 10.5
        -

   The wider pair moves each sample by about 1 ps and leaves the sigma where it was. With
   the filter each sample moved by 7 ps, as a new draw of a comparator share of about 5 ps
   would. A second draw (``--seed 2``) gave 13.0 ps before and 14.9 ps with attempt 3. Over
   the 60 samples that makes 11.8 against 13.7 ps, about one standard error of their
   difference apart, and both lie under the 16 ps that the plan aims for.

   The model bench at ff_125C_1v98 gives a model stretch factor of 40.214 against 40.236
   from the transistors, an error of 0.056 % (0.055 % before, 0.066 % with attempt 3). With
   attempt 3 it gave 0.052 and 0.158 % at tt_27C_1v80 and ss_n40C_1v62 (0.033 and 0.13 %
   before). Its hold estimate at ff_125C_1v98 (``model_hold_us``) is 9.41 us before, 6.27 us
   with attempt 3 and 5.58 us with attempt 4, because the trip-level drift of its
   comparator run grows from -19.2 to -99.5 and -129.7 uV/us. That run reads the drift from
   two falling ramps that cross the auto-zero level 400 and 800 ns after AZ_INV opens, and
   the longer ramp is also lifted higher. VREF follows the ramp's swing through the pair's
   gate, and with attempt 4 it settles with a time constant of 168 ns at ff. In the
   comparator bench at ff_125C_1v98 the lift kicks VREF up by 551 uV, and at the trip it
   sits 191 uV below its armed level. The two ramps leave VREF different errors at their
   crossings, and the bench reads the difference as drift. In a conversion this error
   follows T and lands in the stretch factor and INL, which the stretch bench includes. It
   is not a drift with armed time. A copy of the comparator bench with the lift 2 us later
   than usual gives the same trip offset within 0.1 uV at ff_125C_1v98 with attempt 4, as
   it did within 0.2 uV before and with attempt 3. The model's drift term therefore
   overstates the armed drift. The hold bench at ff_125C_1v98 agrees. With attempt 4 it
   gives +108.9 ps at the 9.4 us hold limit without a refresh, -172.3 ps with one and
   -253.2 ps for the first conversion, against +109.0, -172.6 and -253.4 ps before.

   The planted fault preamp_outputs_swapped still applies to the comparator of attempt 4
   (``patch -p1 --dry-run``). Under it the autozero bench finds no crossover at any of the
   three locked corners, so the row autozero_stability still fails, as it did before.

Whole circuit
-------------

Ramp at 1.7 V when the first conversion started
   d_cosim holds every output low at the operating point, so AZ_PRE was open there and
   RAMP floated. Auto-zero after the reset could not pull it back in 80 ns, and the first
   conversion overflowed. The cosim wrapper now gives the auto-zero lines inverted and the
   bench drives them through inverters, so the switches are closed at the operating point
   as in the reset state of the synthesised control.

Charge interval at the core 20 to 30 ps longer than the source interval
   Two causes. The bridges read HIT and CLK after kit buffers, and a bridge sees a crossing
   only at an accepted time point, which moved each edge by up to 10 ps. The bridges now
   read the source nodes, whose edges have a corner at half the supply. And a buf_2 into
   the core's CHARGE input rises and falls with delays 20 to 40 ps apart. A clkinv_1 and
   clkinv_4 pair was chosen from a sweep of kit cells on the same load, and the interval
   agreed within 3.1 ps at tt_27C_1v80, 4.6 ps at ss_n40C_1v62 and 3.3 ps at
   ff_125C_1v98 on the schematic core (convert bench). On the extracted core, whose CHARGE
   input carries its real wiring, the clean-clone CI run gives 14.7, 11.6 and 8.3 ps. The
   error is a fixed offset, so the bench now prints it as ``charge_error_ps`` and fails
   only on a wrong code (see Corners).

Start level above the planned range
   V0 follows the preamplifier's load diodes at the VREF density, 0.72 V at tt, 0.77 V
   at ss and 0.66 V at ff, where the plan assumed 0.40 to 0.70 V. The ramp peak at
   T = 20 ns is 1.07 V at ss_n40C_1v62 (stretch bench), above the 1.04 V that the PMOS
   stack budget allows, so the stack keeps about 30 mV less margin than planned. The
   stretch factor still holds there (39.71). Moving V0 down needs the load diodes and the
   VREF diode at a lower density together, and is left for the corner work.

Supply bench did not finish in 18 minutes
   The synthesised control puts about 2,400 transistors into the run. The supply bench
   now runs with KLU and a relative tolerance of 1e-3, which changed the mean current by
   0.3 % and takes about 10 minutes for 3.2 us.

Supply bench of 25 minutes after the memory fix
   The warm-up after reset added 1 us to the run, and the control grew to 39 flip-flops,
   so the one deck of 4.2 us ran for more than 25 minutes on one core in the clean-clone CI
   run, which put CI past 30 minutes. Each 1 us window is now its own deck (benches/supply.py),
   from reset through the warm-up to the end of its window, and the three run side by side.

Corners
-------

The locked corners are judged in CI. ``make corners`` runs the bias, core, comparator,
autozero, stretch and convert benches once at each crossing that the specification's
ranges allow (corners/crossings.toml), with the core extracted from its layout, and writes
build/corners/results.txt. A whole run takes about 40 minutes on 8 cores.

The table below was run before the conversion-memory fix and before the comparator's W=100
input pair and 8 pF VREF capacitor, and ``make corners`` has not been run since. It is the
design of that time: the core, stretch and convert columns come from the
core, stretch and convert benches run one corner at a time with ``signoff sim
corners/crossings.toml``, after the VBPC diode went to L=5, and the gain, phase margin and
trip delay columns from the autozero and comparator benches of ``corners/run.py`` after
the comparator went back to a cross ratio of 0.82. The core SF is the core bench alone,
SF, INL and offset are the stretch bench, and the codes are those of the convert bench
for T = 10.05, 10.3, 15 and 19.95 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Core SF
     - SF
     - INL ps
     - Offset ps
     - Preamp gain
     - PM deg
     - Trip delay ns
     - Codes
     - Charge error ps
     - Span error LSB
     - VALID ns
     - READY ns
   * - ss_125C_1v62
     - 39.650
     - 39.639
     - 5.4
     - 270
     - 4.26
     - 99
     - 12.3
     - 42 43 62 81
     - 15.9
     - 0.6
     - 841
     - 921
   * - ff_125C_1v62
     - 39.723
     - 39.729
     - 6.5
     - 94
     - 4.21
     - 100
     - 9.5
     - 41 43 61 81
     - 10.5
     - 0.4
     - 841
     - 921
   * - ff_n40C_1v98
     - 40.035
     - 40.060
     - 2.8
     - -72
     - 3.96
     - 103
     - 7.6
     - 41 43 62 82
     - 10.8
     - 1.4
     - 851
     - 931
   * - sf_n40C_1v62
     - 39.881
     - 39.907
     - 2.5
     - 91
     - 3.40
     - 104
     - 14.4
     - 41 44 62 82
     - 8.6
     - 1.4
     - not read
     - not read
   * - fs_n40C_1v62
     - 39.883
     - 39.866
     - 10.6
     - 51
     - 3.54
     - 104
     - 10.8
     - 41 43 62 82
     - 14.2
     - 1.4
     - 851
     - 931
   * - ss_n40C_1v62_highcap
     - 40.000
     - 40.016
     - 3.8
     - 99
     - 3.23
     - 105
     - 15.7
     - 42 44 62 82
     - 11.6
     - 0.4
     - 851
     - 931
   * - fs_125C_1v62
     - 39.391
     - 39.438
     - 10.3
     - 322
     - 3.87
     - 101
     - 9.0
     - 42 43 61 81
     - 25.0
     - 0.6
     - 841
     - 921
   * - sf_125C_1v98
     - 40.173
     - 40.194
     - 2.3
     - -132
     - 4.57
     - 100
     - 9.5
     - 41 43 62 82
     - 14.8
     - 1.4
     - 851
     - 931
   * - ff_125C_1v98_lowcap
     - 40.145
     - 40.172
     - 2.7
     - -163
     - 4.35
     - 100
     - 7.5
     - 41 43 62 81
     - 8.4
     - 0.4
     - 841
     - 921

Every crossing meets the rows that the locked corners hold. The lowest stretch factor is
39.438 at fs_125C_1v62 (core bench 39.391), and the largest INL is 10.6 ps at
fs_n40C_1v62. The preamplifier gain is at least 3.23, at ss_n40C_1v62 with either
capacitance. The systematic offset moves from -163 to 322 ps over the crossings, so the
stretcher's zero drifts by up to 1.9 LSB with process, supply and temperature, which the
dead-time loop must absorb. The charge interval at the core differs from the source
interval by up to 25 ps at fs_125C_1v62, because the kit inverters that drive CHARGE rise
and fall at different speeds there. The convert bench prints it as ``charge_error_ps`` and
fails only on a wrong code.

Failures at the crossings
   - With the VBPC diode at L=6 (attempt 10 under Offset) the full ``make corners`` run
     gave a stretch factor of 39.111 and a core factor of 39.004 at fs_125C_1v62, under
     39.2, with 27 ps of INL. Slow PMOS at 125 C and 1.62 V left the ramp cascode in triode
     at the ramp peak. The diode went to L=5, which gives 39.438.
   - The convert bench stops at sf_n40C_1v62: codes 41, 44, 62 and 82 put the first hit
     1.00 LSB off the best line of 4 codes per ns, and the bench fails above 1 LSB. The
     first hit (T = 10.05 ns, the first conversion after reset) reads about 1 LSB under the
     others at several crossings and at tt_27C_1v80 too (code 41 against 43 for T = 10.05
     and 10.3 ns), which quantisation alone cannot give. The span error is 1.4 LSB there,
     under the 2 LSB of the specification. The cause was found later (1.37 LSB in the
     hold bench) and is described under Hold and recovery. The case stands in
     signoff/pending.
   - At fs_n40C_1v62 and ss_n40C_1v62 with high capacitance the core bench starts its two
     cycles 10 to 16 mV apart, because the bench's own reset transistor from VREF no
     longer fully resets the ramp at -40 C and 1.62 V. The stretcher itself starts from the
     auto-zero level and is not affected.

Offset
------

Input-referred offset sigma 42.4 ps against 20 ps (row offset_mismatch)
   The first mismatch run of the whole stretcher (mismatch bench, tt_27C_1v80, 30 samples)
   gave 42.4 ps. Splitting each sample into its parts showed that the comparator after
   auto-zero gives only 6.7 ps, and that almost all the rest is charge taken or given at the
   steering edges: the ramp-side cascode source swings about 0.5 V between idle and charge,
   and the charge that this costs depends on each unit's V_SD. The attempts so far, each a
   30-sample run of the mismatch bench at tt_27C_1v80:

   1. Steering drivers four times wider, so their edges are faster and their delays match
      better: 45.4 ps. No gain, because the drivers were not the main term then.
   2. Shared cascodes W=60 L=0.5 in place of W=150 L=1, less channel and junction charge at
      the cascode source: 47.4 ps. No gain.
   3. The VBPC diode in the bias grown from 0.84 um2 (L=1) to 13 um2 (L=4, same 0.42 um
      fingers), which cut the sigma of VBPC from 9.4 mV to 2.4 mV. VBPC sets the unit V_SD,
      and the offset moved by 3.4 ps per mV of VBPC. Result 22.4 ps, stretch factor 39.997.
   4. Attempt 3 with the drivers of attempt 1: 20.9 ps, the best so far. Both changes are
      kept.

   5. Attempt 4 with the NOR pull-ups three times wider again, so the old side of each
      pair turns off sooner: 21.2 ps. Not kept.
   6. Attempt 4 with steering switches W=2 L=0.7 in place of W=1 L=0.35, half the
      threshold mismatch: 23.6 ps. Not kept.
   7. Attempt 4 with every driver device at L=0.3 and twice the width, which cut the
      sigma of the switch-gate pulse width from 7.6 ps to 4.2 ps: 21.7 ps. Not kept.

   After attempt 7 the row stood at 20.9 ps. The split of that run gave about 19 ps to the
   charge at the steering edges and 7 ps to the comparator, and the charge term no longer
   followed VBPC, the driver edges or the switch thresholds.

   The sensitivity budget (``make offset-budget``) then named the device. It shifts the gate
   of each device, or of one member of a group of identical devices, by 1 mV in series,
   reads the offset change on the mismatch bench, and weights it by that device's own
   threshold sigma from 200 kit mismatch samples at its operating point. On the schematic
   core of attempt 4 it added up to 17.9 ps against the 30-sample 20.3 ps, and 83 % of the
   variance came from two devices, the ramp-side and dump-side cascodes (16.4 and -15.4 ps
   per mV, 12.0 and 10.9 ps). At every charge edge the 40 unit drains move from the dump
   cascode's source level to the ramp cascode's, so any threshold difference between the
   two moves charge onto C_R. The units sat at a V_SD of only 0.33 V, so close to V_DSsat
   that each drain still held about 30 fF per volt (7 fF at 0.46 V), about 1.4 pF over the
   40 drains. The next attempts, each a 30-sample schematic run at tt_27C_1v80:

   8. VBPC diode at L=6 in place of L=4, which lowers VBPC by 116 mV at typical and puts the
      units at a V_SD of 0.46 V (0.35 V at ss_n40C_1v62, 0.56 V at ff_125C_1v98): 13.8 ps.
   9. Attempt 8 with both shared cascodes at W=300 in place of 150, which halves the
      threshold sigma of their difference: 11.4 ps.
   10. Attempt 9 with the sink reference cascode and the bias replica cascode also at twice
       the width, so that unit 41 and the replica see the current density of the shared
       cascodes: 11.5 ps. Kept. The shared cascodes are drawn as 60 fingers of 5 um, so
       that the two fit side by side in the core.

   11. Attempt 10 with the VBPC diode at L=5, because L=6 left the ramp cascode too little
       headroom at the ramp peak at the crossing fs_125C_1v62 (see Corners): 10.4 ps on the
       extracted core, with the final comparator. Kept.

   The comparator of the 0.87 cross ratio (see Comparator) took the same design to 18.5 ps
   on the schematic, and 0.82 brought it back to 10.0 ps. With the final comparator and
   the core extracted from its layout the mismatch bench gives 9.3 ps.

   The budget of attempt 10 with the final comparator, on the schematic core and on the core
   extracted from its layout (``make offset-budget`` and ``make offset-budget
   VIEW=extracted``, each against the 30-sample run of the same netlist). The budget was not
   run again for the L=5 diode of attempt 11, whose 30-sample figure moved from 9.3 to
   10.4 ps on the same draws. Each term is the sensitivity times the device's
   own sigma. The rows list every term over 1.1 ps in either view.

   .. list-table::
      :header-rows: 1

      * - Device
        - Schematic ps/mV
        - Schematic ps
        - Extracted ps/mV
        - Extracted ps
      * - dump-side cascode (core)
        - 7.83
        - 4.31
        - 12.10
        - 6.36
      * - ramp-side cascode (core)
        - -7.83
        - 4.08
        - -12.09
        - 6.08
      * - VBP sink of the reference mirror (bias)
        - 4.01
        - 1.69
        - 8.71
        - 3.76
      * - unit replica (bias)
        - 2.17
        - 0.89
        - 4.72
        - 2.04
      * - cross-coupled device on OUTP (comparator)
        - 0.77
        - 2.52
        - 0.64
        - 2.01
      * - gain-stage nfet (comparator)
        - -0.36
        - 1.76
        - -0.38
        - 1.86
      * - cross-coupled device on OUTM (comparator)
        - 0.49
        - 1.63
        - 0.59
        - 1.86
      * - diode loads (comparator)
        - -0.62, -0.51
        - 1.56, 1.28
        - -0.42, -0.59
        - 1.16, 1.63
      * - output inverter nfet (comparator)
        - 0.21
        - 1.31
        - 0.21
        - 1.43
      * - NOR pull-down on CHARGE (core)
        - 0.24
        - 1.07
        - 0.32
        - 1.31
      * - root sum of squares, 84 terms
        -
        - 8.1
        -
        - 11.4
      * - 30-sample mismatch bench
        -
        - 10.0
        -
        - 9.3

   The budget lies 19 % under the 30-sample figure on the schematic and 22 % over it on the
   extracted core, outside the 15 % that we aim for in both. The 30-sample sigma is itself
   uncertain by about 13 %, and the budget leaves out the kit buffers of the bench, the MIM
   capacitors and every term that is not linear in one device. Both figures, and both
   estimates, are under the 16 ps target. The cascodes still lead, and on the extracted core
   their sensitivity is 55 % higher than on the schematic, because the wiring on the unit
   drains adds to the charge that their threshold difference moves. The 40 units, the 80
   switches and the drivers are each under 1.4 ps.

Model
-----

The model bench (benches/model.py) runs the bias, core and comparator as blocks at each
corner and compares the model's stretch factor with a two-point run of the whole stretcher
at T = 11 and 19 ns. The row is model_factor, at most 0.5 %.

The bench also gives the model its memory term from two runs of the stretcher that follow
the control's new auto-zero timing. Each run auto-zeroes from the operating point, charges
for T_prev (10.05 or 19.95 ns), discharges until 30 ns after the nominal trip, and then
auto-zeroes until AZ_PRE opens 940 ns and AZ_INV 950 ns after the charge end. A 15 ns
conversion follows 20 ns later. The term (memory_ps_per_ns) is the difference of the
second discharge-to-trip time between the two runs, divided by 40 and by the difference of
T_prev, so it is input-referred. The model moves a conversion by the term times
(T_prev - 15 ns), which leaves the stretch factor alone, and ``make density`` draws its
hits in sequence so that each one sees the interval before it. The bench keeps at most
two ngspice runs going at once, and the two memory runs go first, side by side.

The bench prints the stretch factor from the core's DC currents at V0 (I_hi / I_lo from
the DC sweep) beside the fitted one, with the step that each fitted term adds, in the
order of the table below. The charge sharing row is the fitted charge current (from the
peaks of 10 and 20 ns charges on the core's own C_R) against I_hi, and the sink settling
row is the fitted discharge current (the mean between the two crossings of V0) against
I_lo. An error in c_core moves these two rows by the same amount in opposite directions,
so only their sum is firm. The leakage row holds the comparator's leakage alone, because
the DC currents already hold the core's.

.. list-table:: Model bench, one corner at a time with ``signoff sim signoff/gavrel.toml model --corner CORNER`` on commit 98b6390 (two cores)
   :header-rows: 1
   :widths: 34 16 16 16

   * - Figure
     - tt_27C_1v80
     - ss_n40C_1v62
     - ff_125C_1v98
   * - I_hi / I_lo at V0
     - 40.002
     - 40.007
     - 40.022
   * - output conductance
     - -0.022 %
     - -0.027 %
     - -0.028 %
   * - comparator leakage
     - 0.000 %
     - 0.000 %
     - -0.000 %
   * - charge sharing at switching
     - -0.448 %
     - -1.244 %
     - -0.306 %
   * - sink settling
     - +0.688 %
     - +0.850 %
     - +0.769 %
   * - trip level drift
     - +0.001 %
     - -0.006 %
     - +0.006 %
   * - fitted stretch factor
     - 40.090
     - 39.837
     - 40.199
   * - transistors, two-point run
     - 40.103
     - 39.889
     - 40.221
   * - factor_error_pct (row model_factor)
     - 0.033 %
     - 0.132 %
     - 0.055 %
   * - memory_ps_per_ns
     - -3.88
     - -8.58
     - -5.39
   * - bench wall time
     - 153 s
     - 694 s
     - 121 s

The edge charges add less than 0.001 % at every corner. The wall times are the bench's
own, and ``signoff sim`` adds about 10 to 15 s. At ss_n40C_1v62 the core run alone takes
about 11 minutes, because its DC sweep of the extracted core needs gmin stepping at every
point.

With these block runs, ``make density`` (10^6 hits in sequence, seed 1) gives a largest
DNL of -0.018, -0.013 and -0.014 LSB and a largest INL of -0.021, -0.025 and +0.022 LSB at
tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98, against a record bound of 0.0063 LSB. Over
random intervals the memory term acts as a dither that does not follow T, so it leaves
the code density flat. The inner codes are those that every previous interval keeps
inside the range.

Model stretch factor 0.36 to 0.77 % above the transistors (row model_factor)
   Each attempt ran the model bench on the extracted core.

   1. Currents taken with the ramp held by a source at V0 + 0.15 V, the discharge current
      as the mean of the last 480 ns of a 900 ns discharge: 0.36 % at tt_27C_1v80, 0.20 %
      at ff_125C_1v98 and 0.77 % at ss_n40C_1v62. The sink current is still settling
      800 ns into a discharge (1.453 uA at the start, 1.488 uA at 900 ns, 1.494 uA in DC at
      tt_27C_1v80), and the held ramp hides the charge that the sink's switched node takes
      from RAMP at the discharge start, which grows with the ramp peak.
   2. The core on its own C_R, with the ramp free, the charge current from the peaks of a
      10 ns and a 20 ns charge and the discharge current from the slope where the ramp
      crosses V0: 0.38 % at tt_27C_1v80. The slope at one crossing is not the mean current
      between the two crossings that set SF.
   3. As attempt 2, with the discharge current taken as the mean between the crossing times
      of the two runs, which holds the settling and the charge sharing over the range of
      trip times that sets SF: 0.033 % at tt_27C_1v80, 0.13 % at ss_n40C_1v62 and 0.055 %
      at ff_125C_1v98. Kept.

   The model's offset still differs from the transistors' by about 20 to 40 ps of input
   (model bench at tt_27C_1v80: -5.70 against -6.49 ns of output), because the comparator
   runs drive RAMP from a source. No row holds the offset.

Charge sharing of -1.6 % from straight lines through the ramp (model bench, tt_27C_1v80)
   The first cut of the DC-current rows read the charge shared at the edges as the jump
   from a straight line through the charge to one through the first 25 ns of the
   discharge, compared between the 10 and 20 ns ramp runs. It gave -1.60 %, which put the
   corrected DC factor at 39.35 against 40.09 fitted. The ramp runs keep only the accepted
   time points (seven within a 10 ns charge), the charge current is still rising in the
   first nanoseconds, and the ramp goes on rising by about 30 mV for 30 ns after CHARGE
   falls, so neither line stands for its edge. The rows now take the fitted mean currents,
   which come from the peaks and the crossings and need no line through a few points.

Memory of -3.9 to -8.6 ps per ns of T_prev with the auto-zero ending at a fixed time after the charge
   The model bench gives -3.88 ps/ns at tt_27C_1v80 and -8.58 ps/ns at ss_n40C_1v62, so a
   previous interval of 10 or 20 ns moves a 15 ns conversion by 19 to 43 ps, against the
   10 ps aimed at in the architecture. In the two memory runs at tt_27C_1v80 the
   discharge currents of the second conversion agree within 0.1 % over its first 550 ns,
   while after T_prev = 19.95 ns the ramp stands 0.68 mV lower at the hit and rises
   0.22 mV less in the 15 ns charge. The memory that is left therefore sits in the
   auto-zero level and the charge, not in the sink. The model carries the term. With the
   fixes under Conversion memory (trip stop, auto-zero end at count 97) and the memory runs
   following that timing, the model bench of the CI run gives -2.21, -2.54 and -2.45 ps/ns
   at tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98.

Control
-------

A hit 50 ps before a clock edge was counted one edge late (aperture bench)
   The first routed control decided the first edge in a register whose D input came
   through two gates (the qualification of the hit by hit_before and the state). The hit
   reached that D 145 ps after the clock reached its clock pin at the slow corner (OpenSTA
   on the routed netlist), and the aperture bench counted two edges for a hit 0.05 ns before
   an edge at all three locked corners, so T read 20.05 ns for 10.05 ns. Runs of the
   aperture deck with hits 0.1 to 0.8 ns before an edge put the decision 0.10 to 0.20 ns
   before the edge at the ports. The hit is now sampled by
   hit_sampled, whose D comes from the hit's own buffer with no gate ahead of it, and the
   decision is decoded after the registers. The hit now reaches that D 119 ps ahead of the
   clock at the slow corner, and ``make aperture-sweep`` (hits in 10 ps steps from 40 ps
   before to 40 ps after an edge) puts the decision 10 to 20 ps after the edge at the ports
   at tt_27C_1v80 and ff_125C_1v98 and 30 to 40 ps after it at ss_n40C_1v62. Every count of
   the aperture bench is right at the three corners. On the control routed after the
   memory fix the sweep, now from 20 ps before to 60 ps after the edge, puts it 20 to 30 ps
   after the edge at tt_27C_1v80 and ff_125C_1v98 and 40 to 50 ps after it at
   ss_n40C_1v62, where the old sweep ended too early to find it.

A hit in the same instant as the edge that raises READY started a conversion with no charge
   The hit flip-flop still saw its clear when the hit rose, but the direct path had already
   sampled the hit low at that edge, so the next edge counted it and the discharge ran with
   no CHARGE pulse, ending in OVERFLOW (logic bench, case ready_edge). A first fix read the
   hit sample as high until the control had been armed for one edge, but a review of the
   changed control showed that this also hid a hit just before the first edge after READY,
   which then read 20.1 ns for 10.1 ns once the hit flip-flop's clock-to-output was
   modelled. The discharge now starts only if the hit flip-flop saw the hit rise, which
   covers this race and a hit held high from before READY (case R1) alike, so the hit_before
   register is gone.

Each conversion remembered the previous interval (review finding 26)
   A review run of the whole circuit at tt_27C_1v80 moved a 15 ns conversion by about
   -7.4 ps per ns of the previous interval and read the first conversion after reset
   330 ps low. The auto-zero used to end eight cycles after the trip, and the trip follows
   the previous interval. The control now counts on from the charge-end edge through the
   auto-zero, so AZ_PRE falls at count 96 and AZ_INV and READY at count 97 for every trip,
   and READY comes T + 970 ns after the hit. The sink stops at the comparator's own edge
   through a flip-flop clocked by TRIP, while the code, VALID and the auto-zero still come
   from the synchronised trip. After reset and after an accepted refresh the control runs
   one warm-up conversion before READY, a 15 ns internal charge from a falling clock edge
   to the second rising edge after it, its discharge and the same auto-zero. A warm-up
   leaves CODE, VALID and OVERFLOW alone, and hits during it are ignored. The attempts and
   their figures are under Conversion memory.

   After a time-out the auto-zero ends at count 170 instead, because TRIP says nothing
   about the ramp while the inverter stage is shorted and the ramp must slew back from its
   undershoot (finding 31). READY then comes T + 1700 ns after the hit, so the hit 1 us
   later is lost, which READY low marks, and the hit 2 us later is taken. The logic bench
   checks the new edges (cases ready_time, no_trip, refresh, warmup_reset and
   warmup_hits). Every whole-circuit deck places its first hit after the warm-up, which
   ends about 1065 ns after the reset is released.

The first auto-zero end after a time-out left the ramp 26 mV short (recovery bench)
   At ss_n40C_1v62 the ramp was still 26 mV under its start level at count 110, and the
   conversion after a time-out read code 40 against 43, because in this large-signal
   recovery the ramp settles with a time constant of about 115 ns. The auto-zero after a
   time-out now ends at count 170, so READY comes T + 1700 ns after the hit.

A hit a few ns before a refresh edge could leave CHARGE stuck high (review R6)
   Every register that the refresh moves (state, armed and READY, count, warmup_window and
   the auto-zero lines) decoded ``refresh && !hit_seen`` through paths of 2.45 to 4.37 ns
   at the slow corner, while the hit sets hit_seen at any time, so for a hit 2.9 to 4.4 ns
   before the edge they disagreed. The state could stay Armed while warmup_window took the
   refresh, which held CHARGE high until another refresh or reset. Now one register,
   refresh_taken, samples the refresh, and the sequence acts on it one edge later, so the
   warm-up starts one edge later than before and READY rises 1000 ns after the refresh edge.

A hit just before a refresh edge was lost although READY was high (review R5)
   For a hit from about 0.9 ns before the refresh edge, hit_seen was still low there, so
   the edge dropped armed and cleared the hit flip-flop although the hit's first edge had
   been sampled. READY now falls from refresh_taken (READY = ready_register &&
   !refresh_taken, with refresh_taken cleared only after ready_register, so it cannot
   glitch), armed stays high to the next edge, and there a conversion whose first edge was
   sampled wins over the refresh. The logic bench sweeps hits up to 5 ns before the refresh
   edge (case refresh_race), but its RTL has no clock-to-output delay, so only the hit in
   the time step of the edge races the refresh.

Conversion memory
-----------------

The memory bench (benches/memory.py, ``make memory``) runs the whole circuit with the
control in d_cosim four times side by side. Each run starts from reset, and a T = 15 ns
conversion is read after reset (first), after a 10.05 ns conversion (prev_short), after a
19.95 ns one (prev_long) and after a refresh (refresh), against the second of two 15 ns
conversions. A shift is the difference of the stretched times (charge end to TRIP) over
40, less the difference of the charge intervals at the core. The charge interval at the
core is taken out because it changes by 7 to 9 ps between about 1.3 and 2.3 us into every
run, in a row of identical conversions too, which is the simulator's timing of the bridge
edges rather than the circuit. The bench prints it beside each shift.

A conversion after a 19.95 ns one still reads about 12.5 ps low (prev_long)
   The first fix ended the auto-zero at count 95 from the charge end and added two, then
   one, warm-up conversions. At tt_27C_1v80 that gave first +1.1, prev_short +8.3,
   prev_long -23.0 and refresh +0.1 ps (one warm-up), against +40.5 and -33.5 ps before.
   With no warm-up, conversions 2 to 5 after reset are within 2 ps of the sixth at every
   locked corner (case sequence, review finding 30), so one warm-up is kept.

   A run that saved the core's nodes showed what is left. ramp_source follows RAMP down
   through the 300 um cascode's capacitance while the ramp discharges, so after a longer
   interval, whose ramp falls further, it ends about 6 mV lower at the next hit, and the
   next charge must lift it again from the units. The ramp also runs about 10 mV past V0
   before the synchronised trip stops the sink, and the auto-zero loop settles that with a
   time constant of about 35 ns, not the 10 ns of the plan. After a 19.95 ns conversion
   the auto-zero lasts only about 110 ns, and C_R stood 0.44 mV lower when AZ_PRE opened.

   Each attempt below ran the memory bench outside CI, on a compiled copy of the control
   with the change and the comparator of that time, and on the bench's first timing, whose
   first and refresh hits followed READY by 215 and 155 ns.

   1. A 5 ns CHARGE pulse at count 87, in the auto-zero, to set ramp_source to its charging
      level at a fixed time: first -0.2, prev_short +0.9, prev_long -15.2 and refresh
      -0.4 ps at tt_27C_1v80.
   2. The auto-zero end at count 97 (READY at T + 970 ns), the latest that still leaves
      READY within 1 us, with the pulse of attempt 1 at count 88: prev_long -7.9 ps at
      tt_27C_1v80, but +32.5 ps, with first -14.5 ps, at ss_n40C_1v62. The pulse lifts C_R
      by about 53 mV, and the loop does not settle that within 70 ns at the slow corner,
      so the pulse was dropped.
   3. The sink stopped at the comparator's own edge, so the ramp runs past V0 only by the
      comparator delay. With the pulse this gave +8.7 ps (count 95) and +5.5 ps (count 97)
      for prev_long at tt_27C_1v80, but +69.6 ps at ss_n40C_1v62. Without the pulse and
      with the auto-zero end at count 97 it gives, at tt_27C_1v80, ss_n40C_1v62 and
      ff_125C_1v98, first +1.7, +2.1 and +5.6 ps, prev_short +7.8, +9.1 and +7.0 ps,
      prev_long -12.6, -12.6 and -12.4 ps and refresh +0.2, +0.9 and +2.1 ps. Kept.

   The final design adds the comparator's W=100 input pair and 8 pF VREF capacitor
   (Comparator above) and the refresh taken by one register, and the bench now places
   every measured hit 15 ns after its READY (review R7). On it ``make memory`` gives, at
   tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98, first -1.0, +0.5 and +0.8 ps, prev_short
   +8.4, +7.5 and +8.3 ps, prev_long -13.4, -10.3 and -15.8 ps and refresh -2.0, 0.0 and
   0.0 ps.

   prev_long misses the 10 ps aim by 0.3 to 5.8 ps at every locked corner and stands in
   signoff/pending. What is left is ramp_source's capacitive share of the ramp's fall,
   which is linear in T_prev (about -2 ps per ns), and the model carries it as its memory
   term. Resetting ramp_source at a fixed time to a level where the ramp cascode is off
   would remove it, but that is a change to the drawn core.

Hold and recovery
-----------------

First conversion after reset about 1.37 LSB low (first_code)
   When the charge ends, the ramp-side cascode's source node (ramp_source) is left floating
   and drifts down through the cascode for microseconds. In DC it sits at 0.91 V, against
   1.36 V while charging (operating points of the extracted core at tt_27C_1v80). The charge
   that leaves it after the auto-zero lands on C_R and is taken back at the next charge
   edge, so it cancels. The charge that leaves it before AZ_PRE opens is removed by the
   auto-zero, and the next charge must replace it from the units. A conversion from the
   operating point therefore starts with ramp_source at its DC level and loses more charge
   than one that follows another. The hold bench, whose reference run holds two 15 ns
   conversions 760 ns apart, gives -342.3 ps for the first against the second at
   tt_27C_1v80 and -253.4 ps at ff_125C_1v98 (``signoff sim signoff/gavrel.toml hold``).
   The same drift makes the offset depend on the time from the previous charge to the next
   auto-zero, and it is why a refresh moves the result (hold_refresh below). A
   low-impedance clamp of ramp_source while it is idle would leak into RAMP through the
   300 um cascode, which has a V_SG of 0.24 V at a ramp peak of 1.0 V. A precharge pulse in
   the auto-zero puts several hundred fC on C_R, and the preamplifier loop slews at about
   1.7 mV/ns, too slowly to remove it within the eight auto-zero cycles. The case is now
   met by the warm-up after reset and the fixed auto-zero end (Conversion memory above).

Hold limit while armed at ff_125C_1v98, and the refresh (hold_refresh)
   The model bench's leakage terms (leakage onto C_R and the drift of the trip level) move
   a conversion by 13.3 ps per microsecond armed at ff_125C_1v98, which gives 9.4 us for
   half an LSB (``model_hold_us``). The hold bench at that limit gives +109.0 ps without a
   refresh. With a refresh 50 ns before the hit it gives -172.6 ps (-175.5 ps at
   tt_27C_1v80), because the refresh's auto-zero removes what ramp_source has released
   since the last charge (first_code above).

   With the fixed auto-zero end, the warm-up after a refresh and the comparator's W=100
   pair and 8 pF VREF capacitor, the hold bench (``make hold``) gives +112.7 ps at 9.4 us
   without a refresh and -3.5 ps with a refresh whose warm-up ends 50 ns before the hit, at
   ff_125C_1v98. The case is met. The first conversion from the operating point, with no
   warm-up, reads -268.0 ps there, which is what the warm-up takes away. The bench's
   sources keep the control's timing (auto-zero end 960 and 970 ns after the charge end).

   The first hold benches gave 123.7 ps at 6.5 us and 154.5 ps at 9 us. The refresh pulses
   then shared a PWL source with the first auto-zero, and for the 20 ns reference run their
   time points ran backwards, so ngspice ended that auto-zero 30 ns early and the reference
   hit came 50 ns after it. The refresh pulses now sit on sources of their own.

The conversion after a time-out reads 3 to 6 LSB off (recovery_code)
   With no trip, the discharge runs to the time-out at 88 counts, and for T = 10.05 ns the
   ramp falls 167 mV under V0 at tt_27C_1v80. The eight auto-zero cycles bring it back only
   to 27 mV under V0, because the preamplifier loop slews at about 1.7 mV/ns into 4.4 pF.
   ``make recovery`` gives codes 39, 41 and 36 for the conversion after the time-out against
   42, 39 and 42 a microsecond later at tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98. READY
   still came 981 ns after the hit at every corner, before the next hit. The case stays in
   signoff/pending.

Second channel
--------------

The two-channel macro (circuits/gavrel_pingpong.spice, rtl/gavrel_pingpong.sv) holds the
bias with one reference diode and a generator for each channel, two cores and two
comparators, and two instances of the channel control. Channel A converts the rising edges
of SW and channel B the falling ones. The figures below come from ``signoff sim`` runs of
single benches at the corner named, outside CI, unless a CI run is named.

Crosstalk between the channels (make crosstalk)
   Each channel has its own bias generator, and the generators share only the reference
   diode's gate, as the plan asks, so no shared bias was tried. The crosstalk bench runs
   channel B at T = 15 ns twice, alone and with one hit of channel A (T = 20 ns) from 20 ns
   before B's first hit to B's READY, and reads both of B's conversions. The worst shifts
   are -1.2 ps at tt_27C_1v80 (A 20 ns before B, B's first conversion, CI runs of 0891b64
   and d243267), -3.5 ps at ss_n40C_1v62 (A 20 ns after B, B's second conversion) and
   -4.0 ps at ff_125C_1v98 (A 10 ns after B, B's first conversion), the last two from
   ``make crosstalk`` on 56be812, against 25 ps. Those runs swept 12 offsets (-20, -15, -10,
   -5, 0, 5, 10, 20, 300, 610, 975 and 985 ns), and every other offset moved B by under
   3.8 ps. A first sweep at tt_27C_1v80 that also had 50, 590, 700 and 960 ns gave at most
   1.2 ps. To save CI time the bench now keeps eight of them (-20, -10, 0, 10, 20, 300, 610
   and 985 ns), which hold the worst case of every corner.

Supply bench counted every clock edge wrong with both controls on transistors
   The first two-channel supply run ended with no VALID in either conversion window, and
   a run that saved the control lines showed READY rising 1536 ns after the start instead
   of about 1095 ns. The bench's buf_2 drove the clock of 80 flip-flops, twice the load of
   one control, and the slow clock edge broke the count. The gate-level netlist passes the
   two-channel logic bench in Icarus, so the logic was right. The bench now drives the
   clock from a clkbuf_16 on its own supply, as the controller's clock tree would, and the
   three windows read 365.8 uA (armed), 372.5 uA (short) and 350.9 uA (long) at
   tt_27C_1v80. The windows now start at READY after the reset's warm-up, 100 ns earlier,
   and the CI run of d243267 gives 363.4, 373.8 and 352.5 uA, against 192 uA for one
   channel. The charge of the clock net itself is drawn by the driver and is not in the
   figure, as with one channel.

A first-edge decode that took only a change of level missed hits after short pulses
   To drop the rule that SW rests at its idle level for 10 ns before a hit (review finding
   24), the first edge was tried as a change of the sample since the edge before, with
   seen_sampled as the fallback. The review of the two-channel control (finding R8) showed
   a zero-delay case where a level reached just before READY starts the next conversion
   one edge early, and a case with the cells' clock-to-output delay where a hit after a
   short low pulse reads 10 ns long. The control went back to the decode of one channel,
   and the 10 ns rule stands for both SW levels.

Aperture of channel A at ss_n40C_1v62 (aperture_edges_a_after_0p05_ss_n40C_1v62)
   Each first-edge register samples SW itself, so its decision point is the clock tree's
   latency to the register less the latency of SW to its D pin, less the register's setup
   time. The flow builds a tree for SW, because SW clocks the hit flip-flops, and the
   rising edge of SW runs through it faster than the falling one. ``make aperture-sweep``
   on the routing that was kept (attempt 4 below) puts channel B's decision 0 to 10 ps after
   the clock edge at tt_27C_1v80 and ff_125C_1v98, and channel A's 40 to 50 ps and 30 to
   40 ps after it. At ss_n40C_1v62 channel A's lies beyond +60 ps and channel B's 20 to 50
   ps before the edge, because the SW paths to the two D pins differ by about 160 ps
   there (OpenSTA, ss_n40C_1v60), against a window of 100 ps, so no common clock latency
   serves both channels.

   1. The routing as built: channel A takes a hit 0.05 ns after the edge at that edge at
      ss_n40C_1v62, and every other count is right at the three locked corners.
   2. The aperture written into the SDC, a hit 0.15 ns either side of the edge on a virtual
      clock with multicycles of 0 and -1: with the 5 % derate the flow left -0.313 ns of
      hold slack at the slow corner, so the flow rows would fail, and it was dropped.
   3. SW taken out of the clock tree, and channel B's hit flip-flop a rising-edge one behind
      an inverter: channel A then misses a hit 0.05 ns before the edge at ss_n40C_1v62 (two
      edges counted), the other way round, and every other count is right.
   4. Rising-edge flip-flops only, SW still in the clock tree: the same count as in 1, and
      this version is kept for its smaller offset between the channels (below).

   A centred aperture for both polarities needs the SW buffers and the two first-edge
   registers placed and matched by hand, with the drawn macro.

Offset between the channels of 0.4 to 1.35 LSB (channel_offset_*)
   The channels share the analog cells, and the convert bench finds their stretched times
   within 4 ps of each other at every locked corner. The difference comes from the routed
   charge paths: channel B's hit passes the falling edge of SW through the clock buffers
   and its own inversion, and its CHARGE rises later after its hit than channel A's.
   ``make front-end`` times the charge interval at each channel's CHARGE port with OpenSTA
   on the routed netlist at the kit's Liberty corners nearest the locked ones (tt_025C_1v80,
   ss_n40C_1v60, ff_100C_1v95), and the aperture bench judges it against the 0.25 LSB of
   the plan.

   1. The routing as built, with a falling-edge flip-flop for channel B: B less A is -187,
      -565 and -91 ps (-0.75, -2.26 and -0.36 LSB).
   2. SW taken out of the clock tree, and a rising-edge flip-flop behind an inverter for
      channel B: -134, -249 and -65 ps (-0.54, -1.00 and -0.26 LSB), but the aperture of
      channel A fails at ss_n40C_1v62 (attempt 3 above), so it was dropped.
   3. Rising-edge flip-flops only, SW still in the clock tree: -101, -338 and -47 ps
      (-0.40, -1.35 and -0.19 LSB). Kept.

   The rows for tt and ss stay in signoff/pending. The offset is a fixed digital delay at
   each corner, so the dead-time loop can take it out with one calibration of each
   channel, and the drawn macro can match the two paths.

Offset sigma of 17.7 ps on the two-channel netlist (row offset_mismatch)
   The mismatch bench runs the one-channel stretcher with 30 fixed seeds. Channel B's bias
   generator puts its devices into the netlist ahead of the core and the comparator, so
   each seed now draws other values for the same devices, and the same bench gave 17.7 ps
   where it gave 10.5 ps before (CI runs of 56be812 and 94dd93d). Nothing in channel A's
   circuit changed, and the earlier figure was the one that the offset work of the
   comparator had been tuned on, with these very draws. The row is met, with less than the
   4 ps of margin that the plan keeps for the 13 % uncertainty of a 30-sample estimate.

CI time of 30.8 to 34.7 minutes with the second channel
   The two-channel supply decks run about 23 minutes each at full speed, because both
   controls are on transistors, and ``signoff run`` starts them about 2.9 minutes in,
   after the stretch bench of the first row. The first clean-clone run (56be812) took
   30.8 minutes with the flow ahead of the sign-off. Running the flow inside its own
   bench, and the aperture bench after the sign-off, gave 34.7 minutes (0891b64): the
   aperture bench and the planted faults then followed the supply decks. With the aperture
   bench inside the flow bench and the flow and model benches at a lower priority than the
   supply decks, the run took 30.7 minutes (a4d1dac), and the supply decks 25.8 minutes,
   slowed by the convert decks beside them. The convert bench now runs three switching
   cycles (10, 50 and 90 % duty) instead of four, and the crosstalk bench eight offsets of
   channel A instead of twelve, and the aperture bench inside the flow bench no longer
   inherits the lower priority of the benches beside the sign-off. The clean-clone run of
   d243267 took 24.5 minutes, with the supply decks 20.7 minutes from 2.0 minutes in, and
   the planted faults 1.9 minutes after them.

Supply current
--------------

The supply bench (benches/supply.py) runs the two-channel macro with the control that the
flow routed, every cell on the kit's transistor netlist and every net loaded with its total
routed capacitance from the SPEF (flow/routed_to_spice.py). The clock enters at the
control's clk port from a kit buf_4 on the bench's own supply, as the flow's constraints
drive it, so the control's own clock tree draws from the macro's VDD. The decks run at a
relative tolerance of 1e-3. Each hit crosses 0.5 ns from an edge of the bench's clock
source, clear of both channels' first-edge decision points, 0 to 60 ps after the edge at
tt_27C_1v80 (``make aperture-sweep``): the short window's hits 0.5 ns before an edge
(T = 10.5 ns on both channels), the long window's 0.5 ns after one (T = 19.5 ns).

In the clean-clone CI run of d362b4c, which ended SIGNOFF PASS on both configurations,
both channels gave VALID in both conversion windows, and the windows averaged 328.3 uA
armed, 396.3 uA at T = 10.5 ns and 377.1 uA at T = 19.5 ns, so the row is met with
3.7 uA (0.9 %) to spare. ``make supply-reltol`` runs the same three decks at a relative
tolerance of 3e-4, to show how far the figure moves with the tolerance (below).

Supply current of 516.8 uA once the routed control was counted (row supply_current)
   The bench used to simulate the control as Yosys had mapped it, with no clock tree, no
   port or repair buffers and no wire, and drove its 80 flip-flops' clock pins straight from
   a clkbuf_16 on the bench's supply, on the view that the clock net was the controller's.
   It gave 373.8 uA. The controller drives only the clk port: the flow builds the tree from
   there on the macro's VDD, and its stock buffer list took clkbuf_16 for the root and all
   eight leaves and added dummy loads up to a bufinv_16. With the routed netlist in the
   same bench the short window drew 516.8 uA, 29 % over the limit, and the control alone
   245.7 uA from reset, 139.8 uA of it in the clk tree (the run that opened this work).

   Each attempt below was measured first on the control alone, from reset for 0.5 us
   (0.12 to 0.62 us, both TRIP inputs low, so both channels run their warm-up, time out and
   settle), with separate supplies for the clk tree and its clock gates, the flip-flops and
   the rest, at tt_27C_1v80 (decks outside the project, not kept).

   1. Clock tree from clkbuf_2 and clkbuf_4 with no dummy loads, control unchanged: tree
      61.5 uA, flip-flops 83.4 uA, logic 20.4 uA, 165.3 uA in all. With the analog part
      unchanged that is about 436 uA in the short window, still over the limit: the
      flip-flops' own clocking, about 1 uA each, was now the larger part.
   2. A clock gate (the kit's dlclkp_1) on the 19 sequence registers of each channel
      (state, code, VALID, OVERFLOW, READY, the auto-zero lines, the warm-up and time-out
      flags), which move at about six edges of a conversion: 114.3 uA (tree 47.4, flip-flops
      48.9, logic 18.0). The flow delayed the ungated branch by three buffers to match the
      gates' delay, and both channels' first-edge registers then decided past +50 ps at every
      locked corner (aperture bench).
   3. A second gate on the counter and the trip synchroniser, which hold while armed: the
      supply bench gave 413.0 uA in the short window, 412.9 uA in the long one and
      346.4 uA armed, on the tree of attempt 2 (``signoff sim`` at tt_27C_1v80, decks of
      102 minutes). The control alone draws 116.4 uA (tree 48.8, flip-flops 49.1, logic
      18.5) on the tree kept below, which no longer matches the gated branches' latency,
      and on that tree the supply bench gives 396.3 uA, which meets the row (above).

   The conversion windows draw about 68 uA more than the armed one, where both gates are
   closed. More margin could come from one clock buffer for each gated net instead of the
   flow's root and two leaves (twelve clkbuf_4 in all), the trip synchroniser under the
   sequence gate, and the analog currents, which the plan put at about 200 uA a channel.

   Gating keeps the function. At every edge of every logic bench run, a $fatal in
   rtl/gavrel_control.sv stops the run if a sequence register or the counter would change
   while its gate is closed; the trip synchroniser and trip_enabled hold stale values while
   armed by design, and are read only from the fourth counted edge. Every logic, reset and
   two-channel bench passes unchanged.

No supply figure in CI at a relative tolerance of 3e-3 (row supply_current)
   The supply decks of attempt 3 above ran 102 minutes each at a relative tolerance of
   1e-3, which would have put CI near two hours, so the bench went to 3e-3: on the control
   alone from reset (0.03 to 0.1 us) that took a third less time and read the mean current
   2.4 % higher (148.4 against 144.9 uA). The clean-clone CI runs of c086fd2, 8430791 and
   9191bf0 then gave no figure. In that of 9191bf0 channel B gave VALID in both conversion
   windows and channel A in neither, so the bench failed, as it must, and its armed
   window, with no hit at all, averaged 367.0 uA. Issue 25 reports that at 3e-3 channel A's
   warm-up does not end (its discharge starts at 106 ns and never ends, and TRIP_A falls
   at 207 ns and never rises, so neither the trip nor the time-out closes it), with the
   hits 0.5 ns from the clock edges too, and that both channels convert at 1e-3 and 3e-4.
   Those waveforms at 3e-3 were not rerun here.

   Cause: the tolerance, too loose for the routed control on transistors. The armed
   window has no hit, and its deck, the circuit and the control are the same in both runs,
   yet it reads 328.3 uA at 1e-3 (clean-clone run of bf1f764) against 367.0 uA at 3e-3
   (that of 9191bf0): no hit's place can explain those 38.7 uA.

   Fix: the decks run at 1e-3 again, and each window's hits cross 0.5 ns from a clock
   edge, clear of both channels' decision points. In the clean-clone run of bf1f764 both
   channels converted in both windows, the decks ran 68 minutes (armed) and 85 minutes
   (conversion windows) from about 10 minutes in, and CI took 98.6 minutes in all. That
   run failed on one item only: the supply row, met, still stood in signoff/pending, and
   signoff asks for such a row to be removed. With the row out of the list, the
   clean-clone run of d362b4c gave the same three means and SIGNOFF PASS on both
   configurations in 83.7 minutes.

   At 3e-4 both channels converted in both windows, and the windows averaged 328.0 uA
   armed, 395.5 uA at T = 10.5 ns and 375.6 uA at T = 19.5 ns. The figure moves by
   0.8 uA, a fifth of the 3.7 uA to spare, and the long window by 1.5 uA; there channel
   B's VALID came one clock period later at 3e-4 (2026.2 against 2016.2 ns), one count
   more. These are the decks that ``make supply-reltol`` wrote at tt_27C_1v80, outside CI.
   That run was killed for memory beside the CI run of bf1f764, since each deck holds
   about 4 GB. The decks were then run by hand in its folder, each about two hours, beside
   that CI run and paused while the CI run of d362b4c needed the memory, and were judged
   by the bench's own post (gavrel.benchpost.supply_current).

First-edge decision of channel A 50 to 60 ps after the edge on the new tree
   On the low-power tree channel A's first-edge register sees the clock 87 ps after SW
   reaches its D pin at tt_025C_1v80 (OpenSTA), against 60 ps for channel B, and ``make
   aperture-sweep`` puts channel A's decision 50 to 60 ps after the edge at tt_27C_1v80 and
   ff_125C_1v98 and beyond +60 ps at ss_n40C_1v62, channel B's 0 to 10 ps after it at tt
   and ff and within 10 ps of it at ss. A hit up to 10 ps past the 50 ps window at tt and
   ff now reads one period short, where the stock tree kept channel A at 40 to 50 ps.

   1. The tree of attempt 2 above, the gated branches matched: both channels' hits 0.05 ns
      after the edge were taken at that edge at all three corners.
   2. No latency matching (``-no_insertion_delay``): channel B is right at every corner and
      channel A misses by about 10 ps at tt and ff. Kept.
   3. Lighter clock leaves (``-sink_buffer_max_cap_derate 0.4``), and clkbuf_8 allowed in the
      buffer list: the tree, its delays and the counts came out the same.

   The cases stand in signoff/pending. As for ss_n40C_1v62, a centred aperture needs the SW
   buffers and the first-edge registers placed and matched by hand, with the drawn macro.

Offset between the channels of 0.48 to 2.84 LSB on the new tree
   The same routing moved the charge paths: B less A is -256, -711 and -121 ps (-1.02,
   -2.84 and -0.48 LSB) at tt_025C_1v80, ss_n40C_1v60 and ff_100C_1v95 (``make
   front-end``), against -101, -338 and -47 ps on the stock tree. Channel B's CHARGE rises
   100 ps later after its hit flip-flop than channel A's, and channel A's falls 90 ps later
   after its clock, from where the flow placed the CHARGE gates and the port buffers. The
   three trees of the attempts above gave -1.03/-3.04/-0.45, -1.02/-2.84/-0.48 and
   -1.02/-2.84/-0.48 LSB; ff_100C_1v95 now joins the listed misses. The offset is a fixed
   delay at each corner that the dead-time loop can calibrate out, and the drawn macro can
   match the two paths.
