Shifter bias
============

pbias makes the bias VPS that the three level shifters share for their output clamp (level_shifter
XM16) and their latch cascodes (pbias XM2, XM6). It sets

    VDDIO - VPS = k VREF + Vsg

where k is 31/36 and Vsg is the source-gate voltage of one lvt PMOS diode. The drop therefore
does not follow VDDIO, and it follows process and temperature through one lvt threshold only.
The cell is a schematic leaf (cells/pbias.sch) instantiated inside driver_core, which takes VREF
as a port, and it is drawn with the core by layout/driver_core.tcl: its transistors after the
three shifters in the core's upper device row, and its six resistor strings as snakes of 50 um
res_high_po stripes in a row of their own, the drop and sense strings side by side. Its own rows
simulate the schematic, and the core's benches simulate it extracted.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Description
   * - VREF
     - reference, 1.50 V from a 10 kOhm source, present whenever the driver is enabled
   * - VPS
     - bias output, drives gates and MIM decoupling only
   * - VN
     - NMOS cascode gate from bias_divider, about 0.575 VDDIO
   * - VDD, VDDIO, VSS
     - supplies

Operation
---------

A resistor divider halves VREF. An amplifier on VDD holds the top of the sense resistor at
VREF/2 by driving the gate of the sink pbias XM3, whose source is that node. The sink's current,
VREF/2 over 18 units, flows from VDDIO through the drop resistor of 31 units and the lvt PMOS
diode pbias XM1, then through the cascode pbias XM2 (gate at VN) into the sink. VPS is the diode's gate and
drain. Every resistor is the same res_high_po unit (W = 0.35 um, L = 400 um), so the drop is
31/18 of VREF/2 plus the diode, whatever the resistors' absolute value. The loop runs from the
amplifier output through the sink gate and the sense node back to the amplifier, and VPS lies
outside it.

The bleed resistor (29 units) joins VPS to the sense node. With the amplifier off, because VDD
or VREF is absent or the loop has not started, the drop resistor, the diode, the bleed and the
sense resistor divide VDDIO, and VDDIO less VPS sits at about 0.4 VDDIO plus 0.6 of the diode.
With VDDIO alone that is 1.40 to 1.88 V over the five corners, VDDIO 3.0 and 3.6 V and 0 and
70 C (pbias_powerup). In operation the bleed's current
also flows through the sense resistor, whose current the loop sets, so the sink carries only
the rest and the drop is unchanged. At fast PMOS, 70 C and VDDIO 3.6 V the bleed carries nearly
the whole sense current (loop gain 6.5 dB at VDD 1.62 V), and the divider's drop then equals the
law's, 1.65 V. Clamps referred to VN or to VSS cannot hold both ends of the window
(doc/failures/pbias_passive_clamp.md).

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Device
     - Size
     - Reason
   * - pbias XM1, diode
     - pfet_01v8_lvt, W 2, L 8, well on its source
     - the long channel gives 0.755 V at sf, 0 C and 0.364 V at fs, 70 C at 0.1 uA, and 16 um2
       of gate keep its mismatch small
   * - pbias XM2, cascode
     - nfet_01v8, W 1, L 1, gate at VN
     - holds the sink's drain under VN less a threshold while VPS is near 2 V at VDDIO 3.6 V
   * - pbias XM3, sink
     - nfet_01v8_lvt, W 4, L 2
     - keeps its gate under 1.3 V with its source at VREF/2, inside the amplifier's swing at
       VDD 1.62 V
   * - pbias XM4, XM5, input pair
     - nfet_01v8, W 4, L 2
     - 8 um2 each for a low offset, common mode at VREF/2
   * - pbias XM6, XM7, load
     - pfet_01v8, W 2, L 4
     - mirror load on VDD
   * - C1
     - cap_mim_m3_1, 16 by 16 um
     - dominant pole on the amplifier output, about 80 to 180 kHz of loop bandwidth
   * - VREF divider
     - 12 and 12 units, 9.6 MOhm
     - VREF/2 for the amplifier, which cannot take 1.5 V at VDD 1.62 V
   * - sense resistor
     - 18 units
     - about 0.1 uA with VREF/2 across it
   * - drop resistor
     - 31 units
     - sets k with the sense resistor
   * - bleed
     - 29 units
     - the passive clamp's divider ratio
   * - tail
     - 14 units
     - amplifier tail, about 45 nA

