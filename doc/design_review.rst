Design review
=============

Two readings of the plan against the specification found the cases below before the circuits
were drawn up, each worked by hand from the kit's model files. Cases DR1 to DR8 come from the
first reading and DR9 to DR12 from the second. Where a bench now covers a case, its run is named
with the corner, and every such figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR1
     - The detector string runs in weak inversion and cannot settle inside the 1 us window, so
       the compare reads taps that are hundreds of millivolts off.
     - high
     - string_enable is high throughout reset and until the codes latch. Benches start from the
       operating point with reset held. The minimum reset low time is the settle time at the
       slow, cold crossing.
     - det_settle (schematic) from taps at 0 V to 1 mV: 71 us at tt, 9.3 ms at ss and 0 C with VDDIO 3.0 V, and 37.5 ms at sf and 0 C with 3.0 V, the worst of every corner at 0 and 70 C and both VDDIO limits. The minimum reset low time is 40 ms, held by the row reset_settle. The driver bench reads the right class at tt, ss, ff, sf and fs (row vddio_class_read).
   * - DR2
     - With the string cut at its bottom, an off string floats up to VDDIO and the comparator
       gates see 3.5 V.
     - high
     - The string is cut at its top by a stacked PMOS pair whose upper gate rests at VDDIO, and
       its bottom is tied to VSS, so every tap sits at 0 V when off.
     - det_stress and det_powerup (schematic): every tap under 0.5 mV through VDDIO-first power-up with VDD at 0, string top under 4.2 mV 2 us after EN falls, and at most 2.15 V on any detector device at ff. The driver bench's stress row covers the time after DONE at every corner.
   * - DR3
     - At the start of a falling edge at ff, 3.6 V and 0 C, the pull-down cascode sees 2.5 to
       3 V.
     - high
     - VN at 0.58 VDDIO and VP at 0.42 VDDIO, low-threshold cascodes with bulk on source, and
       cascode overdrive under 0.3 V at the fast unit current. The taps carry MIM capacitance for
       a dip under 50 mV.
     - core_stress (schematic) at ff, 3.6 V, 0 C with VN 100 mV low gave 2.25 V at code 2 and 2.20 V at code 7 in the first cut, and 2.04 V at tt. After the pull-up cascode well and keeper changes it gives 2.19 V at code 2 with VN at its bias; the case with VN 100 mV low was not rerun on the final netlist. The driver bench's stress row covers every corner.
   * - DR4
     - A middle node of a stack that turns off stalls one threshold from its bias, and the PMOS
       cascode sees about 2.4 V through long low runs.
     - high
     - Keepers hold the middle nodes of the output stage, the level shifter and the detector
       switch at their cascode bias while the stack is off.
     - core_stress (schematic) holds the pad 20 us low and high before ten edges. The middle nodes drifted past their bias at ff until keepers fed from the supplies were added (design note on middle-node drift).
   * - DR5
     - A string of 20, 22 or 24 devices puts a class boundary on a supply limit, and small
       devices give 18 mV of threshold sigma.
     - high
     - 23 devices with taps at nodes 10 and 11 (boundaries 3.45 V and 3.14 V), and at least
       2.4 um2 of gate on each lvt device.
     - vclass (schematic), 16 mismatch samples at tt: low boundary 3.119 to 3.171 V (sigma 16 mV) and high boundary 3.428 to 3.505 V (sigma 25 mV), inside the rows' ranges.
   * - DR6
     - The pull-up's overdrive falls to zero at ss and 3.0 V, so rising slew falls under
       0.5 V/ns at the slow, cold crossing.
     - high
     - Low-threshold PMOS for the shifter's clamp cascode and the pull-up, each in its own
       n-well, and VP at 0.42 VDDIO.
     - core_unit (schematic): unit pull-up current 3.27 mA at ss, 3.0 V, 0 C, 3.99 mA at ss, 70 C, 6.06 mA at tt and 8.79 mA at ff, a spread of 2.7 to 1 against the 7 to 1 code range. core_slew at ss and 0 C gives 0.62 V/ns rising at code 7.
   * - DR7
     - ring_p follows VDD about three times more strongly than the pull-up does, so a code
       taken from ring_p alone is wrong by a factor of two at the skewed corners.
     - high
     - Each code is a function of both counts and the class, and the table is fitted over
       process, VDD and temperature.
     - driver bench (schematic) at sf and fs: pcode 7 gives 0.78 V/ns and pcode 3 gives 0.85 V/ns rising. Whole-driver runs at the skewed corners with VDD and temperature at their extremes are not run yet and are listed in signoff/pending.
   * - DR8
     - The StrongARM tail couples about 0.5 V through the input gates onto a tap of about
       1 GOhm, so the tap reads 30 to 100 mV low during the decision.
     - medium
     - The kick on a tap stays under 5 mV.
     - vclass (schematic) at tt, ss, ff and ff at 70 C: the boundaries from clocked compares lie within one 2.7 mV bisection step of the boundaries from the operating point alone.
   * - DR9
     - Slow silicon at VDD 1.98 V and fast silicon at 1.62 V give the same two counts, while
       the pull-up does not see VDD, so one PCODE serves unit currents that differ by 2.5 to 3
       times.
     - high
     - Not fixed. The two counts of the rings differ by about 20% between these crossings (det_ring: ring_p 94 at ss and 1.98 V, 117 at ff and 1.62 V), so the nominal-class table picks pcode 6 and 3. A VDD class on the existing comparators stays open.
     - core_slew (schematic) at the codes the table gives: 0.83 V/ns rising at ss, 1.98 V, VDDIO 3.2 V, 70 C with pcode 6, and 0.83 V/ns at ff, 1.62 V, VDDIO 3.4 V, 0 C with pcode 3. The whole-driver runs at these crossings and a fit over VDD and temperature are listed in signoff/pending.
   * - DR10
     - Keepers on disabled segments feed VN or VP into the pad through conducting cascodes. After
       a long static pad VN sits 0.4 V low, and the next edge overstresses the cascode.
     - high
     - Every keeper is a follower fed from VDDIO or VSS, never from VN or VP, so a static pad draws no DC current from a tap.
     - core_stress (schematic) at ff holds the pad 20 us low and 20 us high before its edges: VN moved 46 mV at ff and 30 to 38 mV at the other corners (code 2), and the first edges after each static level are judged with the rest. The row stress_settled holds that bench's largest terminal voltage, at code 2 with five pull-down units off, to 2.2 V at every corner (2.06 V at tt, 2.19 V at ff).
   * - DR11
     - TAP_LO of the plan marks the high boundary and TAP_HI the low one, and no class decode
       was given, so a natural reading of the comparator outputs never yields the nominal class.
     - medium
     - The taps and comparator outputs are named after their boundaries (TAP_LOW_BOUNDARY at
       node 11, above_low_boundary). The controller decodes (above_high_boundary,
       above_low_boundary) as 00 low, 01 nominal, 11 high, and the impossible 10 as nominal.
     - driver bench (schematic): vddio_class reads 0 at ss (3.0 V), 1 at tt, sf and fs (3.3 V) and 2 at ff (3.6 V), held by the row vddio_class_read.
   * - DR12
     - No bench measures how long reset must stay low for the string to settle from taps at 0 V,
       so a short reset at a slow, cold part reads the wrong class.
     - medium
     - det_settle measures the settling of the string from taps at 0 V to 1 mV at every corner, at 0 and 70 C and at both VDDIO limits. The worst, 37.5 ms at sf, 0 C and 3.0 V, sets the published minimum reset low time of 40 ms.
     - row reset_settle on det_settle (schematic), every corner at 0 and 70 C and VDDIO 3.0 and 3.6 V.

