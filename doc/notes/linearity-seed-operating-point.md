# Some mismatch seeds find no operating point

In the whole signoff run of commit be110d2, 6 of the linearity bench's 80 runs (tt seed 3 and slow_cold seeds
6, 9 and 15 among them) stopped at the first point, x = 32: gmin and source stepping failed and ngspice named
the bandgap's Nx = 1 device. The untrimmed DNL and INL figures in the README are taken from the other 74.

Cause: not found yet. Without mismatch the same deck converges at every corner, and the bias block alone
converges at every corner in its own benches, so the start state of the bias core under a mismatch draw
is the suspect. A nodeset on the bandgap node made matters worse at tt.

Status: open. Until it is mended these runs are printed as misses of the stretch rows, and the bench needs
them all before the trimmed rows can be judged.
