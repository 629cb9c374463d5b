# Output stacks not found behind the drain resistors

Once each pull-up cascode reached the pad through its drain resistor, `make saves` stopped on the driver bench with "no pull-up and pull-down stacks on pad". The stack finder looked for cascodes with a channel terminal on the pad, and the flattened netlist held transistors only, so the pull-up cascodes, now on up_drain, were no longer seen. The driver bench's save list came out empty and ngspice refused to write its raw file.

The flattening now also hands back every kit poly resistor, and the stack finder treats a node that a resistor joins to the pad as the pad's side of a cascode. The saves and the driver bench pass the resistors, and a test case with a drain resistor in each unit finds the same switches as the case without. The driver bench on the extracted core at tt then saves all fourteen switch currents again and reports its overlap charge and supply current rates.
