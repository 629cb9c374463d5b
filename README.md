# jarrah-drive

jarrah-drive is a slew-controlled 3.3 V output driver for SKY130, built only from 1.8 V
thin-oxide transistors stacked two high. After reset it measures NMOS and PMOS speed with two
skewed ring oscillators, classes VDDIO with a PMOS string and VDD with a resistor divider on the
same two StrongARM comparators, and sets the codes of a binary-weighted 1:2:4 pull-up and
pull-down, so that slew into a 20 pF pad stays within 0.5 to 1.2 V/ns at every corner. It then
powers its detectors down and idles.

The technique follows the dual N/P process detection and the stacked output stage of the
tutorial on mixed-voltage I/O buffers (C.-C. Wang, "Tutorial: Design of High-Speed Nano-Scale
CMOS Mixed-Voltage Digital I/O Buffer With High Reliability to PVT Variations", Section II.B,
Steps 1, 2, 4 and 6).

```
             VDD domain (1.62 to 1.98 V)                      VDDIO domain (3.0 to 3.6 V, every device stacked)
 CLK  ─────►┌────────────┐◄── ring_n_clock ── ring_n (ring_enable)
 RST_N ────►│ controller │◄── ring_p_clock ── ring_p (ring_enable)
            │ (d_cosim)  │◄── above_low_boundary, above_high_boundary ── strongarm x2 ◄── compare_select ◄─┬─ taps ── vddio_detector ◄── VDDIO
 VREF ──────┼────────────┼──────────────────────────────► strongarm x2 (INN)                              └─ taps ── vdd_divider ◄── VDD
            │            │── string_enable, ring_enable, compare_clock, compare_select
            │            │── output_enable, NCODE[2:0], PCODE[2:0], DONE
            └────────────┘          │
 DIN ───────────────────────► predriver ──► NG[2:0] (0 to VDD) ─────────────────► output_stage ──► PAD ── 20 pF
                                    └─────► PI[2:0] ──► level_shifter x3 ──► PG[2:0] ───┘
                              bias_divider (VDDIO) ──► VN, VP cascode gates, MIM split to VDDIO and VSS
 VREF ──► pbias (VDD and VDDIO) ──► VPS, the shifters' clamp and latch cascode gate
 driver_core = predriver + pbias + level shifters + output_stage, drawn in Magic
```

## Results

The figures of record are in doc/datasheet.md, which `make datasheet` writes from the whole signoff run of commit d790a24 on a clean clone (SIGNOFF OPEN for jarrah, with only items of `signoff/pending` open, and SIGNOFF PASS for driver_core). The driver, power-up, idle, power and core benches simulate the extracted driver core with the other blocks as schematics.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| PRBS7 bit errors | 0 | 0 | 0 | 0 | 0 | 0 |
| rise slew into 20 pF (V/ns) | 0.5 to 1.2 | 0.70 | 0.66 | 0.76 | 0.68 | 0.68 |
| fall slew into 20 pF (V/ns) | 0.5 to 1.2 | 0.84 | 0.78 | 0.75 | 0.73 | 0.78 |
| input-to-pad delay (ns) | at most 7 | 4.80 | 5.67 | 4.61 | 5.03 | 5.05 |
| codes (NCODE, PCODE) | | 5, 6 | 6, 7 | 3, 5 | 4, 7 | 5, 5 |