Second review
-------------

The first cut was then run at 14 crossings of the ranges and read as netlists and waveforms, and
the revised plan for the drawn core was read once more. Cases DR13 to DR22 come from that review.
Figures are from the schematic unless they are marked extracted, and each names its bench and
conditions.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR13
     - 11 of 14 crossings exceed 2.2 V, up to 2.34 V: the predriver's delay1 dips 0.34 to 0.4 V
       below ground, level_shifter XM17 and XM1 reach 2.27 to 2.30 V, ring_p's nodes rise
       0.2 V above VDD, ring_n's 16-device stacks swing 0.46 V below ground, and the string's
       pull-down reaches 2.21 V. An interpolated 50 ps output grid read such spikes low.
     - high
     - Every bench writes the solver's own time points, and the stress log lists every device
       above 2.2 V and the worst device of each block. The delay line carries gate loads and each
       NAND takes its code bit at the foot. ring_n and ring_p have one short switch beside each
       output over a device held on by a rail, so no inner node floats. The comparator latch has
       no series stack, and the string's pull-down is longer with a wider cascode.
     - core_stress at every corner: 1.99 to 2.18 V (sf worst). det_ring over ten corner and
       supply crossings: 2.11 V worst. det_class: 2.12 to 2.13 V. det_stress: 2.153 V at ff and
       2.162 V at ff, 1.62 V, 70 C, under the limit but over the 2.15 V aim. core_stress at the
       crossings (doc/crossings.rst): VDDIO at 3.6 V leaves 2.21 to 2.43 V in the level shifter at
       ss, sf and fs, held by the pending row stress_settled_io_high. On the extracted core at ff
       the shifter's foot and latch cascode reach 2.22 V (core_stress) and 2.23 V (driver bench),
       also pending.
   * - DR14
     - At sf, VDD 1.62 V, VDDIO 3.0 V, 0 C the rise slew is 0.48 V/ns with PCODE already 7.
     - high
     - The shifter's output clamp takes its gate from VPS, a bias about 2 V below VDDIO made from
       four lvt PMOS diodes in each shifter, so PG falls to VPS plus one threshold. The pull-up
       switches were narrowed from 63 to 48 um, since the gate drive leaves width to spare.
     - core_slew at PCODE 7, VDD 1.62 V, VDDIO 3.0 V: 0.80 V/ns at sf and 0.87 V/ns at ss, 0 C,
       and 0.76 to 0.80 V/ns at 70 C. fs and ff at VDDIO 3.6 V, 0 C: PCODE 3 gives 0.69 V/ns. The
       diode drop rises with VDDIO, which is the cause left open under DR13.
   * - DR15
     - PCODE 6 gives 0.50 V/ns at ss, 1.98 V, 3.0 V, 0 C and 1.14 V/ns at ff, 1.62 V, 3.0 V,
       70 C, because both rings follow VDD and the pull-up does not.
     - high
     - vdd_divider and compare_select feed a divided VDD to the same two comparators 200 ns after
       the VDDIO compare. PCODE is looked up from count_p plus 20/16 of (count_p less count_n), in
       one row of thresholds per VDDIO class and VDD class, and NCODE from count_n in one row per
       VDD class. Calibration takes 1.41 us.
     - vclass at tt: VDD boundaries 1.738 and 1.857 V. benches/code_table.py over 840 edge cases
       of the five processes, VDD 1.62 to 1.98 V, VDDIO 3.0 to 3.6 V, 0 and 70 C, from det_count,
       core_unit and ctl_slew runs: 0.59 to 1.02 V/ns rising and 0.62 to 0.99 V/ns falling. The
       driver bench at the crossings is recorded in doc/crossings.rst.
   * - DR16
     - Magic's source-drain coupling from PAD lifts an off unit's down_mid towards 2.3 V on a
       rising edge.
     - high
     - A 0.2 pF MIM capacitor from each down_mid to VSS, drawn under its unit.
     - core_stress at ff with 30 fF more from PAD to each down_mid: 2.141 V. Extracted core:
       46 fF from PAD to each down_mid and 67 fF to each up_mid; core_stress on the extracted core
       puts no output-stage device above 2.2 V at any corner, and its worst device is in a shifter.
   * - DR17
     - VP moves 49 to 56 mV an edge while VDDIO less VP is already 2.09 V static at 3.6 V, and
       each ohm of route adds 2 to 5 mV.
     - medium
     - Taps at 0.575 and 0.43 of VDDIO, and part of the VN and VP decoupling inside the core.
     - core_stress at ff: VN moves 50 mV, VP 58 mV, VDDIO less VP 2.052 V static.
   * - DR18
     - Magic's one-device-a-finger netlist would make the driver bench take 16 to 38 minutes a
       corner.
     - high
     - layout/merge_fingers.py merges the fingers and parallel capacitors back into one device
       per schematic device and keeps Magic's capacitance.
     - Extracted driver bench at ss: 9 min 58 s wall and 9 min 50 s of CPU, against 9 min 25 s
       for the schematic, on a machine shared with other runs. The extracted core has 255 devices
       from 1,782 fingers.
   * - DR19
     - Idle current 5.92 uA against 6 uA, measured while the taps still settle.
     - medium
     - The shifter's PG pull-up is a regular-Vt device, and the divider has 200 segments. The idle
       bench holds each pad level 120 us and compares two windows 12 us apart.
     - core_idle at ff, 70 C, 1.98 V, 3.6 V: 4.43 uA pad low, 3.37 uA pad high. idle bench and
       row idle_settled in the last signoff run.
   * - DR20
     - core_stress and core_powerup listed their devices by hand, so a new device escaped the row
       stress_settled.
     - medium
     - Both take their figure from measure.stress as a post script, from a save list that make
       writes from the cells.
     - row stress_settled at every corner.
   * - DR21
     - The weak-inversion string needs 37.5 ms to settle, which sets a 40 ms minimum reset.
     - medium
     - Deferred. Isolation switches in the comparator now hold its kick on a tap to 0.7 to
       1.5 mV, but each input still carries 2 pF in all, and the select switches add 0.4 to
       5.8 mV.
     - det_settle at sf, 0 C, 3.0 V: 35.0 ms, held by the row reset_settle.
   * - DR22
     - Both stacks conduct together for about 1 ns on every falling edge at tt (1.7 to 2.3 pC),
       and the pull-down current rises at 137 to 170 mA/ns.
     - high
     - The shifter releases PG sooner and NG rises over about a nanosecond through a weak last
       PMOS in each segment.
     - core_slew: overlap at most 0.11 pC (fs, 70 C, 3.0 V), VSS current rise 33 to 53 mA/ns and
       VDDIO 20 to 49 mA/ns over 100 ps. The driver bench prints both per edge. With the release
       sense the falling-edge margin at code 7 is -0.002 ns at one of 40 crossings on the
       schematic and 0.6 to 1.2 ns extracted; the extracted ground current rises at 64 to
       77 mA/ns and stays open.

