# Nodesets slowed the core bench's operating points

The core bench first followed the converter's bandwidth bench: one operating point near the middle of the
crossings under KLU, printed as nodesets, then an AC deck without KLU that took those nodesets for each of
its 16 points. At tt on the extracted core the first point needed true gmin stepping and took 400 s, so the
16 points would have taken close to two hours. With KLU and the same nodesets it took 190 s, even with the
input at exactly the level that the nodesets came from. The same point without the nodesets, under KLU,
took 21 s, gmin stepping included, and its gain curve lay within 0.1 % of the slow run's.

Cause: not found. The 16 held slave latches settle on their metastable balance (SP and SN within 5 mV)
whatever their nodesets say, and the extracted core adds about 1,100 nodes, but neither explains why
nodesets taken from a converged solution should make Newton fail.

Fix: the AC deck runs under KLU with no nodesets beyond those of the bias, and each point finds its own
operating point by gmin stepping. ngspice's memory trouble with KLU came with a full set of nodesets, so it
does not arise here.
