Changes from the plan
=====================

The first cut departs from the planned sizes and rules where a simulation showed them wrong.
Each change is listed with the run that showed the need. All runs are of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Item
     - Plan
     - Built, and why
   * - Bias tap MIM
     - about 30 pF on VN and 100 pF on VP
     - about 93 pF on VN and 204 pF on VP, still split in the divider's ratio. The inversion
       charge of the cascodes moved VN by 0.15 V at each pad edge at ff (core_stress).
   * - Pull-up switch
     - pfet_01v8_lvt, length not given
     - L = 0.5 um. At 0.35 um each unit leaked 4.3 uA at ff and 70 C (core_idle).
   * - Pull-up cascode well
     - own n-well on its source
     - n-well on VDDIO. With the pad low the body effect then raises the cascode's threshold,
       so the middle node settles on switch leakage and the pad-low idle current fell from
       17.6 to 6.0 uA (core_idle, ff, 70 C). Gate to bulk is then VDDIO minus VP, 2.09 V at
       3.6 V.
   * - Keepers
     - a small keeper holds each middle node at its cascode bias
     - source followers fed from VDDIO or VSS, never from VN or VP, so a static pad draws no
       current from a tap.
   * - Wire loads of the core
     - in driver_top
     - the estimates on NG, PI, PIB and PG sit in driver_core, which the extracted core will
       replace whole. The loads between the other blocks stay in driver_top.
   * - ring_n
     - one weak NMOS per stage
     - 16 short nfet_01v8 in series per stage and hvt pull-ups. A single long device tracked sf
       and fs within 1% of tt (det_ring).
   * - StrongARM inputs
     - kick under 5 mV by tap capacitance or a preamplifier
     - 2 pF of MIM on each input of the comparator. VREF through 10 kOhm could not supply the
       input pair's charge, and every decision came out high (vclass). Half of it now sits on
       the input gate behind a PMOS switch that opens on the strobe, which holds the kick on a
       tap to 0.7 to 1.5 mV (det_class).
   * - Detector shifter
     - an enable shifter that rests at VDDIO
     - NMOS cascodes with bulk on source in deep n-well, MIM on the foot nodes, and followers
       from VDDIO that hold each low output above VN less one threshold. The first version
       put 3.07 V across a PMOS cascode when EN fell (driver bench, tt).
   * - Tap names
     - TAP_LO at node 10 and TAP_HI at node 11
     - TAP_HIGH_BOUNDARY at node 10 and TAP_LOW_BOUNDARY at node 11, named after the boundary
       each one marks, with comparator outputs above_high_boundary and above_low_boundary.
   * - Minimum reset low time
     - left to the datasheet
     - 40 ms, from the slowest string settling at sf, 0 C and VDDIO 3.0 V (det_settle).
   * - ring_enable
     - high for the counting window only
     - also high through the four hold cycles after the window, so that a ring never stops in
       the middle of a count.
   * - Code table
     - both codes from both counts and the class
     - ncode from count_n alone, because the fit showed no class dependence of the pull-down.
       pcode from count_p on a scale of its class, with a P/N skew correction that acts beyond
       the sf and fs corners.
   * - PG low level
     - VP plus one lvt threshold
     - VPS plus one lvt threshold, where VPS comes from four lvt PMOS diodes from VDDIO in each
       shifter, shared by the three. At sf, 1.62 V, 3.0 V, 0 C code 7 rose from 0.48 to
       0.80 V/ns (core_slew). The level shifter gains the port VPS.
   * - Bias tap ratios
     - VN at 0.58 and VP at 0.42 of VDDIO
     - 0.575 and 0.43, from 200 segments of 20 um res_high_po, so that VDDIO less VP is 2.05 V
       static at 3.6 V and the edge dip stays under the 2.15 V aim (core_stress, ff).
   * - ring_n and ring_p
     - 16 short devices in series a stage in ring_n
     - one short switch beside each stage output over a device held on by a rail, with a MOS
       gate capacitor setting the period, so no inner node floats (det_ring).
   * - VDD class
     - a divider compared on the same StrongARMs after the VDDIO compare
     - 36 segments of res_high_po, about 78 kOhm, taps 31 and 29; PMOS input switches with
       half-size dummies on the VDDIO side (compare_select); the second strobe comes 10 cycles
       after compare_select rises, and calibration takes 1.41 us (ctl_cosim).
   * - Pull-up code
     - from both counts and the class
     - from count_p plus 16/16 of (count_p less count_n), one row of thresholds per VDDIO class
       and VDD class; the pull-down code has one row per VDD class (benches/code_table.py).
   * - Extracted core
     - the extracted core replaces driver_core and its wire-load estimates go
     - signoff simulates the project's merged extraction in every bench. The estimates stay in
       spice/driver_core.spice for schematic runs, and the LVS schematic leaves them out.
   * - Pull-down wait
     - a delay line in the predriver covers the level shifter's release
     - each level shifter senses its own release with a replica pull-up switch and raises OFF;
       the pull-down enable is a NOR of the data request and the NAND of the three OFF flags
       (doc/failures/core_release_wait.md).
   * - Shifter bias
     - an amplifier forces a fraction of VREF across R1, and an NMOS mirror carries that current
       into VDDIO through R2 and an lvt PMOS diode
     - pbias has one branch. The sink's source is the sense resistor itself, so there is no
       mirror, whose second branch would double the current in a 0.3 uA budget. VREF is halved
       by a divider (0.16 uA from VREF), and a bleed resistor from VPS to the sense node is the
       passive clamp, which holds VDDIO less VPS at 1.40 to 1.88 V with VDDIO alone
       (pbias_powerup) and whose current the loop takes out of the sink in operation
       (doc/pbias.rst).
   * - Pull-up cascode at the first rise
     - a soft start of the pull-up current or a well drive in the break-before-make gap
     - each pull-up cascode drains to the pad through about 210 Ohm of res_high_po (5.73 by 1.2
       um), because the soft start cost delay without reaching the aim and the well drive lagged
       up_mid (doc/failures/stress_first_rise_soft_start.md)
   * - Level shifter latch
     - a current-limited or pulsed latch
     - MIM edge kicks (7 by 7 um) from the opposite input turn the latch's pull-ups off before the
       stacks pull (doc/failures/shifter_latch_fight.md, doc/failures/shifter_extracted_fall.md)
