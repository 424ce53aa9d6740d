# Averaged core held back from the converter

The averaged fine-folder array (19 stages from x = -4 to 68, four preamp and two folding units a side,
averaging resistors, end stages with a quarter of the degeneration), its drawn and extracted layout, the
PTAT trim DACs, the strings' own current reference and the linearity bench that trims each die as the tester
would were built again on top of commit c15b85c and then taken out of the converter once more. The work is in
the history just before this note's commit, from be78806 to 362d4dc. Its notes stay in this folder and
describe that design, not the converter as it stands: ramp start, front end's operating point at 105 C,
extracted bandwidth, string scale at the corners, crossed corners, averaging end stages, bandwidth operating
points, bias core Newton, core bench nodesets, trim bench operating point and trim cell headroom.

## What it reached

From the whole run of 362d4dc by `.ci/run` in a clean clone on this 8-core machine, whose spec check took 66
minutes and which was stopped in its planted faults after 90 minutes (its CPU time was not measured, and the
machine's load stayed near 8 throughout):

| Row | Limit | Result |
|---|---|---|
| ramp, missing and sparkle codes, 654 npn13G2 | 0 | 0 at all four corners, 17,428 to 18,377 steps (11.4 to 12.0 million npn13G2-steps) |
| analog power, tt | at most 360 mW | 313.6 mW |
| DNL after trim, extracted core | at most 0.5 LSB | 0.080 to 0.181 LSB over 57 of 80 runs |
| INL after trim, extracted core | at most 0.5 LSB | 0.133 to 0.479 LSB over the same runs |
| DNL and INL before trim | (stretch) | 0.077 to 0.204 and 0.182 to 0.448 LSB |
| folder signs, symmetry | 0, at most 5 % | 0 and at most 1.33 % at every corner, with the strings' current from rppd units of the segments' length |
| core bandwidth, extracted | at least 2.0 GHz | 1.91 GHz at slow_hot, 2.04 at slow_cold, 2.31 at tt, 2.66 at fast_hot |
| bandwidth, input to ring, extracted | at least 2.0 GHz | 1.57 GHz at tt, 1.33 at slow_hot, 1.79 at fast_hot, none at slow_cold |
| comparator offset, 19 comparators of one die | (stretch) | 2.9 to 6.0 mV sigma over two dies at tt and two at slow_hot, about 0.13 LSB at the ring's slope |

The core was redrawn in two rows about a channel (373 x 214 um), which brought the folder outputs from
about 140 fF to 45 to 50 fF of wiring. KLayout's DRC, signoff's LVS and the planted layout fault all passed.

## Why it was held back

- ngspice finds no operating point for many decks of the converter. In that run the stress bench gave no figure
  at any corner (no operating point at tt and slow_hot, past its time limit at slow_cold and fast_hot), the
  ring bench ran past its 20 minutes at slow_cold, the bandwidth bench lost
  one point at slow_cold, and 22 of the 80 linearity runs gave no figure.
- At 105 C the cause is known. The first Newton step of the kit's npn13G2 is singular above about 70 C, and whether gmin stepping recovers depends on the die and the
  netlist (note on the front end's operating point at 105 C). Retrying with three shunt values got the
  ramps through at both hot corners, but the linearity bench found no point for 18 of 20 dies at fast_hot,
  and one die failed at every corner in its tester's sweep at 27 C, another at tt in its trimmed sweep.
- The spec check alone ran for 66 minutes with all 8 cores busy, against the 200 CPU-minutes the whole run
  must stay under. Most of it is operating points: every DC sweep and AC point needs about 1,700 Newton
  iterations of gmin stepping, which nodesets from a converged solution did not shorten.
- The bandwidth rows miss on the drawn core.

## What the next attempt needs

- An operating point at 105 C that does not depend on chance, or a kit or simulator change that removes the
  npn13G2's singular first step.
- Fewer operating points: the linearity bench already runs one transient sweep a die, but its 80 runs and the
  core bench's 64 AC points still cost an operating point each.
- Margin in the core's schematic bandwidth at slow_hot before any more layout work.

Status: open.