In the same run the delay with VDD at 1.62 V is 6.30 ns at ss and 6.29 ns at tt with VDDIO 3.6 V and 70 C, 5.98 ns at ss, 3.6 V, 0 C and 5.97 ns at ss, 3.0 V, 70 C, each the falling edge (rows delay_low_vdd_hot, delay_low_vdd_cold and delay_low_supplies_hot). The largest terminal voltage is 2.17 V on the driver bench and 2.177 V on core_stress, both at ff, while core_stress at sf with VDDIO 3.6 V (2.223 V) and the power-up bench at ff with VDDIO first (2.378 V) miss the 2.2 V limit and stand in `signoff/pending`. Idle current at ff, 70 C and top supplies is 5.19 uA (limit 6 uA), average power at tt 9.23 mW (limit 12 mW), and calibration takes 1.41 us. The model's slews are within 8.5% (rise) and 3.5% (fall) of the extracted core at tt. The controller's testbench and reset test report no failure and no unknown output, and the routed controller has no violation, with 0.105 ns setup and 0.206 ns hold slack as its worst. `make mc N=200`, run after the signoff run, gives a spread ratio of 0.45 against the stretch row's 0.5 (model). doc/crossings.rst runs the driver bench and core_stress on the extracted core, and the detector benches on schematics, at 28 crossings of the ranges. It is the record of an earlier circuit (runs of commit 780a3c0) and does not hold for this one until a crossings run of the current circuit replaces it; of this circuit, only the delay rows above run the driver bench at crossings, and at ss, 1.62 V, 3.6 V, 0 C that run puts 2.219 V on a pull-up switch after the output enable. Driver-bench runs at fs, ff and sf with 1.62 V, 3.6 V, 70 C and at ss and tt with VDD 1.75 V (`signoff sim` on commit a466bc7, extracted core) give 5.50 to 5.93 ns, but at fs and ff the off pull-up units' switches reach 2.284 V and 2.256 V, as on the core before it (`signoff/pending`, stress_off_unit_up_mid). doc/margins.rst gives the break-before-make margins at code 7 at the 40 ends of the ranges for an earlier circuit too (runs of commit 20b5b6c). Open items are in `signoff/pending`.

## Operation

RST_N must stay low for at least 40 ms after both supplies are up. While reset is held the
controller keeps the detector string and the VDD divider on, so that the string's taps settle;
the slowest case is sf at 0 C and VDDIO 3.0 V (36.5 ms, det_settle, schematic). After RST_N
rises the controller counts both rings over 50 cycles of the 50 MHz clock and strobes the
comparators on the VDDIO taps. It then raises compare_select, which switches the comparator
inputs to the VDD divider's taps, and strobes again 10 cycles later. It looks the codes up,
switches the rings, the string and the divider off, and raises DONE and the output enable,
1.41 us after the release (ctl_cosim and the driver bench, schematic).
The codes are held until the next reset and do not follow VDD, VDDIO or temperature. The rows
hold after a calibration at the conditions of use, so the driver must be reset again (RST_N low
for the minimum reset low time) after VDD, VDDIO or the temperature moves.

| Port | Direction | Description |
|---|---|---|
| PAD | output | pad, loaded by 20 pF in every bench. While VDDIO is up and VDD is absent the pull-up can drive PAD to VDDIO, at slow silicon for as long as VDD stays away. PAD is at high impedance only once VDD is up and RST_N is low. |
| DIN | input | data, VDD domain |
| CLK | input | 50 MHz reference clock |
| RST_N | input | active-low reset; calibration starts at its release |
| VREF | input | reference for the comparators and pbias, 1.50 V from a 10 kOhm source, present whenever the driver is enabled |
| DONE | output | codes latched and detectors off |
| NCODE[2:0], PCODE[2:0] | output | chosen pull-down and pull-up codes, 1 to 7 |
| VDD, VDDIO, VSS | supply | 1.62 to 1.98 V, 3.0 to 3.6 V, ground |

Each class is decoded from (above_high_boundary, above_low_boundary) as 00 low, 01 nominal and
11 high, and the impossible 10 reads as nominal.

| Class | Tap | Crosses VREF at |
|---|---|---|
| VDDIO low to nominal | node 11 of the 23-device PMOS string | 3.14 V |
| VDDIO nominal to high | node 10 of the string | 3.45 V |
| VDD low to nominal | tap 31 of the 36-segment divider | 1.74 V |
| VDD nominal to high | tap 29 of the divider | 1.86 V |

NCODE follows the ring_n count, with one row of thresholds for each VDD class. PCODE follows
count_p plus 16/16 of (count_p less count_n), which takes out the NMOS part of ring_p's count,
with one row of thresholds for each VDDIO class and VDD class. The thresholds were fitted by
benches/code_table.py to schematic runs over the five processes, VDD 1.62 to 1.98 V, VDDIO 3.0 to
3.6 V and 0 and 70 C, and the runs are named beside them in rtl/controller.sv.

