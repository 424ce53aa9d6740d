# Ramp lost its step under Gear at 10 ps

The ramp ran under Gear at a 5 ps step limit and reltol 1e-4, about 40,000 steps and 30 CPU-minutes a
corner on this machine. With reltol 1e-3 and a 10 ps limit, fast_hot stopped 60 ps into the run with
"Timestep too small" in an npn13G2 of the clock buffer. The runs at the other three corners were stopped
before their end once the method had been changed, so Gear at 10 ps was not run to the end there.

Cause: not found. The run stops before the first clock edge, while the input is still moving from
mid-scale towards the start of the ramp. The same stop was seen on the held-back averaged core.

Fix: the ramp runs under the trapezoidal rule at 10 ps and reltol 1e-3. All four corners gave every code in
order with no sparkle, in 17,415 to 18,405 steps and 820 to 991 CPU-seconds, and 298.51 mW at tt as before.

With the comparator preamps at Nx = 2 the trapezoidal run lost its step as well, 50 ps into the run at tt.
On 2 ns runs of that deck a print step of 0.1 ps in place of 2 ps, from which ngspice takes its first step,
ran through, as did an 8 ps limit, reltol 1e-4, or Gear at 5 ps; the 0.1 ps print step took the fewest
steps. The ramp is now a command bench (`quafold/ramp.py`) that runs the deck as it stands and, where the
run loses its step or its operating point, runs it again under Gear at 5 ps and reltol 1e-4, the settings
of the first converter. The bench prints which settings served. In the clean-clone run of 1a5d628 all four
corners ran under the first settings, in 17,419 to 18,408 steps and 735 to 936 CPU-seconds.

Status: open. The start of the run is sensitive to the integration settings for a reason not found, and the
second settings cost about twice the steps.

With the comparator's twin HBTs (68a51fe), the clean-clone runs of bec6000 and f8d15d4 both lost the step
under the trapezoidal rule at tt, 14.5 ns into the run, in the bandgap core's npn13G2 (xbias.xq1), and ran
again under Gear at 5 ps: 40,507 steps, 19.6 million npn13G2-steps against the plan's 12 million. fast_hot,
which lost its step in the run of 2d892ce, ran under the trapezoidal rule in both (8.4 million). The other
three corners took 8.4 to 8.9 million. The cause is still not found, and the budget is missed at one corner.
