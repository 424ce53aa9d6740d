# Crossed corners

The locked corners pair slow devices with low supply and fast devices with high supply, and every passive
and HBT section follows the MOS corner. The specification allows the other pairings too, so each block's
shortest bench was run once at those crossings, outside CI, on the nominal die (`--samples 0`). The circuits
and benches were those of be78806, and the later commit cb2b198 differs from it only in parts that these
benches do not use. The core and the folders took the drawn fold_core as it was extracted at the time of each
run, as the last section describes.

## Crossings

| Crossing | MOS | HBT | rppd, MIM | Temperature | VCC | VDDL | Folder suffix |
|---|---|---|---|---|---|---|---|
| tt, reference | tt | typ | typ | 27 C | 3.3 V | 1.2 V | tt |
| A | ff | bcs | bcs | 105 C | 3.0 V | 1.08 V | ff105-lo |
| B | ss | wcs | wcs | -40 C | 3.6 V | 1.32 V | ss-40-hi |
| P1 | tt | typ | wcs | 27 C | 3.3 V | 1.2 V | tt-rwcs |
| P2 | tt | typ | bcs | 27 C | 3.3 V | 1.2 V | tt-rbcs |
| P3 | ss | wcs | wcs | 27 C | 3.3 V | 1.2 V | ss-rwcs |
| P4 | ss | wcs | bcs | 27 C | 3.3 V | 1.2 V | ss-rbcs |
| P5 | ff | bcs | wcs | 27 C | 3.3 V | 1.2 V | ff-rwcs |
| P6 | ff | bcs | bcs | 27 C | 3.3 V | 1.2 V | ff-rbcs |

A and B were run by `signoff sim` at the fast_hot and slow_cold corners with `--at vdd=...` and
`--at vddl=...`, and their passives and HBT are those corners' own. The loop, start-up and trim DAC decks
never use `{vddl}` and signoff refuses the option for them. The trim DAC bench sets VDDL to 1.08 V and
1.32 V by itself. The P crossings were run in ngspice outside signoff from the tt run's deck (run.sp, or header.spice
for the two command benches) with only the .lib sections changed, the diode section following the MOS.
The command benches ran from an archive of cb2b198, since the shared checkout changed during the work.
Run the same way with the tt sections, the loop, trim DAC and folder decks gave exactly signoff's tt figures
(loop-tt-check, trim_dac-tt-check, folders-tt-check).

Every run has its own folder under `build/crossed`, named bench-suffix (core-ss-rwcs, for example).

## Results

Each cell gives the figure and whether it meets the limit of its row, for the tt reference and every crossing.

| Bench, figure | Limit | tt | A | B | P1 | P2 | P3 | P4 | P5 | P6 |
|---|---|---|---|---|---|---|---|---|---|---|
| loop, phase_margin_deg | at least 45 deg | 96.1 pass | 97.0 pass | 95.4 pass | 95.4 pass | 96.9 pass | 95.3 pass | 96.8 pass | 95.4 pass | 97.0 pass |
| startup, settle_us | at most 10 us | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass |
| comparator, resolve_ps | at most 400 ps | 242.1 pass | 240.9 pass | 240.2 pass | 246.1 pass | 239.6 pass | 279.0 pass | 277.8 pass | 215.2 pass | 205.2 pass |
| timing, setup_ps | at least 100 ps | 492.6 pass | 492.0 pass | 492.7 pass | 491.0 pass | 494.1 pass | 491.7 pass | no figure, fail | 490.6 pass | 493.2 pass |
| timing, hold_ps | at least 100 ps | 459.1 pass | 457.3 pass | 458.7 pass | 462.5 pass | 454.8 pass | 451.6 pass | no figure, fail | 471.7 pass | 467.0 pass |
| trim_dac, current_error_pct | at most 2 % | 0.0003 pass | 1.07 pass | 0.83 pass | 0.53 pass | 0.65 pass | 0.52 pass | 0.71 pass | 0.57 pass | 0.55 pass |
| core, f3db_ghz | at least 2.0 GHz | 2.306 pass | 2.642 pass | 2.033 pass | 2.118 pass | 2.534 pass | 1.967 miss | 2.350 pass | no figure, fail | 2.743 pass |
| folders, folder_sign_errors | at most 0 | 0 pass | 0 pass | 0 pass | 4 miss | 0 pass | 4 miss | 0 pass | 4 miss | no figure, fail |
| folders, folder_asymmetry_pct | at most 5 % | 0.73 pass | 1.27 pass | 0.26 pass | 1.09 pass | 0.22 pass | 1.16 pass | 0.30 pass | 1.01 pass | no figure, fail |
| folders, flag_errors | at most 0 | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | no figure, fail |

