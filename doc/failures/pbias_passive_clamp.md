# pbias clamp referred to VN

With VDD or VREF absent the sink of pbias is off, and the lvt diode and the drop resistor pull VPS up towards VDDIO. In pbias_powerup with the bleed resistor left out (sf, fs and ff, VDDIO 3.0 and 3.6 V, 0 and 70 C, schematic), VDDIO less VPS fell from the 1.50 or 1.80 V that the load's split gives at the end of the VDDIO ramp to 0.34 to 0.75 V within the 1 ms of VDDIO alone, and to 0.17 V worst over the held states (fs, 70 C, VDDIO 3.0 V).

An lvt PMOS from VPS to VSS with its gate at VN (W 1, L 1, well on VPS) clamps VPS at VN plus its source-gate voltage, so VDDIO less VPS is 0.425 VDDIO less that voltage. The same runs gave 0.80 to 1.41 V with VDDIO alone, under the 1.3 V floor at 20 of 72 points, and 2.57 V of terminal stress in the cell at sf, 0 C, VDDIO 3.6 V. No clamp referred to VN or to VSS fits, because normal operation puts VPS as close as 0.12 V under VN at fs, 70 C, VDDIO 3.6 V, while the floor at VDDIO 3.0 V needs VPS held 0.03 V under VN.

The clamp is now the bleed, 29 resistor units from VPS to the sense node. With the amplifier off it completes a divider from VDDIO through the drop resistor, the diode and the sense resistor, which follows VDDIO in proportion, and in operation its current is part of the sense current that the loop sets. pbias_powerup then gives 1.40 to 2.03 V at every corner in all three supply orders, and 2.077 V of stress at most.

Every figure in this note is from the schematic, since no layout is drawn yet.
