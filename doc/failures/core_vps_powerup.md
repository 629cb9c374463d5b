# VPS dragged up by a VDDIO ramp

In core_powerup at ff (schematic, 10 us ramps), the first load device of the VPS string saw 3.17 V from gate to source in both supply orders. VPS was decoupled to VDDIO alone, so a VDDIO ramp carried it up with VDDIO, and the load, which draws a few tens of nanoamps, could not pull it down within the ramp. With the capacitance to VSS alone, VPS stayed low and the clamp on the output branch saw 3.13 V, because the diodes charge the capacitance slowly too.

The capacitance is now split 3:4 to VDDIO and VSS, so that a ramp starts VPS near 0.43 VDDIO and the diodes and the load settle it. core_powerup then gives 2.07 V worst at ff and 1.86 V at ss, in both orders.

Every figure in this note is from the schematic; no layout is drawn yet.