The drawn core added one case of its own. Its input-to-pad delay was 8.5 to 9.5 ns at tt, 9.5
to 12.1 ns at ss and 6.8 to 7.2 ns at ff on the extracted core (driver bench), because the
predriver's delay line and the shifters' latches were sized without the drawn wiring. The
predriver and the latch are now sized for the drawn loads, and the pull-down waits for a release
sense in each shifter rather than a delay line, which no VDD-domain line could match across
process and supplies. The extracted driver bench gives 6.50 to 6.77 ns at ss, 5.84 to 6.12 ns at
tt and 5.16 to 5.17 ns at ff, with stress 2.071, 2.069 and 2.194 V
(doc/failures/core_release_wait.md).

The whole signoff run of that revision found three more. The driver bench at tt did not finish
within its 20 minutes, because the step ceilings of the decks, not the circuit, set the number of
time points; the ceilings now sit above every edge and the figures agree with the finer runs
(doc/failures/ci_bench_time.md). core_stress gave 2.26 V at sf on the release sense cascode,
which the replica outran on the first edge, and the weak sense pull-down's channel charge then
pulled the sense chain 0.1 V under ground when INB fell. The cascode is now 12 um, the sink
3 um and the pull-down 0.42/0.5 um; core_stress gives 2.166 V at sf and 2.198 V at ff, and the
driver bench 6.70 ns at ss (doc/failures/core_sense_edges.md). A bootstrap capacitor across the
cascode, tried first, dragged sense_top down on the other edge, and the wide keeper that held it
raised the idle current to 21 uA.

