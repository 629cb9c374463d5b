# calibration ended after the first data edge

The first controller with the VDD class waited 16 cycles after raising compare_select before the second strobe, because the divider was 36 segments of 4.9 kOhm (a 21 kOhm source into the 2 pF comparator input). Calibration then took 1.57 us (ctl_cosim, tt), inside the 2 us row, but the driver bench releases reset at 100 ns and sends its first data edge at 1.62 us, so output_enable rose after it. The driver bench at tt (schematic) counted 7 bit errors and a 123.6 ns delay on its first edges.

The divider segments are now 0.69/3.5 um res_high_po of about 2.2 kOhm, so the source is about 10 kOhm plus the input switch, and the controller strobes 10 cycles (200 ns) after compare_select rises. Calibration takes 1.41 us (ctl_cosim, tt), so the codes are latched at 1.51 us in the driver bench. det_class, which sequences the compares as the controller does, reads the comparator input within 2.4 mV of the divider tap at the second strobe at ss with VDD 1.98 V and 0 C, where the step from the VDDIO tap is largest, and within 0.4 mV at the other corners run. The divider draws 25 uA at VDD 1.98 V while string_enable is high, which is during reset and calibration only.
