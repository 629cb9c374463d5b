# string pull-down crowbar current overstressed its cascode

In det_class at ff (VDDIO 3.6 V, 0 C, schematic) the string pull-down cascode XMDOWNC saw 2.16 V from drain to source about 25 ns after EN fell. shift_foot_a, which gates the pull-down switch XMDOWN, starts to rise about 20 ns before the top switch has turned off. The pull-down then draws current from VDDIO through the top switch, string_top stays near 3.59 V, and the cascode's source falls to 1.41 V, well below VN less one threshold.

XMDOWN is now 0.42/4 um instead of 0.42/2 um and XMDOWNC 6/0.5 um instead of 2/0.5 um, so the crowbar current is smaller and the cascode carries it close to its threshold. A longer switch alone (0.42/6 um) coupled down_foot up to 2.16 V through its own gate while it turned on, so down_foot now carries a 6 x 6 um cap_mim_m3_1 (CDOWN). In the same run XMDOWNC now sees 2.12 V and the largest detector device voltage is 2.12 V (the enable shifter cascode XMSHNCa, whose middle node EN couples 30 mV below ground).

With the string on and its pull-down off, down_foot is charged by the cascode's own leakage until it sits within a few millivolts of VN, which is 2.09 V at VDDIO 3.6 V. Any kick on XMDOWN then went past the aim: det_class at ff with VDD 1.62 V, VDDIO 3.6 V and 70 C gave 2.21 V gate-drain on XMDOWN when EN fell. An off nfet_01v8_lvt of 2/0.15 um (MLEAK) now leaks from down_foot to VSS, far more than the regular-threshold cascode does at zero gate drive, so down_foot rests below VN and XMDOWN is no longer among the devices above 2.08 V in that run. Its current reaches string_top through the top switch while the string is on, which moves the taps by well under a millivolt, and it draws nothing while the string is off because string_top is then at 0 V.