The crossings of that revision at VDDIO 3.41 V and above (doc/crossings.rst, driver bench and
core_stress on the extracted core, runs of commit 780a3c0) found two groups of cases. With fast
PMOS (fs, and ff or tt at 70 C) a latch side pulled low leaves its cascode carrying the whole top
node (2.32 V on the schematic), the sink's first step leaves the sense cascode level_shifter XM54 behind (2.25 V on the schematic), the drawn
output cascode's drain-source capacitance lifts out_foot (2.28 V, extracted only), and the output
switch of an off unit sees 2.25 to 2.31 V on the driver bench. Parts that mend the shifter's three
cases were drawn and then taken out, because their wiring added 0.37 ns to the fall delay and took
it past 7 ns at three crossings (doc/failures/shifter_io_high_fast_pmos.md). With slow PMOS at
0 C the clamps' gate bias VPS sits 2.34 to 2.40 V below VDDIO and the output cascode carries
2.31 to 2.35 V at the first rise after a settled low pad. Two more attempts are recorded
(doc/failures/stress_io_high_clamp_bias.md, doc/failures/stress_io_high_cascode_well.md); both
need a part that the driver does not have, a voltage reference for VPS or a well drive for the
output cascodes. The row stress_settled_io_high and the crossings' stress misses stay open.

Third review
------------

The third review's cases are DR23 to DR28. Their rows are not written yet (signoff/pending),
except the one below, whose figures are from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR26
     - Falling edge 7.55 ns at ss, VDD 1.62 V, VDDIO 3.6 V, 70 C: the pull-up's release takes 4.4 ns.
     - high
     - Release path widened: predriver XM22, XM23 and PIB pull-ups, level_shifter XM8.
     - Rows delay_low_vdd_hot, delay_low_vdd_cold, delay_low_supplies_hot (driver bench).
