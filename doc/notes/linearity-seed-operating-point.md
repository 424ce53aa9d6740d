# Some mismatch seeds find no operating point

In the whole signoff run of commit be110d2, 6 of the linearity bench's 80 runs (tt seed 3 and slow_cold seeds
6, 9 and 15 among them) stopped at the first point, x = 32: gmin and source stepping failed and ngspice named
the bandgap's Nx = 1 device. The untrimmed DNL and INL figures in the README are taken from the other 74.

Cause: numerical, not a second state of the bias core. With KLU and shunts first and sparse LU after it,
two dies still had no operating point under either solver in the clean-clone run of b1d7125: tt seed 3 and
slow_cold seed 15, both at x = 32 and both in the bandgap's Nx = 1 device. The same two decks, with the
supply ramped from zero over 10 us in a transient, settled to an ordinary state: the bandgap at 1.059 V and
1.055 V, against 1.077 V for tt seed 1. A die that starts up from zero has its operating point, so ngspice's
Newton and gmin stepping miss a point that exists.

Fix: where no solver finds the DC sweep's operating point, the bench sweeps the same deck again by a slow
transient. The supply ramps from zero over 10 us, the circuit settles for 10 us, and x then moves from
mid-scale to the low end and up to the high end at one LSB a microsecond. The rising half is taken as the
sweep. On tt seed 1, whose DC sweep converges, the slow sweep's 63 transitions lay within 0.001 LSB of the
DC sweep's, with the same DNL and INL to 0.0001 LSB. tt seed 3 then gave all 63 transitions, DNL 0.33 and
INL 0.99 LSB before trim.

In the clean-clone run of 1a5d628, where a second KLU try with 10 nS shunts comes before sparse LU, both
dies found their operating point under that try and no run needed the slow sweep. tt seed 3's transitions
then differed from the slow sweep's by +0.056 LSB at the low end to -0.058 LSB at the high end, a gain error
of about 0.18 % from the larger shunts that the best-fit line removes; DNL and INL agreed within 0.003 LSB.

Status: closed for the bias core's operating point. One run of that clean-clone run, fast_hot seed 12, gave
no figure for another reason: its transition 63 never crossed within the sweep.
