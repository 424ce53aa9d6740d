# Ramp lost its step under Gear at 10 ps

The ramp ran under Gear at a 5 ps step limit and reltol 1e-4, about 40,000 steps and 30 CPU-minutes a
corner on this machine. With reltol 1e-3 and a 10 ps limit, fast_hot stopped 60 ps into the run with
"Timestep too small" in an npn13G2 of the clock buffer. The runs at the other three corners were stopped
before their end once the method had been changed, so Gear at 10 ps was not run to the end there.

Cause: not found. The run stops before the first clock edge, while the input is still moving from
mid-scale towards the start of the ramp. The same stop was seen on the held-back averaged core.

Fix: the ramp runs under the trapezoidal rule at 10 ps and reltol 1e-3. All four corners gave every code in
order with no sparkle, in 17,415 to 18,405 steps and 820 to 991 CPU-seconds, and 298.51 mW at tt as before.

Status: closed for the converter as it stands; Gear at 10 ps is not used.
