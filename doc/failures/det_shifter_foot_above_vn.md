# enable shifter foot above VN at 70 C

In det_stress at tt with VDD 1.62 V, VDDIO 3.6 V and 70 C (schematic), the enable shifter switch XMSHNa of vddio_detector saw 2.211 V from gate to drain as EN rose, and 2.201 V at fs under the same conditions. With EN low, shift_foot_a is charged by the leakage of the wide NMOS cascode XMSHNCa until the cascode's current matches the off current of the 0.42/1 um switch, which at 70 C happens at 2.145 V, 76 mV above VN. The enable buffer then undershoots VSS by 66 mV at the start of its rising edge.

Each foot now has an off nfet_01v8_lvt of 0.42/0.15 um to VSS (XMSHLEAKa, XMSHLEAKb), whose leakage holds the foot about 0.1 V below VN, as read in det_stress before EN rises: 2.042 V at tt and 1.988 V at ff with VDD 1.98 V, VDDIO 3.6 V and 70 C. The cascode then carries a few tens of picoamperes more, which is all that the leakers add to the idle current. shift_foot_a still turns the string pull-down on hard. With the precharge of string_top from EN (the note on the top switch cascode overstressed while the string charged), XMDOWN, XMSHNa and the tap pull-down XMHIGHDOWN see at most 2.113 V (det_stress at ss, VDD 1.98 V, 3.6 V and 70 C, schematic), where the foot rests highest (2.090 V) and is kicked about 25 mV up as EN rises.
