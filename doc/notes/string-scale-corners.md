# Full scale shrinks by 6 % at slow_hot

The folder sweep at slow_hot put the fine thresholds 3.75 LSB apart in place of 4 (F2 crossed at 9.48, 24.49,
39.51 and 54.52), so the extended array's outer crossings moved by about 2 LSB toward mid-scale.

Cause: the kit's rppd model gives the heads of a resistor a temperature coefficient of -950 ppm/K against
+170 ppm/K for the body, and the wcs corner moves only the sheet resistance. A string segment (w = 60 um,
l = 0.611 um) is 30 % head, while the reference resistor that sets the string current is under 1 % head.
Between tt and slow_hot their ratio falls by 5.1 %, against 0.7 % at slow_cold and +0.4 % at fast_hot, and
the input follower's self-heating adds about 1 %.

Fix: the bias block has a second follower on the reference follower's gate, which puts the bandgap voltage
across 23 rppd units of the segments' own length (w = 1 um, l = 0.611 um), and the strings' sinks copy that
current (NS) in place of NB. The segment drop now stays within 0.6 % over the four corners against 6 %
before, from an operating point of the bias block with one sink unit and one segment at each corner. The
folder sweep at slow_hot then put every threshold in its place (no sign errors, symmetry 1.37 %).

Status: the heads' part is closed. The converter's bias block has the same string reference since the strings gained their
segments beyond the full scale (note on the end transitions). In the linearity bench on the nominal die,
adjacent transitions 17 to 47 now lie 0.997, 0.984, 0.980 and 1.001 LSB apart at tt, slow_cold, slow_hot and
fast_hot, against 0.993, 0.976, 0.913 and 0.994 with the sinks on NB (`signoff sim` runs on commit 0d711cb
and on 390faf1). The remaining 1.6 to 2 % at the slow corners is open.
