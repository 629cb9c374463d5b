Driver model
============

The driver model, jarrah_driver in model/driver.va, is continuous Verilog-A compiled by OpenVAF.
It stands for the drawn core (predriver, level shifters and output stage) with its bias taps,
and drives the pad with the summed currents of the enabled unit stacks. Its parameters are
fitted at each corner to block runs of the extracted core made in the same run of the model
bench, so the model follows the layout as it is drawn.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Port
     - Description
   * - din
     - data, 0 to VDD
   * - ncode0, ncode1, ncode2
     - pull-down code bits, switching 1, 2 and 4 units
   * - pcode0, pcode1, pcode2
     - pull-up code bits, switching 1, 2 and 4 units
   * - pad
     - pad, driven by the pull-down and pull-up currents and loaded by the core's own
       capacitance
   * - vdd, vddio, vss
     - supplies

Equations
---------

Each segment of each side has two first-order states. The lag stands for the predriver and,
on the pull-up side, the level shifter. It follows DIN (inverted for the pull-down) with the
time constant delay_on while it heads for on and delay_off while it heads for off. The gate
state follows a smooth threshold of its lag at one half, with the time constants gate_on and
gate_off. For a DIN step the gate therefore passes 50% after (delay + gate) ln 2 and moves from
50% to 90% in gate ln 5.

The gate drive of a pull-down unit is its gate state times VDD. That of a pull-up unit is its gate
state times VDDIO - PG, given by drive_p0 to drive_p2 for the three segments with all three
shifters on, and moved by drive_p_shared for each shifter that is off, by drive_p_vddio with VDDIO
and by drive_p_tc with temperature. The shifters share VPS, so PG sits lower when more of them
are on.

One unit stack carries

.. math::

   I = k \, V_{ov}^{\alpha} \tanh(V_{ds} / v_{sat}) \, (1 + \lambda V_{ds}),
   \qquad V_{ov} = s \ln(1 + e^{(V_{gs} - v_{th}) / s})

with the drain voltage V(pad) below and V(vddio) - V(pad) above, s = 40 mV, and the drain slope
held at its rail value outside the rails. The threshold moves with temperature by tc_vth, k by
(T / T_fit) to the power -mobility and by k_vddio with VDDIO. The three segments carry 1, 2 and
4 times the unit current.

The pad capacitance is interpolated between knots at 0, 0.1 ... 1.0 of VDDIO. At each knot it is
cap_base plus cap_up for each pull-up unit that is on and cap_down for each pull-down unit that is
on, counted from the gate states. It multiplies a pad slope node of its own, because OpenVAF turns
ddt on a product into an implicit equation that stalls the time step once the pad has settled.
The state equations divide their drive by the time constant for the same reason.

Fit
---

model/fit.py fits the parameters from the runs below. The unit and gate runs all use
benches/blocks/core_unit_sweep.sp, in which a source holds the pad through 1 ohm and sweeps it
over the rails at 0.33 V/ns with each side on, and holds it at mid-rail through both DIN edges.

.. list-table::
   :header-rows: 1
   :widths: 15 30 55

   * - Run
     - Conditions
     - Gives
   * - unit
     - code 1, the corner
     - the unit stack of each side and the pad capacitance with one unit on
   * - unit_low, unit_high
     - code 1, VDD 0.15 V below and above
     - with unit, the pull-down's dependence on its gate drive
   * - unit_hot
     - code 1, 40 C hotter
     - tc_vth and drive_p_tc
   * - unit_io
     - code 1, VDDIO 0.2 V lower, or higher where the corner is below 3.3 V
     - k_vddio and drive_p_vddio
   * - gates
     - code 7, the corner
     - drive_p0 to drive_p2, the lag and gate time constants of each segment, and the pad
       capacitance with seven units on