The level shifters pull PG down to a bias VPS plus one lvt threshold. VPS comes from pbias, one
cell inside the drawn core for all three shifters, which holds VDDIO less VPS at 31/36 of VREF plus
the source-gate voltage of one lvt PMOS diode (doc/pbias.rst). The drop therefore does not follow
VDDIO, and it follows process and temperature through one threshold, so the pull-up's gate drive
grows where the PMOS is slow. Each latch centre and the output branch's centre rest one lvt NMOS
threshold above ground, so the latch cascodes stay inside the bias window, and each latch top node
is kicked by a MIM capacitor from the opposite input, so the latch does not fight its input. VREF must be present whenever the driver is enabled, not only during
calibration, and pbias draws up to 0.18 uA from it. The cascode gates come from a res_high_po
divider at 0.575 (VN) and 0.43 (VP) of VDDIO, decoupled by MIM capacitors split to VDDIO and VSS,
part of them inside the drawn core. The divider draws
0.49 uA at 3.6 V (core_idle, ff, 70 C, schematic). Because the capacitors are split in the tap
ratio, the taps follow the VDDIO ramp to within 13 mV and then settle to 1 mV of their levels in
1.43 ms at ff, 70 C, 3.6 V and 0.84 ms at ss, 0 C, 3.0 V (core_bias_settle, schematic), well
inside the reset low time. Each pull-up cascode reaches the pad through about 210 Ohm of poly, so
that the unit current's drop is taken off the cascode at the start of a rise.

## Running

The machine image provides the tools: ngspice, OpenVAF, xschem, Icarus Verilog, Yosys, Magic,
netgen, OpenROAD and KLayout on the PATH, the OpenROAD flow scripts under `FLOW_HOME` (/opt/orfs/flow),
the SKY130 PDK under `PDK_ROOT` (/opt/pdk), and `signoff`, the project's sign-off command
(/opt/signoff, linked from /usr/local/bin). Only a run whose last line reads `SIGNOFF PASS` is
signed off. The Python packages in `requirements.txt` go into a virtual environment in the
project, because Debian's python3 refuses pip outside one, and that environment must come first on
the PATH, since the benches' post scripts call python3. The first `make sim` netlists the cells,
draws the driver core in Magic and extracts it, which takes about a minute.

```
python3 -m venv .venv && .venv/bin/python3 -m pip install -r requirements.txt && export PATH="$PWD/.venv/bin:$PATH"
make sim CORNER=ss VDD=1.62 VDDIO=3.0 TEMP=0
make test
```

| Target | What it does |
|---|---|
| `make sim` | calibrates the whole driver on transistors with the controller under d_cosim, sends 127 bits of PRBS7 at 50 Mb/s into the pad and prints slew, delay, the chosen codes, both classes, overlap charge and supply current rise per edge, and the worst device stress |
| `make test` | the measurement tests with pytest, then `signoff run` on each configuration in `signoff/` |
| `make core-lvs` | draws the driver core with layout/driver_core.tcl, runs Magic's DRC, extracts capacitance, matches with netgen, merges the fingers, and reruns the driver bench on the extracted core at CORNER, VDD, VDDIO and TEMP |
| `make crossings` | the driver bench and each block's shortest bench at the crossings of the ranges that the corners miss; the driver bench and core_stress run the extracted core; writes doc/crossings.rst |
| `make margins` | the break-before-make margins of both edges at code 7 at every combination of process, VDD, VDDIO and temperature at the ends of their ranges, on the schematic (core_slew, with overlap charge and supply current rise) and on the extracted core (layout_core_slew); writes doc/margins.rst |
| `make logic` | the controller's self-checking testbench and its reset test in Icarus; prints a line for each failed check, then `failures = N` and `reset_unknowns = N` |
| `make mc N=200` | fits the model at the five corners with the model bench (`make mc-fits`), then runs it over N seeded samples of process, VDD, VDDIO and temperature with the controller's codes and at code 4; prints the slew ranges and spread_ratio and plots doc/mc.png. It is the record of the stretch row mc_spread_ratio, which signoff does not run (signoff/pending) |
| `make flow` | the controller through the stock OpenROAD flow on sky130hd, with its routing, antenna and DRC violations and its slack at the slow and fast corners |
| `make model` | compiles the Verilog-A driver model, model/driver.va, with OpenVAF into build/model/driver.osdi, which every ngspice run of signoff loads |
| `make model-bench` | the model bench at CORNER: block runs of the extracted core, the fit, and both edges of core and model at the code that calibration chooses |
| `make datasheet` | writes doc/datasheet.md and its plots (doc/datasheet_edges.png, doc/datasheet_slew.png) from the last `make signoff`, with every row of the specification, its limit, worst figure, margin and where it occurred, each tagged model, schematic or extracted core |

