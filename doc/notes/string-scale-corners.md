# Full scale shrinks by 6 % at slow_hot

The folder sweep at slow_hot put the fine thresholds 3.75 LSB apart in place of 4 (F2 crossed at 9.48, 24.49,
39.51 and 54.52), so the extended array's outer crossings moved by about 2 LSB toward mid-scale.

Cause: the kit's rppd model gives the heads of a resistor a temperature coefficient of -950 ppm/K against
+170 ppm/K for the body, and the wcs corner moves only the sheet resistance. A string segment (w = 60 um,
l = 0.611 um) is 30 % head, while the reference resistor that sets the string current is under 1 % head.
Between tt and slow_hot their ratio falls by 5.1 %, against 0.7 % at slow_cold and +0.4 % at fast_hot, and
the input follower's self-heating adds about 1 %.

Status: open. The scale error is a gain error of the whole converter, which the best-fit INL and the trim
solver's gain term remove, and fine and coarse thresholds move together. Longer segments would lower the
head share only at a large cost in tap capacitance (about 150 fF a segment for 5 %). A string current set by
its own reference resistor, made of units of the segment's length, would track, and is the planned fix.
