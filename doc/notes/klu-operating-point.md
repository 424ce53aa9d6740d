# Operating point under KLU failed at some corners

With KLU and rshunt = 1e9 the whole converter's operating point converged at tt, slow_cold and fast_hot but
not at slow_hot, where gmin and source stepping both gave up; rshunt = 1e8 mended slow_hot and broke
fast_hot. A nodeset on the bandgap node made tt fail as well.

Cause: from a cold start the bias core and the followers' thermal nodes can settle on several states, and
the nodesets of 1.06 V for the sinks' gate and VCC - 1.3 V for the string tops lay 30 to 130 mV from the
real levels at the fast and slow corners.

Fix: the nodesets follow the corner through VCC, which the corners tie to the process (NB at
1.44 - 0.117 VCC, string tops at VCC - 1.25 - 0.23 (3.3 - VCC)), and rshunt = 3e8. Operating points with
these converged at all four corners, with KLU and with sparse LU. The convergence is still a hazard: a
change to the bias block or the followers needs the same four runs again.