Items that are not met yet are listed in `signoff/pending`, which CI prints.

## Controller testbench

The controller is verified on its RTL in Icarus Verilog by two testbenches, which the signoff bench
`logic` runs once with no corners. signoff files their figures as logic.failures and
logic.reset_unknowns, and both rows require 0.

tb/controller_tb.sv drives rtl/controller.sv with the 50 MHz bench clock, reset, two ring models and
a comparator model. A ring runs while ring_enable is high and stops when it falls, and its edges are
placed so that exactly the sample's count of rising edges falls in every 1 us, so the counters must
read that count exactly. The comparator model decides 1.5 ns after each compare_clock rise, on the
VDDIO pair with compare_select low and on the VDD pair with it high, and holds its decision until
the next strobe. Each pair is (above_high_boundary, above_low_boundary), with a supply on a boundary
reading above it.

tb/samples.py writes the samples with seed 1. Ring counts come from a bilinear model in VDD and
temperature for each process, fitted by tb/fit_rings.py to det_count runs on the schematic at tt,
ss, ff, sf and fs, VDD 1.62 and 1.98 V, 0 and 70 C (20 runs, listed in tb/ring_counts.json). The
expected codes use the thresholds and skew weight read out of rtl/controller.sv, each row found by
the class names in its comment, and the lookup of benches/code_table.py: the code is 1 plus the
number of thresholds above the metric, and the pull-up metric is count_p + SKEW_WEIGHT/16 (count_p - count_n), with SKEW_WEIGHT read from the RTL (16 now),
in integer arithmetic, clamped to 0 to 255.

| Samples | Number | Content |
|---|---|---|
| random | 240 | process, VDD 1.62 to 1.98 V, VDDIO 3.0 to 3.6 V, 0 to 70 C |
| class ends | 36 | every pair of VDDIO 3.0, 3.139, 3.14, 3.449, 3.45, 3.6 V and VDD 1.62, 1.739, 1.74, 1.859, 1.86, 1.98 V |
| thresholds | 44 | count_n or the pull-up metric one under and on each threshold, from the nearest model point |
| out of range | 10 | counts of 40, 254, 255 and 300, which reach the counter's saturation and the metric's clamps |
| impossible pair | 9 | the pair 10 on the first, the second or both strobes, read as nominal |
| reset in each phase | 32 | reset asserted before the window, in it, between the strobes and after done, 8 each |

Every reset starts off a clock edge, and a fifth of them are pulses shorter than one cycle. The
testbench checks each calibration as follows.

| Check | Rule |
|---|---|
| reset state | string_enable high, ring_enable, compare_clock, compare_select, output_enable and done low, 1 ps after assertion and at every cycle of reset |
| string_enable | high until done rises and low after it |
| ring_enable | rises once, 54 cycles (4 start and 50 window) before the first strobe, and falls 4 cycles after it |
| strobes | exactly two, compare_select low at the first and high at the second, raised between them at least 10 cycles before the second, and never moved on an edge that starts or ends a strobe |
| done | output_enable equal to done, done within 2 us of release, and after it the codes constant with the rings and comparators idle |
| codes | never 0 or unknown after the first reset, and equal to the expected codes once done |

tb/controller_reset_tb.sv starts with reset and every input unknown, asserts reset between clock
edges, makes the inputs known while reset is held, and leaves the comparator latch unknown until its
first strobe. It then resets the controller in the window, between the strobes and, with a 4 ns
pulse, after done. Every output bit is checked 1 ps after each assertion and release and at every
falling clock edge from the first assertion on, and each unknown (x or z) counts once.

`python3 -m tb.codes SAMPLES` runs the same testbench for a file of samples, one a line as
`count_n count_p vddio_class vdd_class` (classes 0 low, 1 nominal, 2 high; lines starting with #
are skipped), and prints `ncode pcode` for each. It fails on a garbled line and on any failed check
of the sequence. Counts from 25 are read exactly, up to the counter's saturation at 255. A slower
ring can stop before the window's close has crossed its synchroniser, so its count can read one
low, as in the hardware.

