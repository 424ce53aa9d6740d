# DC sweeps lost the bias core under mismatch at -40 C

With the averaged core, 4 of 20 linearity runs at slow_cold stopped at the first or second point of the
sweep. ngspice named the Brokaw core's Nx = 1 device after gmin stepping, source stepping and the transient
start had all failed.

Cause: numerical, not a second state. An operating point (op) of the same failing deck converged, while the
DC sweep's own first point, which allows fewer iterations, did not, and with more iterations the sweep then
stalled at the next point although the bias core does not depend on the input. The start-up bench over the
same 20 mismatch seeds at slow_cold settled every time, within 0.1 us of the end of the fast ramp and before
the end of the slow one.

Fix: the DC decks of the front end carry rshunt = 1e8 (under 30 nA a node), gmin = 1e-10 and itl2 = 200.
Seeds 1, 4 and 10 then ran. In the next run of 20 seeds at slow_cold 2 still stopped, so the fix is partial and
the linearity bench's runs at slow_cold are watched until every seed runs. KLU made it worse.
