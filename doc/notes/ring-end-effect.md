# End transitions and the full-scale ramp

With F1 to F3 ending at the last thresholds inside the range, the first and last transitions sat at 0.74
and 63.24 at tt and at 0.42 and 63.56 at fast_hot, where the rest lay within about 0.15 LSB of a straight
line. Codes 0 and 63 were thus 0.42 and 0.44 LSB wide at fast_hot. The full-scale ramp (x from exactly 0
to 64, 128 samples at the quarter points of each code) never gave code 63 there: its last sample, at
x = 63.75, read 62. The ramp bench of that time ran from x = -1 to 65 and counted the words taken with the
input held beyond both ends, which hid the miss. These figures are from `signoff sim` runs of the nominal
die on commit 0d711cb (linearity at each corner, ramp at fast_hot).

## Cause

Each folder output drives the ring through its 240 ohm loads, so a ring node is not its own folder alone
but takes part of the neighbours' difference. Inside the range that part cancels, because the neighbours
fold symmetrically about each crossing. Near the ends F3 had no pair at x = -4 and F1 none at 68, so these
neighbours saturated where they should have folded back. At x = 0 on the DC sweep at tt, F3 stood at
0.152 V where a fold gives 0.069 V, and F0 crossed at -0.55 in place of 0.

## Fix

F1 and F3 have a fifth pair beyond the full scale, at x = 68 and -4, in place of their dummies. Each string
has one more segment at each end (18 segments, taps 0 to 18) to feed them, which lowers every fine pair by
31 mV. The strings' sinks take their current from the bias block's string reference (NS), 23 rppd units of
the segments' own length. With the fifth pairs alone and the sinks on NB, the thresholds still closed up
by 9 % at slow_hot, and the end transitions no longer hid it: F0 crossed at 2.49 and 61.51 there, outside
the folder sign check's 2 LSB. The note on the full scale at slow_hot gives the cause.

The preamps of the two new pairs run without self-heating (0.3 mW a device, under the project's 0.5 mW).
With it, the ramp at fast_hot lost its step 33 ps after the first clock edge, and the bench ran it again
under Gear at twice the steps. The DC decks give NS a nodeset as they give NB, because the strings start
without current otherwise, and with it the DC sweeps at fast_hot stay on the first solver. The ramp deck
has none: with one, ngspice found no operating point for it at fast_hot.

## Tried and not kept

- F2 pairs at x = -8 and 72, from two segments beyond each end: the inward bow grew, to 0.59 LSB at
  fast_hot against 0.33 without them.
- Ring segments of twice the resistance with the fifth pairs: the inward bow fell only from 0.28 to 0.27 LSB
  at tt and from 0.33 to 0.30 at fast_hot, so the ring's coupling is not what remains.

These trials, and the runs of the fifth pairs without the string reference or with self-heating, were
`signoff sim` runs of the nominal die on netlists that were not committed.

## What remains

On the nominal die the ends now bow inward, against a line fitted to transitions 17 to 47, by up to 0.29 LSB
at tt, 0.30 at slow_cold, 0.34 at fast_hot and 0.46 at slow_hot, over the first and last eight transitions.
F0 crosses at 0.35 and 63.65 at tt. F0 and F1 still lack their folds at -16 and -12 and at 76 and 80,
whose tails reach about 12 LSB into the range: at x = 0 F1 stands at 0.086 V against 0.069 V inside the
range. This is part of the untrimmed INL that no folder trim removes. Codes 0 and 63 are now 1.26 to 2.04 LSB
wide. These figures are from `signoff sim` runs of the linearity and folders benches on commit 390faf1.
