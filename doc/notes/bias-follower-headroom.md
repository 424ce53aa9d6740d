# Bias follower ran out of headroom when cold

At slow_cold the reference follower's gate node rose to 2.6 V, 0.4 V below VCC, leaving the amplifier no room.

Cause: with its source at the bandgap voltage, body effect raised the hv NMOS follower's threshold to about
0.98 V.

Fix: eight unit devices in place of one 20 um device, which keeps the node at VCC - 0.81 V.
