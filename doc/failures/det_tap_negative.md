# string taps below ground when EN fell early

In det_stress at ss with VDD 1.98 V, VDDIO 3.6 V and 0 C (schematic), the dummy XMDUMMYLOW of compare_select saw 2.271 V from gate to source 258 ns after EN fell, and XMDUMMYHIGH 2.270 V. The bench drops EN 1.8 us after raising it, when the taps have reached only 0.78 V and 0.65 V. The string pull-down then takes string_top from 3.6 V to 0 V in about 50 ns. The diodes form a capacitive ladder in which each node falls by its own share of that step, and the taps, whose comparator input capacitors are cut off by the PMOS switches below about 0.8 V, went to -0.29 V. The dummy's gate is at VDD while SELECT is low, so it saw VDD plus that undershoot. With settled taps the same fall leaves them near 0 V, which is why det_class, whose taps start settled, never showed it.

Each tap now has an nfet_01v8 of 0.42/0.15 um to VSS (XMHIGHDOWN, XMLOWDOWN), gated by shift_foot_a like the string pull-down, so both taps are held at 0 V with EN low and stay within a few millivolts of it while string_top falls. A 0.42/1 um device kicked the taps to -0.15 V with its own channel charge when EN rose, which put 2.13 V on the dummies (a shortened det_stress with EN high for 0.8 us, same conditions), so the pull-downs are short. With them, det_stress in the first case gives 2.014 V on XMDUMMYLOW. Their off leakage of about 0.1 pA lowers the taps by 2.7 mV at sf and 0 C, where the string current is only tens of picoamperes, and by well under a millivolt at sf and 70 C, ff and 70 C and fs and 0 C (operating point at VDD 1.8 V and VDDIO 3.3 V). It also slows the last millivolt of settling: det_settle at sf, 0 C and VDDIO 3.0 V gives 36.5 ms against 35.0 ms without the pull-downs, inside the 40 ms reset time. The taps end 3.9 mV lower in that run. In vclass at tt (16 samples) the mean VDDIO boundaries move by under 3 mV, within the change of the mismatch draw.
