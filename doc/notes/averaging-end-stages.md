# Averaging network pulled the end crossings inward

The first DC sweep of the averaged array at tt put F3's crossing at x = -4 at -2.12, F0's at x = 0 at 1.01
and F1's at x = 4 at 4.36, and the mirror image at the top, while every crossing from x = 8 to 56 lay within
0.1 LSB of its place.

Cause: each preamp output is joined to its neighbours by resistors, so a crossing sits where the weighted sum
of the neighbours' outputs is zero. Inside the array the weights are symmetric and the signal, a straight run
of outputs along the array, carries no current through them. The end stages have one neighbour only, so
their node follows the inner neighbour and pulls the next crossings inward. The effect falls by about a third
per stage.

Fix: the end stages (x = -4 and 68) have about a quarter of the degeneration (47 ohm against 200 ohm). Their
higher gain stands in for the missing outer neighbour near the first crossings. A model of the network
(degenerated pairs, 650 ohm loads and averaging resistors) gave the crossings at x = 0 and 4 within 0.1 LSB
from -40 to 105 C for 0.3 of the degeneration. In the DC sweep at tt F0 now crosses at 0.10 and 63.90. The
linearity bench prints the end transitions against the best-fit line, which still include the array's slow
bow.
