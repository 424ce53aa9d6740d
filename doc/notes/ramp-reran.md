# Ramp ran twice and timed out

The first ramp at tt finished its transient in 17 minutes with every code in order, then ran past the
30-minute limit without printing its figures.

Cause: ngspice in batch mode ran the deck's .tran again after the control block had run it, and the second
run stalled in the co-simulation, which cannot restart its Icarus process.

Fix: the control block ends in quit. The same run showed plain sparse LU at 13 s a nanosecond, so the ramp
uses KLU, which needs rshunt = 1e9 to get through the operating point and takes a third less time a step.