k was chosen from the pair sf, 0 C and fs, 70 C. At sf, 0 C the drop must stay under 2.09 V at
VDDIO 3.6 V with VREF 1% high and mismatch counted, and above 1.95 V at VDDIO 3.0 V with VREF 1%
low, because the pull-up's gate drive at that corner must not fall below that of the diode
strings. With 31 units the nominal drop there is 2.039 V, which leaves 18 mV to the upper bound
and 56 mV to the lower one after 3 sigma of mismatch.

The output impedance at VPS is the drop resistor plus the diode, 11.5 to 14.9 MOhm at 1 Hz over
the corners (pbias_window), so with the shifters' 33.6 pF VPS relaxes with a time constant of
0.36 to 0.46 ms. pbias restores a 30 mV kick with only about 2 nA, so it holds the mean of VPS
and the kicks of the edges must cancel between opposite edges. The driver bench's PRBS7 run will
show that once pbias is in the core. The shifters draw no DC current from VPS, and each
nanoampere drawn would move it by about 13 mV.

Results
-------

All figures are from the schematic, with the VPS load of benches/blocks/pbias_load.spice
(3 by 5.6 pF to VDDIO and 3 by 5.6 pF to VSS, MIM) and bias_divider for VN.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Row (bench)
     - Limit
     - Result
   * - pbias_window (pbias_window)
     - 1.3 to 2.09 V
     - 1.637 to 2.053 V with VREF at 1.485 and 1.515 V; nominal 2.039 V at sf, 0 C, 1.651 V at
       fs, 70 C, each within 2.5 mV between VDDIO 3.0 and 3.6 V
   * - pbias_drive (pbias_window)
     - at least 1.95 V
     - 2.025 V at sf, 0 C, VDDIO 3.0 V, VREF 1.485 V
   * - pbias_mismatch (pbias_window)
     - at most 2.09 V
     - 2.063 V worst of 16 samples at sf, 0 C, VDDIO 3.6 V, VREF 1.515 V
   * - pbias_mismatch_sigma (pbias_window)
     - at most 10 mV
     - 6.5 mV at sf, 0 C, VDDIO 3.6 V, nominal VREF
   * - pbias_current (pbias_window)
     - at most 0.3 uA
     - 0.175 uA from VDD and VDDIO at ff, 70 C, 1.98 V, 3.6 V; 0.13 to 0.18 uA at the other
       corners, and 0.14 to 0.18 uA drawn from VREF
   * - pbias_loop (pbias_loop)
     - at least 45 degrees
     - 76.5 to 82.2 degrees at the five corners, 37 to 40 dB of loop gain; 76 to 109 degrees over
       both VDD, VDDIO and temperature ends at ss, sf and fs
   * - pbias_startup (pbias_startup)
     - at most 10 us
     - 0 us at every corner, VDDIO 3.0 and 3.6 V, 0 and 70 C, because the load's split starts VPS
       at half VDDIO; the drop then settles to within 10 mV of its final value in 0.23 to 2.0 ms
   * - pbias_powerup_window (pbias_powerup)
     - 1.3 to 2.12 V
     - 1.400 to 2.034 V, worst low at fs, 70 C, VDDIO 3.0 V with VDDIO alone
   * - pbias_powerup_stress (pbias_powerup)
     - at most 2.2 V
     - 2.077 V, gate to bulk of the cascode pbias XM2 (VN) at VDDIO 3.6 V

The power-up bench holds VDDIO alone for 1 ms, then VDDIO and VDD for 1 ms before VREF, and runs
VDD first (alone, and with VREF) with VDDIO 1 ms later.
