# Ring check lost the bias core in a long sweep

In the whole signoff run of commit be110d2 the planted ring fault was caught at tt and fast_hot (3.7 and
3.0 mV against 0.5 mV) but the patched copy's ring bench stopped at slow_cold and slow_hot, where its DC
sweep from x = 32 down to 12 lost the bandgap's Nx = 1 device at x = 26.5 and 24. A run that stops is no
catch, so the fault check failed.

Cause: the same hazard as the linearity seeds: away from the operating point that the nodesets guide, the
bias core inside the whole converter can fall out of Newton's reach.

Fix: the ring check takes five points from x = 32 to 30. The clean design meets the row at all four corners
and the patched copy misses it at all four (1.45, 1.73, 0.84 and 1.13 mV at tt, slow_cold, slow_hot and
fast_hot), in runs of `signoff sim` at each corner. The bias core's convergence itself is still open.
