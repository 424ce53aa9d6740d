# Coarse folders K and OU did not reach full swing

The folder sweep at tt found K's middle plateau at 0.142 V against 0.182 V outside, and OU 11 % off
centre, against the review's 5 %.

Cause: the coarse stages copied the fine stage's degeneration, linear over about 8 LSB. K's thresholds are
only 16 LSB apart, so at x = 32 neither stage was fully steered, and OU's outer plateaus lay at the edge of
the linear range.

Fix: the coarse preamp's emitter resistor went from 900 ohm to 300 ohm. Only the coarse signs are used, so
their transitions may be sharp.
