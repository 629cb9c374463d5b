# Stress read from an interpolated output grid

The whole-driver benches wrote their raw files with `.options interp`, which resamples every vector onto the transient's 50 ps output step. A coupling spike of 20 to 40 ps on the predriver's delay line then read anywhere from -0.12 to -0.36 V, depending on where the grid fell, so the stress row read low.

The benches now write the solver's own time points. On the same first-cut circuits the driver bench at ss (1.62 V, 3.0 V, 0 C) read 2.016 V on the grid and 2.072 V on the solver's points, and the raw file grew only from 82,000 to 88,487 points, because the solver already takes short steps on every edge. The tt run on the solver's points reads 2.171 V. The stress log now lists every device above 2.2 V and the worst device of each block, rather than one device.

Every figure in this note is from the schematic (driver bench through signoff sim, first-cut cells).
