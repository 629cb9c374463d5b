# Class read after the wrong strobe

Once the comparators compared the VDD divider after the VDDIO taps, the driver bench still read the VDDIO class from the comparator latches at the end of the record, which by then hold the VDD class. The crossing at ss, VDD 1.98 V, VDDIO 3.0 V, 0 C read class 2 against VDDIO's class 0 and reported a class error of 2 (driver bench, schematic), while the controller had used the right class.

The bench now finds the two comparator strobes after reset release, reads the VDDIO class 1 ns before the second strobe and the VDD class at the end, and counts an error in either class against the supplies of the run, with guard bands of 60 mV on VDDIO and 30 mV on VDD around each boundary. The same crossing then reads VDDIO class 0 and VDD class 2, with no error.

Every figure in this note is from the schematic.
