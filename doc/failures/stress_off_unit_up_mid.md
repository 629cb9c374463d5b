# Off pull-up units' switches on a pad fall with VDDIO at 3.6 V

## What failed

The driver bench at ss, VDD 1.62 V, VDDIO 3.6 V, 0 C, which the row delay_low_vdd_cold runs, puts 2.219 V drain-source on output_stage XM31, the switch of pull-up unit 5, 6 ns after the output enable (whole signoff run of commit d790a24, `.ci/run`, extracted core). The core of commit 97b0735 gives the same 2.219 V there (`signoff sim signoff/jarrah.toml driver --corner ss --at vdd=1.62 --at vddio=3.6 --at temp=0`), so the falling-edge change of commit a466bc7 did not cause it. The driver bench at VDD 1.62 V, VDDIO 3.6 V, 70 C shows the same mechanism on every fall that follows a long high pad, at fs and ff: 2.284 V and 2.256 V drain-source on the switches of the off units and 14 devices above 2.2 V (output_stage XM13 the worst), against 2.283 V and 2.256 V with 14 devices on the core of commit 97b0735 (`signoff sim signoff/jarrah.toml driver --corner P --at vdd=1.62 --at vddio=3.6 --at temp=70` on commits a466bc7 and 97b0735). At sf, ss and tt there, and at ss and tt with VDD 1.75 V, the same bench stays at 2.150 to 2.179 V. The stress row runs the driver bench at the five corners only, so no row judges these cases.

## Cause

At the enable: until the output enable the pad floats at about 1.93 V, and each off unit's up_mid follows it through its cascode. When the enable rises with DIN low, the pull-down takes the pad to ground in about 3 ns, and the off units' up_mid nodes are dragged down with it to about 1.38 V, where the up_mid keeper (an NMOS follower from VDDIO with its gate at VN) catches them at VN less its threshold. At slow NMOS and 0 C that threshold is largest, so with VDDIO at 3.6 V the off switch holds 3.6 V less 1.38 V. up_mid then recovers through the switch's leakage (1.43 V 90 ns later). The figures are from the waveforms of that run (PAD, up_mid5, VN and VP of driver_top).

| Time after the enable | PAD | up_mid5 | XM31 drain-source |
|---|---|---|---|
| 0 ns | 1.93 V | 1.93 V | 1.67 V |
| 4 ns | 0.22 V | 1.45 V | 2.15 V |
| 6 ns | 0.00 V | 1.38 V | 2.22 V |
| 90 ns | 0.00 V | 1.43 V | 2.17 V |

On a fall after a long high pad the off units' up_mid nodes start at VDDIO and are dragged down the same way, to about 1.32 V at fs, 70 C (up_mid2 with pcode 5, from 3.60 V 3 ns before the pad's fall to 1.32 V at its end), while their switches hold VDDIO on their sources.

It is of the same family as the miss of stress_window, the first rise after a settled low pad at sf, 3.6 V: a middle node of an off stack that an edge drags past the level its keeper holds.

## Fix

None yet; the cases stand in signoff/pending as stress_off_unit_up_mid. A keeper that holds up_mid a fixed drop below VDDIO, rather than a threshold under VN, could remove it; it was not tried, and its idle current would count against the 6 uA row.
