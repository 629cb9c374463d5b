# VPS stand-in that followed VDD

## What failed

The first bench stand-in for VPS drew its sink current from a VDD reference (a resistor from VDD into an NMOS mirror). Its drop VDDIO less VPS then moved with VDD: against the law of 1.28 V plus one lvt PMOS diode it was 0.33 V high at sf, 1.98 V, 3.6 V, 0 C and 0.06 V low at fs, 1.62 V, 3.6 V, 70 C (operating point of the stand-in alone). With the clamp window at VDDIO 3.6 V only 0.37 V wide, such a stand-in would have judged the shifter on a bias that pbias never gives.

## Fix

The sink is now one NMOS threshold across a resistor (benches/vps_standin.spice), and the drop resistor was set against the ideal law. The drop then stays within 0.03 V of it at tt, at sf, 1.98 V, 3.6 V, 0 C and at fs, 1.62 V, 3.6 V, 70 C, and VDD moves it by about 0.06 V at sf, 0 C. Its current is 0.15 uA from VDDIO and 0.06 to 0.13 uA from VDD, which the idle figures of the benches include.
