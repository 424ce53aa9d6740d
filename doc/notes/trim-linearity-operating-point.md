# Trimmed linearity sweeps lost their operating point at slow_cold and fast_hot

With the trim DACs on the folder outputs, the linearity bench's sweeps at the bench's own corner failed to
find an operating point under both KLU tries for 17 of 40 dies at slow_cold and fast_hot (the clean-clone
run of cd35bc3, stopped after 55 minutes). Sparse LU then took up to 8 minutes to pass or fail, and a run
could hold three such sweeps. The tester's sweeps at typical and 27 C converged.

Cause: not found in full. ngspice reports singular matrices at the thermal node and the emitter resistor of
one saturated preamp (F3's stage at x = 60) and at its tail node. Without the four trim DACs the same deck
of one failing die at fast_hot converged under KLU. We tried, on copies of four failing
decks (the diag runs):

- the bias core's nodesets from the trim bench (vbg, x, both collectors, both thermal nodes): one of two
  dies passed;
- `selft = 0` on every fine preamp, which the self-heating rule allows at 0.3 mW a device: the slow_cold
  die passed, the fast_hot die did not;
- a nodeset of 1.0 V on NPTAT: the fast_hot die passed, and two others and the slow_cold die did not;
- both of the last two together, and `itl1 = 1000`: no better.

Each change moved the failures between dies, as earlier notes found for this converter's operating points.

Fix for now: the DC sweeps leave sparse LU out of the solver ladder and take a die that KLU cannot start
straight to the slow transient sweep from a supply ramp, whose only operating point is the unpowered one.
All 20 dies at fast_hot then gave figures, in 49 to 334 CPU-s a run (lin-fh20). The operating point rule is
still open for these decks.
