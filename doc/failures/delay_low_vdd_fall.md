# Falling-edge delay at VDD 1.62 V with VDDIO 3.6 V or 70 C

## What failed

The delay row was met at the five corners, but none of them puts VDD at 1.62 V together with VDDIO at 3.6 V or 70 C at slow or typical silicon. There the falling edge missed the 7 ns limit. Figures on the extracted core of commit 97b0735 (the core of commit 26acc3d), with the codes that calibration chose there (6 and 7 at ss, 5 and 6 at tt):

| Process, VDD, VDDIO, temperature | Driver bench | Core alone |
|---|---|---|
| ss, 1.62 V, 3.6 V, 70 C | 7.546 ns | 7.50 ns |
| tt, 1.62 V, 3.6 V, 70 C | not finished in 20 minutes | 7.29 ns |
| ss, 1.62 V, 3.6 V, 0 C | 7.18 ns | 7.18 ns |
| ss, 1.62 V, 3.0 V, 70 C | 7.144 ns | 7.09 ns |
| ss, 1.62 V, 3.0 V, 0 C (the ss corner) | | 6.90 ns |

The driver bench figures are from `signoff sim signoff/jarrah.toml driver --corner P --at vdd=1.62 --at vddio=V --at temp=T` on commit 97b0735. Core alone is benches/blocks/core_fall_stages.sp, the extracted driver_core at the same codes with the bias_divider schematic, DIN through a sky130_fd_sc_hd__buf_2 and 20 pF on the pad, run as `signoff sim signoff/jarrah.toml core_fall_stages --corner P --at vdd=1.62 --at vddio=V --at temp=T --at ncode=N --at pcode=M` on the core of commit 97b0735.

## Cause

The pull-down waits for the pull-up's release, and at VDD 1.62 V that chain took 4.4 ns of the 7. Stage times of the falling edge at ss, 1.62 V, 3.6 V, 70 C, from DIN at VDD/2 (core_fall_stages, extracted core of commit 97b0735):

| Stage | Time |
|---|---|
| predriver PI2 at VDD/2 | 1.45 ns |
| level_shifter OFF of xshifter2 at VDD/2 | 3.57 ns |
| predriver NG2 at VDD/2 | 4.43 ns |
| PAD at VDDIO/2 | 7.50 ns |

The PIB and PI lines each drive a shifter's 7 x 7 um edge kick and about 50 fF of drawn wiring, from a 4 um PMOS (PIB) and a 2 um PMOS (up_b), and the b foot that pulls top_b down, level_shifter XM8, was 2 um. At VDDIO 3.6 V the pad then falls 1.8 V to its 50% point instead of 1.5 V, at 0.72 V/ns with ncode 6, because the pull-down code follows ring_n and the VDD class and not VDDIO.

## Attempts

Each was a what-if on the extracted netlist of commit 97b0735, with the device widths (and their junction areas) scaled in the netlist and the drawn wiring unchanged, run through the decks of core_fall_stages (ss, 1.62 V, 3.6 V, 70 C, codes 6 and 7) and core_stress (ff). These netlists were made by hand for the comparison and are not kept, so only the last row of the table below can be run again from a commit:

| Change | Fall delay | Rise delay | core_stress at ff |
|---|---|---|---|
| none | 7.50 ns | 5.92 ns | 2.162 V, level_shifter XM19 |
| predriver XM22 and XM23 doubled, PIB pull-ups 8 um, PI pull-downs 7.5 um | 6.83 ns | 6.01 ns | |
| both shifter feet, XM4 and XM8, 6 um | 6.86 ns | 5.49 ns | |
| the predriver change and XM8 6 um | 6.30 ns | 6.03 ns | 2.175 V, level_shifter XM54 |
| the same without the PI pull-downs | 6.27 ns | 6.01 ns | 2.178 V, level_shifter XM19 |
| the same without the PIB pull-ups | 6.68 ns | 6.00 ns | 2.173 V, level_shifter XM54 |

Widening the a foot XM4 as well advances the pull-up's turn-on on the rising edge, so it was left at 2 um. Raising the pull-down code at the VDDIO high class was not run. Estimated from the fall slew's ratio at codes 6 and 7, it would shorten the pad's own fall by about 0.4 ns at ss, but it needs a refit of the code table, and the release chain alone gives the margin.

## Fix

Only the devices of the release path are widened, so the pull-up's turn-on on the rising edge is not advanced: predriver XM22 4 um, XM23 6 um, the PIB pull-ups XM33, XM45 and XM57 8 um, and level_shifter XM8 6 um. The drawn core follows them, with zero DRC errors and a netgen match.

