# Bandwidth bench spent its time in operating points

The bandwidth bench took 11.5 CPU-minutes at slow_cold on this machine and past 20 minutes on a slower one.
Each of its 16 AC points started with an operating point of the whole front end, and every one needed true
gmin stepping, 40 s each, because of the 19 comparators' held latches.

Cause: ngspice solves each operating point from scratch. A nodeset on every slave latch did not help.

Fix: one operating point near mid-scale (with KLU, about 20 s), printed whole, becomes a nodeset on every
node of the AC deck. Points up to 8 LSB away then converge with no gmin stepping, and the bench takes about
3.4 minutes at slow_cold. KLU cannot be used in the AC deck, because ngspice runs out of memory with KLU and
any nodeset.
