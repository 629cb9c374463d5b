# enable shifter switch at the aim when EN falls

In det_class at ff and 70 C (VDDIO 3.6 V, schematic) the enable shifter's switch XMSHNb saw 2.153 V from gate to drain as EN fell, and 2.154 V at ff with VDD 1.62 V and 70 C. While EN is high, XMSHNb is off and its foot, shift_foot_b, is charged by the leakage of the wide cascode XMSHNCb until it sits near VN, 2.09 V at VDDIO 3.6 V. When EN falls, the local inverter's own gate-drain charge pulls enable_b a few tens of millivolts below VSS before it rises, which adds to that rest level.

Larger foot capacitors (10 x 10 um instead of 6 x 6 um) changed the figure by 0.1 mV, which showed that the foot itself is not kicked, and they were taken back. A pfet_01v8 of 1/1 um on enable_b, with source, drain and bulk on VDD, is inverted while enable_b is low and holds it against the undershoot. The same runs now give 2.144 V and 2.145 V on XMSHNb, under the 2.15 V aim by only a few millivolts, and 2.127 V and 2.129 V with the bias divider that sets VN at 0.575 VDDIO. The rest level near VN is the same budget as the pull-up cascode's static 2.09 V, and a further cut would need the foot held below VN while the switch is off, for example by a leaker like the string pull-down's, whose current would then flow while the string is on.

Two cases of det_stress (schematic, bias divider at VN = 0.575 VDDIO) stay above the aim and below the 2.2 V limit. At ff with VDD 1.62 V and 70 C, XMSHNa sees 2.162 V from gate to drain as EN rises, because shift_foot_a rests near VN while EN is low and the buffer that drives EN undershoots VSS at its own input edge. At ff and 0 C, XMTOPC sees 2.153 V from drain to source 6 ns after EN rises, while switch_mid has reached VDDIO and string_top still charges. Neither is fixed.

Both cases are now under the aim. The foot leakers of the note on the enable shifter foot above VN at 70 C hold shift_foot_a below VN, and the precharge of the note on the top switch cascode overstressed while the string charged lifts string_top before XMTOPC conducts.
