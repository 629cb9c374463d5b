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
 driver_core = predriver + level shifters (with their VPS bias) + output_stage, drawn in Magic
```

## Results

Figures from single runs of the driver bench through signoff sim on the extracted core (runs /tmp/runs/core/drv_tt, drv_ss and drv_ff). The crossings in doc/crossings.rst are from the previous core revision, on the schematic.

| Row | Limit | tt (extracted) | ss (extracted) | ff (extracted) | Status |
|---|---|---|---|---|---|
| PRBS7 bit errors | 0 | 0 | 0 | 0 | met |
| rise slew into 20 pF | 0.5 to 1.2 V/ns | 0.73 | 0.80 | 0.76 | met |
| fall slew into 20 pF | 0.5 to 1.2 V/ns | 0.70 | 0.82 | 0.77 | met |
| input-to-pad delay | at most 7 ns | 6.12 | 6.77 | 5.17 | met |
| terminal voltage | at most 2.2 V | 2.07 | 2.07 | 2.19 | met |
| calibration time | at most 2 us | 1.41 | 1.41 | 1.41 | met |
| codes (NCODE, PCODE) | | 4, 5 | 6, 7 | 3, 4 | |

The drawn core (signoff/driver_core.toml) ended SIGNOFF PASS: zero DRC errors, an LVS match, both slew rows and the planted layout fault. Open items are in `signoff/pending`.

## Operation

RST_N must stay low for at least 40 ms after both supplies are up. While reset is held the
controller keeps the detector string and the VDD divider on, so that the string's taps settle;
the slowest case is sf at 0 C and VDDIO 3.0 V (35.5 ms, det_settle, schematic). After RST_N
rises the controller counts both rings over 50 cycles of the 50 MHz clock and strobes the
comparators on the VDDIO taps. It then raises compare_select, which switches the comparator
inputs to the VDD divider's taps, and strobes again 10 cycles later. It looks the codes up,
switches the rings, the string and the divider off, and raises DONE and the output enable,
1.41 us after the release (ctl_cosim and the driver bench, schematic).

| Port | Direction | Description |
|---|---|---|
| PAD | output | pad, loaded by 20 pF in every bench |
| DIN | input | data, VDD domain |
| CLK | input | 50 MHz reference clock |
| RST_N | input | active-low reset; calibration starts at its release |
| VREF | input | detector reference, 1.50 V from a 10 kOhm source |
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
count_p plus 20/16 of (count_p less count_n), which takes out the NMOS part of ring_p's count,
with one row of thresholds for each VDDIO class and VDD class. The thresholds were fitted by
benches/code_table.py to schematic runs over the five processes, VDD 1.62 to 1.98 V, VDDIO 3.0 to
3.6 V and 0 and 70 C, and the runs are named beside them in rtl/controller.sv.

The level shifters pull PG down to a bias VPS plus one lvt threshold. VPS is made in each shifter
by four lvt PMOS diodes from VDDIO, so the pull-up's gate drive grows where the PMOS is slow. The
cascode gates come from a res_high_po divider at 0.575 (VN) and 0.43 (VP) of VDDIO, decoupled by
MIM capacitors split to VDDIO and VSS, part of them inside the drawn core.

## Running

A fresh machine needs the tools of the image (ngspice, OpenVAF, xschem, Icarus Verilog, Yosys, Magic,
netgen and the SKY130 PDK under `PDK_ROOT`), Python with the packages in `requirements.txt`, and
`signoff`, the project's sign-off command. Only a run whose last line reads `SIGNOFF PASS` is
signed off.

```
python3 -m pip install -r requirements.txt
make sim CORNER=ss VDD=1.62 VDDIO=3.0 TEMP=0
make test
```

| Target | What it does |
|---|---|
| `make sim` | calibrates the whole driver on transistors with the controller under d_cosim, sends 127 bits of PRBS7 at 50 Mb/s into the pad and prints slew, delay, the chosen codes, both classes, overlap charge and supply current rise per edge, and the worst device stress |
| `make test` | the measurement tests with pytest, then `signoff run` on each configuration in `signoff/` |
| `make core-lvs` | draws the driver core with layout/driver_core.tcl, runs Magic's DRC, extracts capacitance, matches with netgen, merges the fingers, and reruns the driver bench on the extracted core at CORNER, VDD, VDDIO and TEMP |
| `make crossings` | the driver bench and each block's shortest bench at the crossings of the ranges that the corners miss; writes doc/crossings.rst |
| `make model` | compiles the Verilog-A driver model, model/driver.va, with OpenVAF into build/model/driver.osdi, which every ngspice run of signoff loads |
| `make model-bench` | the model bench at CORNER: block runs of the extracted core, the fit, and both edges of core and model at the code that calibration chooses |

Items that are not met yet are listed in `signoff/pending`, which CI prints.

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
| `model/` | the Verilog-A driver model, its fit to block runs and the model bench |
| `benches/` | ngspice benches of the specification's rows, their measurement scripts, the code-table fit and the crossings runner |
| `benches/blocks/` | block benches used in design, in rows and in the design review |
| `measure/` | raw-file reader, edge, current, bit-error and stress measurements |
| `tests/` | pytest tests of the measurements; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `signoff/` | the locked limits, the configurations and the list of open items |
| `doc/` | design review, crossings record, design notes, records of design failures and the layout picture |

The design review and its runs are in `doc/design_review.rst`, the crossings in
`doc/crossings.rst`, departures from the plan in `doc/plan_changes.rst`, and each design failure
met so far, with its cause and fix, in `doc/failures/`.
