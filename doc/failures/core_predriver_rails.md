# Predriver nodes past the rails

On a fast data_b edge the predriver's delay1 node dipped 0.34 to 0.4 V below ground (2.34 V gate-source on the next PMOS at VDD 1.98 V, ss, VDDIO 3.0 V, 0 C, and 2.35 V on predriver XM4 and XM6 at ff on a 5 ps step), because the 0.42 by 0.5 um delay inverter drives only a few femtofarads and the gate-drain capacitance of its own devices coupled the edge through. The middle node of a disabled code bit's NAND stack floated at -0.23 V for a whole bit (2.21 V on predriver XM50), because the data device sat at the foot and the code device above it was off, so nothing held the node once the data device turned off.

delay1 now carries a 2 by 2 um gate load to VSS, and delay2 and delay3 carry 1 by 1.5 um loads that also set the line's delay. In every segment's NAND the code bit drives the foot device, so a disabled bit's middle node is tied to VSS and an enabled bit's middle node rests at VSS. core_slew with every node saved (schematic) gives 2.09 to 2.10 V worst on the delay line at ss and ff, VDD 1.98 V, so delay1 stays within about 0.12 V of its rails.

Every figure in this note is from the schematic; no layout is drawn yet.
