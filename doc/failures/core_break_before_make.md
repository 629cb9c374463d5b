# Both stacks on together on the falling edge

On every falling edge at tt both stacks conducted together for about 1 ns, 1.87 pC at tt and 2.31 pC at ff, code 4 (core_slew, schematic), because the pull-down turned on 0.65 ns after DIN while the shifter released the pull-up only after 1.7 ns. The pull-down current also rose at 161 mA/ns at tt and 275 mA/ns at ff over 100 ps.

The shifter now releases PG faster, because its PG pull-up is driven from a top node at VPS plus a threshold. The predriver's delay line carries gate loads (2 by 2 um on delay1, 1 by 1.5 um on delay2 and delay3), and the last NG inverter of each segment has a weak PMOS, so NG rises over about a nanosecond. core_slew at the corners and crossings run (schematic) then gives at most 0.11 pC of overlap charge on a fall (fs, 70 C, VDDIO 3.0 V, code 7) and 0.003 pC elsewhere, and 20 to 49 mA/ns on VDDIO and 33 to 53 mA/ns on VSS over 100 ps. The gate margin on the rise is 0.42 to 1.76 ns. On the fall it is 0.12 to 0.66 ns at VDD 1.62 V but only -0.01 to 0.22 ns at VDD 1.98 V, where the delay line is fastest, so the margin there is not yet met.

Every figure in this note is from the schematic; no layout is drawn yet.