| Run | failures | reset_unknowns | CPU |
|---|---|---|---|
| `signoff sim signoff/jarrah.toml logic`, RTL | 0 | 0 | 2 s |
| the same testbench with tests/faults/pcode_class_swap.patch applied to a copy | 225 | 0 | 2 s |

To refit the ring model, rerun det_count at the 20 points with
`signoff sim signoff/jarrah.toml det_count --corner P --at vdd=V --at temp=T` and pass the outputs to
`python3 -m tb.fit_rings`.


## Controller flow

`make flow` runs `flow/flow.py`, which takes the controller from `rtl/controller.sv` through
synthesis, floorplan, placement, clock trees and routing in the stock OpenROAD flow scripts
(`FLOW_HOME`) on sky130hd, in a fresh `build/flow`. It needs OpenROAD, Yosys and KLayout, and
takes about 4 minutes on two cores. From the routed and extracted controller it prints the figures
of the bench `flow` in `signoff/jarrah.toml`.

| Line | Meaning |
|---|---|
| `violations = N` | routing DRC, antenna and KLayout DRC violations together |
| `setup_slack = X`, twice | worst setup slack in ns at the slow, then the fast corner, 5% derate |
| `hold_slack = X`, twice | worst hold slack in ns at the slow, then the fast corner, 5% derate |

The signoff run of d790a24 routed the controller with 0 violations, setup slack 0.105 and 2.544 ns
and hold slack 0.689 and 0.206 ns at the slow and fast corners. Its constraints, corners and figures are in
`doc/flow.rst`.


## Model

The driver model (model/driver.va, described in doc/model.rst) is fitted afresh at each corner
by the model bench, a command bench of signoff/jarrah.toml. It runs the unit and gate benches of
the extracted core and det_count, fits the model's parameters, works out the codes that the
controller latches from the ring counts and the supply classes, and runs the extracted core's
edge bench and the model at those codes into 20 pF. It writes the fitted parameters to
model_parameters.toml in its run folder, and `python3 -m model.fit FOLDER` fits them again from
the runs kept there.

```
make model-bench CORNER=tt
```

| Figure | Meaning |
|---|---|
| count_n, count_p | ring counts in the 1 us window (det_count) |
| ncode, pcode | codes from the controller's table for those counts and the corner's supply classes |
| slew_rise_core, slew_fall_core | 20 to 80% slew of the extracted core at those codes, V/ns |
| slew_rise_model, slew_fall_model | the same of the model, V/ns |
| delay_rise_core, delay_fall_core, delay_rise_model, delay_fall_model | DIN to pad delay, 50% to 50%, ns |
| slew_rise_error, slew_fall_error | model against core, in % of the core's slew; the rows model_slew_rise and model_slew_fall hold them to 15% at tt |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `spice/` | `driver_core` and `driver_top` as hand-written SPICE |
| `layout/` | the Magic script of the drawn core, its DRC and extraction scripts, and the finger merge |
| `rtl/` | the controller and its d_cosim wrapper |
| `tb/` | the controller's testbenches, their ring and comparator models, the sample generator and the codes tool |
| `flow/` | the OpenROAD flow script of the controller, its flow configuration and its SDC |
| `model/` | the Verilog-A driver model, its fit to block runs and the model bench |
| `benches/` | ngspice benches of the specification's rows, their measurement scripts, the code-table fit and the crossings runner |
| `benches/blocks/` | block benches used in design, in rows and in the design review |
| `measure/` | raw-file reader, edge, current, bit-error and stress measurements |
| `tests/` | pytest tests of the measurements and of the flow's report parsers; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `signoff/` | the locked limits, the configurations and the list of open items |
| `doc/` | design review, crossings record, design notes, records of design failures and the layout picture |

The design review and its runs are in `doc/design_review.rst`, the crossings in
`doc/crossings.rst`, the controller's flow in `doc/flow.rst`, the shifter bias cell pbias in
`doc/pbias.rst`, departures from the plan in `doc/plan_changes.rst`, and each design failure
met so far, with its cause and fix, in `doc/failures/`.
