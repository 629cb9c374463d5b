# Level shifter output foot rises above 2.2 V at power-up

The core_powerup deck at ff (VDD 1.98 V, VDDIO 3.6 V, 0 C, OE low, pad at high impedance) gave 2.26 V with VDDIO first and 2.25 V with VDD first, on the output switch of every level shifter and on its foot keeper. With IN low, the 60 um lvt cascode of the output branch leaks more into out_foot than the 0.42 um by 1 um PMOS keeper can return to VSS, so out_foot settles above VP plus one threshold.

This failure is open. The likely fix is a regular-threshold NMOS cascode (bulk on its source) on the output branch, which leaks far less at the same width, or a shorter keeper. Either change needs the stress, power-up and idle decks rerun.

With the pull-up cascode n-well moved to VDDIO, the same deck gives 2.26 V with VDD first and 2.27 V with VDDIO first, still on the output switch and foot keeper of the shifters.

The cause was the foot keeper rather than the cascode alone. While VDDIO ramps, out_center follows it and charges out_foot through the drain junction of the output-branch cascode, and at 0 C only the keeper discharges the node. A regular keeper starts to conduct only near VP plus 0.7 V. The keeper on out_foot (level_shifter XM14) is now an lvt PMOS, 2 um long, and the output-branch cascode (level_shifter XM17) is regular threshold. The same deck now gives 2.13 V with VDD first and 2.14 V with VDDIO first at ff, and 1.98 V and 1.99 V at tt. The peak has moved to the latch switches and their foot keepers (level_shifter XM4, XM12). This failure is closed.

Every figure in this note is from the schematic; no layout is drawn yet.
