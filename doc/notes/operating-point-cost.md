# Operating points cost most of the run

Most of the CPU time of the benches outside the ramp went into operating points. One operating point of the
front end with its comparators took 2,900 Newton iterations and about 80 s on this machine under sparse LU,
and the bandwidth bench needs 16 of them at each corner.

Cause: ngspice's first Newton attempt fails on almost every deck of this converter, so every operating point
goes through gmin stepping. It fails on very small circuits too (slow models at 27 C):

- One npn13G2 with every terminal at 0 V needs gmin stepping. Its initial junction voltages are set to the
  critical voltage, not to the terminals' levels, and the first solve lands far from zero.
- An npn13G2 whose collector feeds the source of an hv NMOS cascode (the bias core, the comparator tails, the
  clock buffer) needs gmin stepping, because the NMOS starts off and the collector node has almost no
  conductance. An hv NMOS with a current sink at its source behaves the same way.
- The bias block alone needs 160 iterations and one comparator with its bias 1,300 to 1,500, most of them in
  true gmin stepping. The held latches make the comparator the hard part.

What we tried on the whole front end, and what it gave:

| Change | Result |
|---|---|
| `gshunt` 1e-12 to 1e-9 | no change in the first attempt or the iteration count |
| `itl1` = 1000 | direct Newton still failed, same gmin stepping |
| nodesets on all 2,400 nodes from a converged point | under sparse LU, two AC points in 3,300 iterations and 111 s against 8,200 and 158 s; under KLU ngspice ran out of memory |
| nodesets on the 19 held slave latches | half the iterations but the same time |
| `.ic` on all 3,200 nodes of the held-back netlist, then `tran` | 254 iterations in all, but 200 s of matrix loading, since each held node's row is cleared against every node at every iteration |
| `.ic` with `uic` | stopped at the first time point |
| KLU with 3.3 nS shunts (`rshunt = 3e8`) | the same iterations in under half the time (two AC points: 68 s against 158 s) |
| one thread a run (`set num_threads = 1`) | ngspice starts two by default; one thread used a fifth less CPU for the same point |

On the held-back netlist a `dc temp 27 105 6` sweep reached the slow_hot operating point from 27 C where a
plain operating point at 105 C failed, but ngspice starts every later analysis from scratch, so the swept
solution cannot be handed to an AC or transient run. Option `noopac` applies only to linear circuits.

Fix: every command bench runs its deck under KLU with 3.3 nS shunts first, then under KLU with 10 nS shunts,
and last under sparse LU with no shunts, which is how the benches ran before; each bench prints the solver
that served. Every deck runs one thread. At slow_hot one bandwidth point failed under 3.3 nS, and sparse LU
worked on it for 14 minutes and failed too, where 10 nS found it in 29 s. The ring check's five operating
points of their own across the range all failed at slow_hot under KLU with 3.3 nS, and sparse LU was still
at the first of them (x = 2) when the bench's 20 minutes ran out. The check now sweeps out from mid-scale
in quarter-LSB steps, each half in a deck of its own. At slow_hot that carried Newton across the whole
range under KLU in under a minute, where one-LSB steps lost the bias core partway down. At slow_cold KLU
lost the low half at x = 31.5 under both shunts, and sparse LU took it in about four minutes. Where no solver finds a DC sweep's first
point, the linearity, folder and bandwidth sweeps start the die from a supply ramp instead (note on the
mismatch seeds' operating point).

Status: open. The operating points still need gmin stepping, so the bandwidth bench stays above the plan's
tenth of the ramp's CPU.