The pad current is I - C dV/dt pulling up and -I - C dV/dt pulling down, so each side's stack
parameters and capacitance knots are fitted together by least squares, with the linear ones
solved exactly for each try of the threshold, exponent and knee. Only quasi-static samples enter,
with the other side off and no gate moving faster than 0.05 V/ns from 0.2 ns before to 1 ns after,
because the middle nodes still charge after a gate edge. The threshold is held within 0.2 to 0.8
V. Where the cascode limits the current the VDD runs fix only the slope of the current with the
gate drive, so the threshold and exponent are those of the stack and not of one device. The
mobility exponent is held at 1.5, because the hot run, at one gate drive, cannot part a
threshold shift from a mobility change. The pull-up's drive is read 1 to 4 ns after its gate
edge, where the pad passes 20 to 80% at the calibrated codes. The capacitance with one and with
seven units on, pulling up and pulling down, is split by least squares into the part with every
unit off and the part of each unit on.

model.fit.corner_parameters(FOLDER) fits the parameters again from the runs kept in a run folder
of the model bench, and model.fit.evaluate(parameters, vdd, vddio, temp) gives the thresholds,
current factors and drives at other supplies and temperature as the model computes them.
``python3 -m model.fit FOLDER --at VDD VDDIO TEMP`` prints both. The delays and gate time
constants are those of the corner and do not follow VDD, VDDIO or temperature.

Model bench
-----------

The model bench (``signoff sim signoff/jarrah.toml model --corner X``) runs det_count on the ring
schematics and takes the codes from the counts and the corner's classes with the controller's own
table, which it reads from rtl/controller.sv. The classes come from the corner's VDD and VDDIO
against the crossings 1.74, 1.86, 3.14 and 3.45 V. It then runs the six fitting runs, fits, and
runs benches/blocks/core_edge.sp on the extracted core and benches/model_edge.sp on the model at
those codes, each a rising and a falling DIN edge into 20 pF. The slew error is
|model - core| / core in percent. The fitted parameters are written to model_parameters.toml and
the .model card to model_edge/driver_model.spice in the run folder.

Results
-------

Model against the extracted core (Magic extraction with merged fingers; bias divider and rings
from their schematics), from the model bench at the five corners that ``make mc`` ran after the
whole signoff run of commit d790a24. Slews are in V/ns and errors in percent. The codes are those
that the controller's table gives for the corner's ring counts and classes, the same that the
driver bench latched there.

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 12 10 12 12 10

   * - Corner
     - NCODE, PCODE
     - Rise, core
     - Rise, model
     - Error
     - Fall, core
     - Fall, model
     - Error
   * - tt
     - 5, 6
     - 0.701
     - 0.641
     - 8.5
     - 0.847
     - 0.877
     - 3.5
   * - ss
     - 6, 7
     - 0.665
     - 0.610
     - 8.3
     - 0.783
     - 0.812
     - 3.8
   * - ff
     - 3, 5
     - 0.756
     - 0.698
     - 7.7
     - 0.754
     - 0.772
     - 2.4
   * - sf
     - 4, 7
     - 0.682
     - 0.583
     - 14.5
     - 0.731
     - 0.755
     - 3.3
   * - fs
     - 5, 5
     - 0.683
     - 0.655
     - 4.1
     - 0.788
     - 0.810
     - 2.9

The rows model_slew_rise and model_slew_fall hold the errors at tt to 15%. The model's rise slew
is 4 to 15% low at every corner, most at sf, where the error nears the 15% that the rows apply at
tt; on the core of commit 97b0735 the model bench gave 7.9% at tt. The model's fall delays are
0.20 to 0.28 ns shorter than the core's, because its current does not wait for the middle nodes
to charge, and its rise delays are within 0.12 ns of the core's except at sf (0.33 ns longer).
A run at one corner takes about 3 minutes of CPU time with signoff's own preparation (tt, core
of commit 97b0735, alone on the machine).

Planted fault
-------------

tests/faults/output_weight_swap.patch labels the third and fourth output units with bit 1 in the
schematic and in the layout script alike, so the code bits switch 1, 4 and 2 units and layout and
schematic still match. The unit runs are at code 1 and see no change, so the model keeps 1, 2 and
4. The fault was caught while the typical corner calibrated to pcode 5. With the refitted table
the typical corner calibrates to pcode 6, which switches bits 1 and 2 and so six units with or
without the fault, and the whole signoff run of commit 107008d did not catch it. The fault stays
in as a listed miss (signoff/pending); a form that rotates the three bits would change every code
from 1 to 6.
