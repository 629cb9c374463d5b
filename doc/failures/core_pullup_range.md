# Pull-up out of code at the slow PMOS corners

In the driver bench at sf, VDD 1.62 V, VDDIO 3.0 V, 0 C the rise slew was 0.48 V/ns with PCODE already 7 (schematic). The level shifter pulled PG down only to VP plus one lvt threshold, so the pull-up switch saw 0.58 VDDIO less a threshold of gate-source, and its overdrive fell to about 0.43 V where the kit moves the lvt PMOS threshold by 149 mV.

The shifter's output clamp now has its gate at VPS, a bias made in each shifter from VDDIO by four lvt PMOS diodes over a long PMOS load, shared by the three shifters. PG then falls to about 2 V below VDDIO less a threshold at the slow corners. The latch clamps use VPS too, so that the PG pull-up is driven as hard. With this, core_slew at PCODE 7 (schematic, VDD 1.62 V, VDDIO 3.0 V) gives 0.80 V/ns at sf and 0.87 V/ns at ss at 0 C, and 0.76 to 0.80 V/ns at sf, ss, fs and ff at 70 C. At VDDIO 3.6 V and 0 C, PCODE 3 gives 0.69 V/ns at fs and ff. The pull-up switches were narrowed from 63 to 48 um, because the gate drive leaves the width slack and each micron loads PG and leaks.

The diode drop is not a fixed voltage. It falls by about 0.6 V from 0 C to 70 C, and it rises with VDDIO, because the load runs near its threshold and its current grows steeply with VPS. core_pg_level (schematic) gives VDDIO less VPS of 1.28 V at fs, 70 C, 3.0 V and 2.38 V at sf, 0 C, 3.6 V, so at sf and ss, 0 C, 3.6 V the clamps see 2.31 to 2.38 V from gate to source while their node sits at VDDIO, and the pull-up switch 2.16 to 2.17 V. This is not fixed yet. Shorter diodes or a floor follower from VN bring the 3.6 V case under 2.1 V, but then code 7 falls to 0.41 to 0.57 V/ns at the slow corners at 3.0 V (core_slew, schematic). The string needs a load current that does not follow VDDIO.
