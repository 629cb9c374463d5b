# Bench run times in the whole signoff run

## What failed

The whole signoff run of commit 611fd93 on a clean clone ended SIGNOFF FAIL after 2900 s. The driver bench at tt had not finished after its 20 minutes, so every row on it gave no value. Alone on an idle machine the same bench took about 10.5 minutes (104,318 time points at tt). In the whole run both configurations start together and signoff fills every core, so a bench's wall time is about twice its CPU time.

The cost came from the step ceilings and from a clock, not from the circuit.

| Bench | Cause | CPU per run before |
|---|---|---|
| driver | `.tran 50p` made 50 ps the largest step, so the step sat at 50 ps between edges for 4.7 us | 10.5 min at tt |
| powerup | the bench clock ran for all 40 us while reset was held, which held the step near 0.7 ns | 8 min a supply order |
| vclass | each VDD trial re-read the circuit (alterparam and reset), every 14 ns compare ran at a 10 ps ceiling, and a bisection on operating points that no row reads ran as well | 44 s a sample, 80 samples |
| core_stress | the 20 us hold ran at a 1 ns ceiling | 4 min a corner, 13 runs with the planted fault |
| layout_core_slew | a 20 ps ceiling for 2.06 us | several minutes a corner |
| det_stress | a 20 ps ceiling for 4 us | 2.6 min a corner |

## Fix

Each deck sets a ceiling that the edges never reach, and the solver's error control takes the step down through each edge. Every change was checked against the earlier ceiling on the same netlist.

| Bench | Change | Same figures | CPU per run after |
|---|---|---|---|
| driver | KLU, 1 ns ceiling | slews within 0.2%, delay equal to 1 ps, stress 2.138 against 2.140 V (tt, runs made before commit 6f3a3f8) | 5.6 min at tt |
| powerup | one clock pulse before the ramps, 20 ns ceiling | stress 1.922 and 2.116 V against 1.922 and 2.117 V (tt, runs made before commit 6f3a3f8) | 7 to 9 s |
| vclass | sources altered in place, 100 ps ceiling, no operating-point bisection | boundaries within one bisection step (tt, 2 samples, run made before commit 6f3a3f8) | 8 s a sample |
| core_stress | 10 ns ceiling in the hold; the edges keep their 5 ps breakpoints | 2.1972 V at ff either way | about 1 min |
| layout_core_slew | KLU, 1 ns ceiling | 0.698 and 0.699 V/ns at tt (run made before commit 6f3a3f8) | 45 s |
| det_stress | 100 ps ceiling | 2.15344 against 2.15336 V at ff (runs made before commit 6f3a3f8) | 35 s |
| idle | KLU, 50 ns ceiling | 4.499 and 5.489 uA either way (ff, 70 C, run made before commit 6f3a3f8) | 6.4 min |

det_ring and det_class keep their 10 ps ceilings, because their stress figure must resolve the rings' 30 ps spikes.

## Driver bench time-out on a loaded machine

With the shifter bias cell pbias in the core, a driver bench run takes about 14 minutes of CPU (ss, 1.62 V, 3.0 V, 70 C, core of commit 97b0735, ngspice's own count: 37,825 time points, 26% of them rejected, 840 s of analysis). About two thirds of it is the calibration, where the two rings set the step, and 74% of the analysis is device evaluation. With eight or more runs sharing the machine, runs at tt and ss on the core of commit 97b0735 and at ff on that of commit a466bc7 did not finish within the bench's 20 minutes (`signoff sim signoff/jarrah.toml driver`), so the bench now has 40. `.options bypass=1` cut the same run to 160 s, but the pad never switched, so the option is not used. The nine driver runs of the whole signoff run of commit d790a24 took 125 minutes between them, and that run took 55 minutes and 340 CPU-minutes in all on eight cores, over the 30 minutes and 150 CPU-minutes that CI aims at.