The start-up figure is the settling after the end of each supply ramp, and every bias was within 1 % before
both ramps ended. Rows that the specification sets at fewer corners (comparator resolve time, DCLK setup and
hold, trim current) are compared with their limits here all the same.

## Misses and failures

**Core bandwidth at P3.** The drawn core reaches 1.967 GHz against the specification's 2.0 GHz. Only the four
ring nodes halfway between folder outputs miss (ring outputs 2, 6, 10 and 14 at 1.967 to 1.990 GHz), while the
folder outputs themselves stay above 2.14 GHz. With tt MOS, wcs passives and the wcs HBT section the figure
was 1.966 GHz (core-tt-rwcs-hwcs), and the MOS corner plays no part. The wcs rppd and MIM alone take the core
from 2.306 to 2.118 GHz (P1), and the wcs HBT section (about 13 % more Cbc and 17 % more Cbe) takes it below
the limit. The slow corners of the lock carry the same sections, and B passed by only 33 MHz at 3.6 V and
-40 C. We did not run slow_hot here. A fix needs more bandwidth at the ring midpoints, for example lower ring
and load resistance in spice/fold_core.sp (XR0 to XR31 and the folder loads) with the tail currents raised to
keep the swing, or less capacitance on those nodes in the layout.

**Core bench at P5.** The bench stopped without a figure. ngspice found no operating point for the point at
ring output 10 (x = 26.0), where dynamic and true gmin stepping, source stepping and the transient start all
failed, with a singular matrix at an averaging resistor of the extracted core (PA12 to PA13) and the time step
lost in the bias block's xq1. The same point alone failed the same way and does not depend on the point
before. With rshunt = 1e8 in place of 3e8 it converged in 20 s (diag-core-ff-rwcs-point10-shunt1e8), and its
-3 dB frequency was then 2.290 GHz. The other 15 points converged, the lowest at 2.298 GHz. From b4e2b3c
the bench runs each point as its own deck and retries it with other shunts, 1e8 the second, which should pass
this point, but it was not run here.

**Timing bench at P4.** The bench stopped at its check that the data change after the -0.1 mV decision that
follows a +500 mV one. A copy of the deck that prints every decision (diag-timing-ss-rbcs) shows the master
latch 0.65 mV on the right side 5 ps before the latching edge, and the output still high afterwards, while
the +0.1 mV decision after -500 mV came out right. The comparator thus holds its previous decision against
0.1 mV. Its comments put the kick from the slave through the track pair's Cbc at 0.6 to 0.9 mV, cancelled to
0.1 mV by the MIM cross capacitors xcnp and xcnn. At P4 the HBT's Cbc is at wcs and the MIM at bcs (10 % less),
and the cancellation falls short by roughly a quarter of the kick. The 1 mV comparator bench still passed. The
cancellation would follow the HBT if xcnp and xcnn in spice/comparator.sp were the collector-base junctions
of dummy npn13G2 (collector on SP or SN, base on MP or MN, emitter tied to base) in place of cap_cmim.
That is untested.