The whole signoff run of commit a466bc7 on a clean clone (`.ci/run`, which runs `make test`) gives these figures on the driver bench, extracted core, against the runs of commit 97b0735 above:

| Row, conditions | Before | After |
|---|---|---|
| delay_low_vdd_hot, ss, 1.62 V, 3.6 V, 70 C | 7.546 ns | 6.30 ns |
| delay_low_vdd_hot, tt, 1.62 V, 3.6 V, 70 C | not finished | 6.29 ns |
| delay_low_vdd_cold, ss, 1.62 V, 3.6 V, 0 C | 7.18 ns | 5.98 ns |
| delay_low_supplies_hot, ss, 1.62 V, 3.0 V, 70 C | 7.144 ns | 5.97 ns |
| delay at the five corners | | 4.61 to 5.67 ns |

Other figures, before and after, extracted core; core_fall_stages and core_stress were run with `signoff sim signoff/jarrah.toml` on the cores of commits 97b0735 and a466bc7, the power-up bench as below:

| Case | Before | After |
|---|---|---|
| falling-edge gate margin at code 7, ff, core_fall_stages | 0.07 ns | 0.22 ns |
| core_fall_stages, tt, 1.62 V, 3.6 V, 70 C, codes 5 and 6 | 7.29 ns | 6.19 ns |
| core_fall_stages, ss, 1.62 V, 3.6 V, 70 C, codes 6 and 7 (PI2, OFF2, NG2) | 1.45, 3.57, 4.43 ns | 0.87, 2.38, 3.20 ns |
| core_stress, ff (row stress_settled) | 2.162 V | 2.177 V |
| core_stress, sf, 0 C, 3.6 V (row stress_window) | 2.222 V | 2.222 V |
| powerup, ff, VDDIO first (row stress_powerup), over several orders of the netlist's capacitors | 2.356 to 2.367 V | 2.342 to 2.378 V |

The power-up figures are from `signoff sim signoff/jarrah.toml powerup --corner ff --at vddio_first=1 --at vref_absent=0` on each core as built and with its extracted capacitors sorted by their nodes in a copy of the netlist, ascending and descending, and from the whole signoff runs of commits a466bc7 and d790a24. The figure moves by up to 35 mV with nothing but the order of the capacitors, which Magic does not keep from one extraction to the next. Taken in the same order, the change moves it by 2 and 9 mV.

The faster PIB edge kicks a quiet PIB line 40 mV under ground through the 8 um pull-up's gate-drain capacitance, against a b foot held at 2.146 V by its keeper, and the wider XM8 couples its foot's fall into vdd_missing. Both add 10 to 15 mV to the shifter's worst device at ff, which stays under 2.2 V (2.185 V on level_shifter XM8 at ff, 70 C, 3.6 V, against 2.171 V before: `signoff sim signoff/jarrah.toml core_stress --schematic --corner ff --at vddio=3.6 --at temp=70`, schematic). The rising edge is 0.1 ns slower. The VSS current rises at 71 to 94 mA/ns over 100 ps at the five corners in that run, against 64 to 83 mA/ns in a run made before commit cd7c3cc, an earlier circuit; the revisions between were not compared, so this change's share is not known (the item ground_bounce stays open). The rows delay_low_vdd_hot, delay_low_vdd_cold and delay_low_supplies_hot of signoff/jarrah.toml hold the four cases above on the driver bench.

Beyond the rows, the driver bench was run with `signoff sim signoff/jarrah.toml driver --corner P --at vdd=V --at vddio=V --at temp=70` on commit a466bc7 at other crossings and at the end of the VDD class where the pull-down code can drop (extracted core, codes as calibrated):

| Process, VDD, VDDIO | Codes | Delay, core of 97b0735 | Delay, core of a466bc7 | Stress |
|---|---|---|---|---|
| fs, 1.62 V, 3.6 V | 6, 5 | 6.38 ns | 5.81 ns | 2.284 V |
| ff, 1.62 V, 3.6 V | 5, 5 | 6.71 ns | 5.67 ns | 2.256 V |
| sf, 1.62 V, 3.6 V | 5, 7 | | 5.93 ns | 2.170 V |
| ss, 1.75 V, 3.6 V (VDD class nominal) | 6, 7 | | 5.50 ns | 2.159 V |
| tt, 1.75 V, 3.6 V (VDD class nominal) | 5, 6 | | 5.52 ns | 2.169 V |
| ss, 1.62 V, 3.449 V | 6, 7 | | 6.22 ns | 2.089 V |

The comparators read VDDIO 3.449 V as the high class in that run, so the top of the nominal class was not reached. The stress at fs and ff is the same on both cores and is described in doc/failures/stress_off_unit_up_mid.md.
