# Operating point failed at -40 C

DC sweeps at -40 C stopped before the first point: gmin and source stepping both failed, and ngspice named
the input follower. A sweep that started at x = -16 also failed at 27 C once the follower grew.

Cause: from an all-zero start the followers' self-heating nodes sit at zero current, where the kit's HBT
model stalls, worst when cold.

Fix: every converter bench sets a nodeset of VCC - 1.3 V on both string tops, and DC sweeps start at
mid-scale and run outward to each end, so each point starts from a converged neighbour.
