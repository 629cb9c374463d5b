# Driver bench at the crossings on the schematic core

`make crossings` ran every bench with `--schematic`, and all 28 driver runs of the run of commit 20b5b6c (runs made before commit 744d1cf) failed with "no writable vector found". The driver bench's save list names the output stage's device currents by their extracted names only, because a device current that a run lacks voids the whole write, so the deck can write its raw file only on the extracted core. The old record therefore held no driver figure at any crossing.

The driver bench and core_stress now run the extracted core in `make crossings`, as their rows are judged, and the detector benches keep the schematics. Each run's raw files are deleted once its figures are read, since the extracted runs filled /tmp once. The record states which benches ran extracted and names its run folder and commit.
