# Ramp lost its step at the start and its operating point when hot

With the averaged core, the trim DACs and the bias block's PTAT output in the converter, the ramp deck
stopped in two ways. At tt the transient gave up with 'timestep too small' 60 ps after the start, in the
bias core's Nx = 1 device. At slow_hot and fast_hot no operating point was found at all: dynamic and true
gmin stepping and source stepping failed, and the node voltages went to NaN.

Cause of the first: the Gear integrator at a 10 ps step limit, not the circuit. On 1.5 ns runs of the same
deck, Gear at a 5 ps limit and the trapezoidal rule at 10 ps both ran through at every corner, and Gear at
10 ps with reltol = 1e-4 stopped at 36 ps in a core device instead.

Cause of the second: not found yet. It is the whole converter's Newton solution at 105 C from a cold
start. The same deck converged without the trim DACs, or with NB and NPTAT from ideal sources. The bias block alone converges
at every corner even when forced through gmin stepping, and so does one DAC with its bias. Nodesets on the
bias core's nodes made tt fail as well, as they did before.

Fix for the first: the ramp runs under the trapezoidal rule at the 10 ps limit. The whole ramp at tt and at
slow_cold then gave every code in order, in 18,423 and 18,321 accepted steps (12.0 million npn13G2-steps
with 654 devices, against 18 million before), from `signoff sim` runs of the ramp on commit 8a7003c.

A first try at the second took the operating point at 105 C from a transient from zero (ngspice's optran,
100 ps steps over 300 ns), which finished without an error. It was wrong: the bandgap sat at 0.85 V
against 1.048 V at slow_hot, and at 1.072 V against 1.036 V at fast_hot, because the bias core had not
settled in 300 ns. The ramp then lost 100 of its 128 words at slow_hot and one code at fast_hot, at 166 and
386 mW. Longer optran runs at 1 to 100 ns steps stopped with 'timestep too small'. The transient start was
taken out again, since a bias point that is wrong and reports no error is worse than a run that fails.

Status: open at 105 C. The cause in the circuits is being looked for.
