# Ramp lost its step at the start and its operating point when hot

With the averaged core, the trim DACs and the bias block's PTAT output in the converter, the ramp deck
stopped in two ways. At tt the transient gave up with 'timestep too small' 60 ps after the start, in the
bias core's Nx = 1 device. At slow_hot and fast_hot no operating point was found at all: dynamic and true
gmin stepping and source stepping failed, and the node voltages went to NaN.

Cause of the first: the Gear integrator at a 10 ps step limit, not the circuit. On 1.5 ns runs of the same
deck, Gear at a 5 ps limit and the trapezoidal rule at 10 ps both ran through at every corner, and Gear at
10 ps with reltol = 1e-4 stopped at 36 ps in a core device instead.

Cause of the second: the whole converter's Newton solution at 105 C, from a cold start. The same deck
converged without the trim DACs, or with NB and NPTAT from ideal sources. The bias block alone converges
at every corner even when forced through gmin stepping, and so does one DAC with its bias. Nodesets on the
bias core's nodes made tt fail as well, as they did before.

Fix:

- The ramp runs under the trapezoidal rule at the 10 ps limit: 179 to 194 accepted steps for the first 1.5 ns
  at the four corners.
- At 105 C the operating point comes from a transient from zero (ngspice's optran, 100 ps steps over 300 ns),
  which converged at slow_hot and fast_hot in 160 and 175 s on a loaded machine. At -40 C that transient
  stalls, so the colder corners keep gmin and source stepping. The decks choose by `$temp`.

Status: worked round in the benches. The bandwidth bench needs 16 operating points a corner and cannot
afford a transient start for each, so the cause in the circuits is still being looked for.