**Folder signs at P1, P3 and P5.** With wcs rppd the full scale shrinks by 3 %. At P1 F0 crosses at 0.97 and
63.03, and the extra folds of F1 and F3 beyond the ends land at 65.79 and -1.79, 2.21 LSB from 68 and -4,
outside the check's 2 LSB, and each counts as one missing and one extra crossing. With bcs rppd the scale grows
by about 3 % (F0 at -0.96 and 64.96) and the end folds stay within 0.12 LSB. The segments are short rppd whose
heads make about 30 % of their resistance, while the string current follows the long xrref, and the sheet
corner does not cancel. The bias change in b4e2b3c, a string current from rppd units of the segments' own
length, addresses this cause, but it was not run here.

**Folder sweep at P6.** ngspice found no operating point for the converter at mid-scale (x = 32), where
the sweep starts. Dynamic and true gmin stepping, source stepping and the transient start failed, and the time
step was lost in the bias block's xq1, as in the core at P5. The sweep had printed nothing after 10 minutes,
the bench's time limit, and was stopped. A copy of the deck ran into the same failure within 170 s
(diag-folders-ff-rbcs-shunt1e8, with the deck's own rshunt of 1e8). The other shunts of the later ladder
(3e8 and 5e7 at 27 C) were not tried here. Until one of them passes, we cannot tell a numerical failure from a bias core that has
no valid operating point at this crossing.

## Not run

Besides the runs above, only the diagnostic copies named in the previous section were run. The ramp,
linearity, bandwidth, stress and ring benches, the locked corners themselves and mismatch samples were
outside this work. The passive crossings were not combined with other
temperatures or supplies, and sf and fs MOS were not tried.

## Observations

- The shared checkout moved during the work. HEAD went from be78806 to cb2b198 at 09:52, to b4e2b3c at
  10:21 and to 362d4dc at 10:44, and bias.sp, quafold.sp, ref_string.sp, the benches and the core and folder
  Python changed in the tree from 09:59. Every signoff run started before 09:59, and the hand runs of the
  deck benches used copies of those runs' decks. The later command runs used the archive of cb2b198, whose
  blocks, benches and bench Python match be78806. None of these figures holds for b4e2b3c or later.
- fold_core's layout was being redrawn, and the extraction differed between runs: 3385.7 fF of wiring
  capacitance in folders-ff105-lo, 3170.0 fF in core-tt and core-ff105-lo (and the P core runs, which took
  core-tt's netlist), 3217.5 fF in core-ss-40-hi, and 3219.6 fF in folders-ss-40-hi and folders-tt (and the P
  folder runs). The core figures at A, B and P are thus not all from one layout.
- The comparator resolve time and the DCLK setup and hold move by only a few picoseconds between A, B and tt,
  because ss with VDDL 1.32 V and ff with VDDL 1.08 V leave the converters about as fast as tt. The passive
  crossings, at 1.2 V, spread the resolve time from 205 to 279 ps.
- `signoff sim` labels the core's figures "met on the schematic" although fold_core was extracted, and the
  run lists only the other four blocks as schematics.

## After the string reference

On 362d4dc, whose bias block gives the strings a current from rppd units of the segments' own length, the
folder sweep was run again outside signoff at P1 and P2 from a tt run's deck with only the rppd and MIM sections
changed (build/me/p1). Both gave no sign errors, 0.72 % of asymmetry and no flag errors, against 4 sign
errors at P1 before. P3 and P5 were not run again.

What came of the other misses:

- At P4 the comparator's cross capacitors were tried as dummy npn13G2 collector-base junctions (emitter on
  base) in place of MIM, so that they follow the HBT corner. On the timing deck of that crossing (be78806's
  blocks, run outside signoff in build/me/p4) the held-over decision was gone, with 494.9 ps of setup and 440.1 ps of
  hold. The same deck gave 491.1 and 459.4 ps at tt and 488.5 and 452.0 ps with ss devices and wcs passives,
  against 492.6, 459.1, 491.7 and 451.6 ps with MIM. But the comparator and timing benches then found no
  operating point at slow_cold, with or without the dummies' self-heating, so the MIM capacitors stay and the
  miss at P4 is listed in signoff/pending.
- The core's bandwidth at P3 falls under the open core_bandwidth row.
- The folder sweep's operating point at P6 was not looked for again with the other shunts.
