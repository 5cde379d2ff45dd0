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

   The row stays pending at 20.9 ps. What remains is charge at the steering edges that
   does not follow VBPC; the next step is to find its device.
