# End transitions pulled toward the ends

At tt the first and last transitions sit at 0.53 and 63.45 where the rest lie within 0.15 LSB of their place.

Cause: each folder output drives the ring through its 400 ohm loads, so a ring node is not its folder alone
but takes part of the neighbours' difference. Inside the range that part cancels, because the neighbours
fold symmetrically about each crossing. Near the ends F1, F2 and F3 have no pair beyond x = 0 and 64, so the
neighbours saturate instead of folding, and the crossings of M1 and M15 move by about half an LSB.

Status: open. Raising the ring segments from 100 to 200 ohm halved it. The remedies are folding stages
beyond both ends (taps past the string's ends) or a lower folder output impedance. This is part of the
untrimmed DNL that the linearity rows still carry.
