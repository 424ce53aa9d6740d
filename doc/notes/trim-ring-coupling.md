# Trim codes of neighbouring folders interact through the ring

The trim solver first treated the four folders as independent: one code step moved only its own folder's
fitted offset. On the nominal die at tt (schematic, codes 11, 3, 11, 3 against 7, 7, 7, 7) F0 and F3 moved
by 0.276 LSB a code, as planned, but F1 and F2 by only 0.170.

Cause: a trim current enters the folder output, which is a ring node, and spreads to the ring nodes beside
it. The fit reads that as offsets of the two neighbouring folders. Moving one folder by four codes at a time,
with the other three at 7 (runs push0 to push3 on the die of lin-tt1), each neighbour took 0.19 of the
folder's own shift (0.186 to 0.192), and F3 and F0 with opposite signs, because the ring joins F3 to F0's
inverse. The folder opposite moved by under 0.003. Alternating codes therefore lost 2 x 0.19 of their shift
on F1 and F2 and gained it back as an error on F0 and F3.

Fix: the solver carries the coupling as a matrix (1 on the diagonal, 0.19 beside it, -0.19 between F3 and
F0) with the shift per code measured in the same way. With the unit raised from 16 to 18 uA, so that 7 codes
below the zero reach 4 sigma of the folder offsets, the shift is -0.309 LSB a code and the coupling 0.186 to
0.191 (runs push18-0 to push18-3 on the die of lin-tt2). It solves the four codes together,
re-solves the others around any code that clips, and takes whichever of the neighbouring whole codes leaves
the least sum of squared offsets. The linearity bench reads the shift per code back at each corner through
the same matrix.
