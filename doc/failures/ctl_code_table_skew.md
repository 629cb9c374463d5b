# pull-up code from count_p alone missed at the skewed corners

A first fit of the pull-up table, on the driver core before its pull-up drive was revised, took pcode from count_p alone, with one row of thresholds for each VDDIO and VDD class (benches/code_table.py on det_count, core_unit and ctl_slew runs of the schematic over tt, ss, ff, sf and fs, VDD 1.62 to 1.98 V, VDDIO 3.0 to 3.6 V, 0 and 70 C). Its slew model predicted 0.40 V/ns rising at sf, VDD 1.98 V, VDDIO 3.0 V, 0 C and 1.45 V/ns at fs, 1.62 V, 3.45 V, 70 C, 116 of 840 edge cases outside 0.6 to 1.0 V/ns. ring_p's fast edges are NMOS pull-downs, so its count rises with NMOS speed. At sf (fast NMOS, slow lvt PMOS) count_p reads a faster PMOS than the pull-up sees, and at fs a slower one.

The controller now looks pcode up from count_p + 28/16 (count_p - count_n), which removes most of the NMOS part (the N/P count ratio is 1.33 to 1.46 at sf, 1.04 to 1.08 at tt and 0.84 to 0.87 at fs over the grid). The weight and the thresholds are chosen together by the fitting script, which assigns codes per class by dynamic programming at the least cost, where a miss of the 0.6 to 1.0 V/ns window costs far more than a distance from 0.8 V/ns. On the same runs the model then gives 0.48 to 1.02 V/ns rising and 0.62 to 1.00 V/ns falling, with 30 of 840 edge cases outside 0.6 to 1.0 V/ns.

Two causes remain, and neither is in the table. At sf and ss with VDDIO 3.0 to 3.14 V and 0 C, code 7 gives only 0.47 to 0.58 V/ns rising (ctl_slew, sf, VDD 1.98 V, 3.0 V, 0 C: 0.475 V/ns), because the pull-up runs out of drive. The unit pull-up current rises with temperature (core_unit, tt, VDD 1.74 V, 3.3 V: 6.07 mA at 0 C, 6.50 mA at 70 C) while both ring counts fall (111 to 103), so the counts cannot tell a hot part from a slower cold one, and the nominal VDDIO class spans 3.14 to 3.45 V, over which the unit current changes by about a quarter. The nominal class at 3.45 V and 70 C therefore reaches 1.02 to 1.04 V/ns at tt and ff.

On the revised driver core (PG low level from VPS, 200 um output clamp) the same fit gives a skew weight of 20/16, and the pull-down table has one row per VDD class, because a fast part at VDD 1.62 V and a slow one at 1.98 V give the same count_n (about 115 to 121) but need codes 5 and 4. Judged with ctl_slew at the chosen codes of the 30 cases nearest the window edges and with the slew model elsewhere (170 ctl_slew runs in all, model within 12% rising and 3% falling), the table gives 0.59 to 1.02 V/ns rising and 0.62 to 0.99 V/ns falling over all 840 edge cases. Of the 20 cases outside 0.6 to 1.0 V/ns, 18 are rising edges at 0 C with VDDIO at the top of its nominal or high class (3.45 or 3.6 V, up to 1.02 V/ns), where one class spans a quarter of the unit current, and two are fs at 70 C near 3.14 and 3.45 V (0.59 V/ns).
