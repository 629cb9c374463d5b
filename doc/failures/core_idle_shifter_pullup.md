# Level shifter PG pull-up leaking with the pad high

After the PG pull-up of the level shifter was changed to an lvt device, core_idle at ff, 70 C, VDD 1.98 V, VDDIO 3.6 V gave 12.3 uA with the pad held high (schematic). That device holds VDDIO less VPS across it while PG is low, and at 70 C the lvt device leaks about a microamp a shifter. Short lvt foot keepers in the latch had added a few microamps more, because they held each foot below the level that the cascode above it charges it to.

The PG pull-up is a regular-Vt device again (24 um by 0.15 um), and the foot keepers are the original 0.42 by 1 um regular devices. The bias divider was lengthened to 200 segments of 20 um. core_idle then gives 4.23 uA with the pad low and 3.26 uA with the pad high, and the windows 15 us apart agree within 0.5%.

Every figure in this note is from the schematic; no layout is drawn yet.
