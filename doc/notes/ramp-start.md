# Ramp lost its step at the start and its operating point when hot

With the averaged core, the trim DACs and the bias block's PTAT output in the converter, the ramp deck
stopped in two ways. At tt the transient gave up with 'timestep too small' 60 ps after the start, in the
bias core's Nx = 1 device. At slow_hot and fast_hot no operating point was found at all: dynamic and true
gmin stepping and source stepping failed, and the node voltages went to NaN.

Cause of the first: the Gear integrator at a 10 ps step limit, not the circuit. On 1.5 ns runs of the same
deck, Gear at a 5 ps limit and the trapezoidal rule at 10 ps both ran through at every corner, and Gear at
10 ps with reltol = 1e-4 stopped at 36 ps in a core device instead.

Cause of the second: the npn13G2 model at 105 C, whose first Newton step is singular in every device (see
the note on the front end's operating point at 105 C).

Fix for the first: the ramp runs under the trapezoidal rule at the 10 ps limit. The whole ramp at tt and at
slow_cold then gave every code in order, in 18,423 and 18,321 accepted steps (12.0 million npn13G2-steps
with 654 devices, against 18 million before), from `signoff sim` runs of the ramp on commit 8a7003c.

A first try at the second took the operating point at 105 C from a transient from zero (ngspice's optran,
100 ps steps over 300 ns), which finished without an error. It was wrong: the bandgap sat at 0.85 V
against 1.048 V at slow_hot, and at 1.072 V against 1.036 V at fast_hot, because the bias core had not
settled in 300 ns. The ramp then lost 100 of its 128 words at slow_hot and one code at fast_hot, at 166 and
386 mW. Longer optran runs at 1 to 100 ns steps stopped with 'timestep too small'.

Fix for the second: the ramp became a command bench (quafold/ramp.py) that runs the same deck and, where
the operating point is not found, runs it again with other shunts from every node, as every other bench of
the converter does.

Status: worked round in the held-back averaged core only. It describes the held-back averaged core (note on the averaged core held back from the converter), not the converter as it stands.
