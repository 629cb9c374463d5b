# Level shifter latch fighting its input

## What failed

On a rising edge the shifter's output pull-down XM18 (4 um) turns on with PI, while the PG pull-up XM15 (48 um) stays on until top_b has risen. top_b is charged only by the b-side latch PMOS XM5 (2.4 um), which also drives XM15's gate, and XM5 starts only once the a side has pulled top_a down against XM1. In core_slew at fs, 1.62 V, 3.6 V, 70 C, code 4 (schematic), PI to PG at mid-swing took 1.90 ns. For about 1.2 ns of it XM18 carried 1.48 mA against 1.3 mA in XM15, and PG moved by 0.2 V.

## Fix

Each latch top node now gets an edge kick, a 10 x 10 um MIM capacitor from the opposite input (C15 from IN to top_b, C16 from INB to top_a). When PI rises top_b is lifted by about 0.6 V at once, so XM15 and XM1 start turning off before the stacks pull, and when PI falls top_b is pushed down, which turns XM15 on early and releases PG sooner. With the fight gone XM5 is 4.8 um and XM18 8 um. PI and PIB each carry 0.2 pF more, so the predriver's PIB NAND pull-downs are 4 um (2 um before), the PI inverters 3 and 8 um (2 and 4 um) and the driver of up 3 and 6 um (2 and 4 um).

The kick caused a second failure. When an edge came before top_a had returned to VDDIO (the 2 ns pulses of core_stress), the kick took top_a about 1 V under its clamp level, and XM1, XM5 and the keeper XM9 of xshifter1 reached 2.612 V at sf, 1.62 V, 3.6 V, 0 C (core_stress, schematic, VPS from an ideal stand-in of 1.28 V plus an lvt diode). XM1 is now 2.4 um, so top_a recovers within the pulse, and the top-node keepers XM9 and XM10 are 1/0.5 um (0.42/1 um before), so they catch a kicked node at VN less a threshold. The same case then gives 2.134 V.

## Result

| Stage, core_slew code 4, schematic, VPS from the bench stand-in after | Before | After |
|---|---|---|
| PI to PG at mid-swing, fs, 1.62 V, 3.6 V, 70 C | 1.90 ns | 0.63 ns |
| PI released to PG at VDDIO less 0.35 V, same case | 1.18 ns | 0.87 ns |
| DIN to PI, rise and fall, same case | 0.29 and 0.29 ns | 0.43 and 0.55 ns |
