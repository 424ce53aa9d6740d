# Trim cells short of headroom when hot

In the first cut of the trim DAC the current at slow_hot was 1.6 % below its PTAT value at tt, and the unit
cells' drains sat at 0.52 to 0.56 V at both hot corners, about their saturation voltage.

Cause: every weight had one w = 2 um switch, so the 8-unit switch carried 40 uA in triode and dropped 0.14 V,
and the rail of two w = 4 um, l = 2 um diodes was only 1.79 V at fast_hot. The cells' drains sit one
cascode Vgs and one switch drop below the rail.

Fix: each switch is m = 2^k copies of the unit switch, so every switch runs at the same current density and
the cells' drains match, and the rail diodes are l = 3 um, which lifts the rail to 1.95 to 2.11 V over the
corners. The drains now sit at 0.83 to 0.94 V, and the mirror from NPTAT to the loads stays within 0.2 % of
its tt ratio.
