# Output foot of the edge-kick shifter at power-up

The power-up bench, which now holds each one-supply state for 1 ms, gave 2.358 V on level_shifter XM18 of xshifter2 at ff with VDDIO first, 20.8 us into the run while VDD is still absent (whole signoff run of commit 107008d, extracted core). With VDD absent the shifter's OUT rises to VDDIO and out_center with it, and the charge that the output cascode XM17 and the diode XM59 pass lifts out_foot to about 2.2 V, above the level at which the keeper XM14 (lvt, 0.42/2 um, gate at VP) holds it, 1.93 to 1.97 V once settled. The revision before the edge-kick shifter, with out_center on XM17's drain directly and XM18 at 4 um, gave 2.196 V in the same case (commit cd7c3cc).

No fix has been run. A stronger XM14 conducts in normal operation at fast PMOS and 70 C, where out_foot sits close to its level (doc/failures/shifter_io_high_fast_pmos.md), so the candidates are a capacitor from out_foot to VSS, which damps the lift, or a keeper referred to VN less a threshold. The rows stress_powerup and stress_powerup_no_reference stay open in signoff/pending.
