# Crossed corners

The locked corners pair slow devices with low supply and fast devices with high supply, and every passive
and HBT section follows the MOS corner. The specification allows any process with VCC from 3.0 to 3.6 V,
VDDL from 1.08 to 1.32 V and -40 to 105 C, so other pairings are possible. Before the corners count as
closed, each block's shortest bench was run once at the crossings below, outside CI, on the nominal die
(`--samples 0`).

Every figure here is from commit ac6d557, run from a separate work tree of that commit. The loop, start-up
and folder figures come from the bias block as it stands there, before a trim DAC and a PTAT output are
added to it. Those three benches will be run again on that change.

## Crossings

| Crossing | MOS and diode | HBT | rppd, MIM | Temperature | VCC | VDDL |
|---|---|---|---|---|---|---|
| tt, reference | tt | typ | typ | 27 C | 3.3 V | 1.2 V |
| A | ff | bcs | bcs | 105 C | 3.0 V | 1.08 V |
| B | ss | wcs | wcs | -40 C | 3.6 V | 1.32 V |
| P1 | tt | typ | wcs | 27 C | 3.3 V | 1.2 V |
| P2 | tt | typ | bcs | 27 C | 3.3 V | 1.2 V |
| P3 | ss | wcs | wcs | 27 C | 3.3 V | 1.2 V |
| P4 | ss | wcs | bcs | 27 C | 3.3 V | 1.2 V |
| P5 | ff | bcs | wcs | 27 C | 3.3 V | 1.2 V |
| P6 | ff | bcs | bcs | 27 C | 3.3 V | 1.2 V |

## Method

The tt reference, A and B were run by `signoff sim signoff/quafold.toml BENCH --samples 0`, with
`--corner tt`, with `--corner fast_hot --at vdd=3.0 --at vddl=1.08` for A, and with
`--corner slow_cold --at vdd=3.6 --at vddl=1.32` for B. The loop and start-up decks never use `{vddl}` and
signoff refuses the option for them, so they got only the VCC setting. Their passives and HBT are the
corners' own.

The P crossings were run in ngspice outside signoff. For the plain decks we took the tt run's `run.sp` and
`cells.spice` and changed only the `.lib` sections of the corner libraries. For the folder bench we edited a
copy of the tt run's `header.spice` the same way and ran `python3 -m quafold.folders` from the work tree's
root, with `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_DIR` on the copies and the tt values of
`SIGNOFF_CORNER`, `_PROCESS`, `_VDD`, `_TEMP`, `_SEED` and `_VDDL`. Each hand run had the kit's `.spiceinit`
beside its deck and `PDK=ihp-sg13g2` set.

With the tt sections left in, the same hand runs gave exactly signoff's tt figures for all five benches
(loop-tt-check, startup-tt-check, comparator-tt-check, timing-tt-check, folders-tt-check). The folder
sweep's data files differ only in the number of printed digits, because the kit's `.spiceinit` does not set
`numdgt`.

Every run has its own folder under `/tmp/runs/cc`, named bench-crossing (folders-P3, for example). At most
three simulations ran at once.

## Results

| Bench | Figure | Limit | tt | A | B | P1 | P2 | P3 | P4 | P5 | P6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| comparator | resolve_ps | at most 400 ps | 301.4 pass | 303.9 pass | 293.4 pass | 303.4 pass | 302.2 pass | 346.9 pass | 354.1 pass | 259.8 pass | 253.5 pass |
| timing | setup_ps | at least 100 ps | 496.6 pass | 496.2 pass | 496.7 pass | 494.3 pass | 498.8 pass | 497.0 pass | no figure, fail | 492.7 pass | 495.8 pass |
| timing | hold_ps | at least 100 ps | 451.8 pass | 449.7 pass | 453.4 pass | 456.6 pass | 445.4 pass | 443.7 pass | no figure, fail | 468.8 pass | 461.9 pass |
| loop | phase_margin_deg | at least 45 deg | 94.9 pass | 95.7 pass | 94.3 pass | 94.3 pass | 95.5 pass | 94.2 pass | 95.5 pass | 94.4 pass | 95.6 pass |
| startup | settle_us | at most 10 us | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass |
| folders | folder_sign_errors | 0 | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass |
| folders | folder_asymmetry_pct | at most 5 % | 0.64 pass | 3.10 pass | 0.61 pass | 0.53 pass | 0.77 pass | 0.69 pass | 1.01 pass | 0.50 pass | 0.66 pass |
| folders | flag_errors | 0 | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass |

The start-up figure is the settling after the end of each supply ramp. Every bias was within 1 % by 0.75 to
0.86 us on the 1 us ramp and by 689 to 846 us on the 1 ms ramp. The 3.10 % of asymmetry at A is F2's, and
no other folder at any crossing passed 1.01 %. The comparator's resolve time spreads from 253.5 ps (P6) to
354.1 ps (P4). The P crossings with ss MOS are the slowest. At A and B, where the logic supply moves
against the MOS corner, the figure stays within 8 ps of tt.

The operating points were found as follows. Each cell gives analyses, passes of dynamic gmin stepping, and
steps beyond one pass, as the bench printed them. The folder bench printed `solver_retries = 0` at every
crossing, and the plain decks print no such figure. At P4 the timing deck stopped before its effort line,
so its cell is counted from the ngspice log in the same way.

| Bench | tt | A | B | P1 | P2 | P3 | P4 | P5 | P6 |
|---|---|---|---|---|---|---|---|---|---|
| comparator | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 0 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| timing | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 0 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| loop | 3, 3, 0 | 3, 3, 3 | 3, 3, 0 | 3, 3, 0 | 3, 3, 0 | 3, 0, 0 | 3, 3, 0 | 3, 3, 3 | 3, 3, 3 |
| startup | 1, 0, 0 | 1, 1, 0 | 1, 1, 0 | 1, 0, 0 | 1, 1, 0 | 1, 0, 0 | 1, 1, 0 | 1, 0, 0 | 1, 1, 0 |
| folders | 2, 2, 0 | 2, 2, 2 | 2, 6, 6 | 2, 2, 0 | 2, 2, 0 | 2, 0, 0 | 2, 2, 0 | 2, 2, 2 | 2, 2, 2 |

Steps beyond one gmin pass were taken by the comparator and timing decks at every crossing but P3, by the
loop with ff MOS (A, P5 and P6) and by the folder sweep at A, B, P5 and P6. None of them stopped a bench,
and they fall under the open operating point rule.

## Misses and failures

**Timing bench at P4.** The deck stopped with "the data did not change after the slow decision at edge 3",
so it gave no setup or hold figure. That is the -0.1 mV decision that follows a +500 mV one. The comparator
bench at the same crossing passed with 1 mV.

We ran copies of the timing deck that save the master and slave nodes of the comparator under test and print
each decision. The master's differential voltage 5 ps before the latching edge is given for the two 0.1 mV
decisions.

| Copy | MOS | HBT | rppd | MIM | Master at -0.1 mV after +500 mV | Master at +0.1 mV after -500 mV | Decision at -0.1 mV | Setup, hold |
|---|---|---|---|---|---|---|---|---|
| diag-timing-tt | tt | typ | typ | typ | -0.66 mV | +2.88 mV | right | 496.6 ps, 451.8 ps |
| diag-timing-P4 | ss | wcs | bcs | bcs | -0.24 mV | +2.56 mV | previous one held | none |
| diag-timing-P4-capwcs | ss | wcs | bcs | wcs | -0.51 mV | +2.83 mV | right | 503.7 ps, 428.0 ps |
| diag-timing-P4-hbttyp | ss | typ | bcs | bcs | -0.43 mV | +2.83 mV | right | 505.6 ps, 419.5 ps |

At P4 the master still stood on the right side before the edge, and 100 ps after the edge it had regenerated
to +277 mV, the previous decision. Either wcs HBT or bcs MIM alone leaves the decision right, so the miss
needs both together. The cause is the kick that the comparator's own comments describe. When the slave opens,
the slave track pair's Cbc carries its step into the master in favour of the previous decision, and the MIM
cross capacitors xcnp and xcnn cancel most of it. With the most Cbc (hbt wcs) against the least MIM (cap bcs)
the cancellation falls short. The master's margin shrinks to 0.24 mV before the edge, and what remains of the
kick when the slave opens outweighs it. Note that this decision has little margin at any crossing, since the
master is only 0.66 mV from balance at tt.

Proposed fix, untested. The cancellation should follow the HBT corner, for example with the collector-base
junctions of dummy npn13G2 (collector on SP or SN, base on MP or MN, emitter tied to base) in place of the
cap_cmim cross capacitors in spice/comparator.sp. Such dummies carry no current and need `selft=0`, and the
comparator and timing benches must then be checked for their operating point at slow_cold and fast_hot.
More master gain ahead of the latching edge would widen the margin as well. No circuit or bench file was
changed here.

## Not run

- Only the five benches above and the diagnostic copies named in the previous section were run.
- The ramp, linearity, bandwidth, stress, ring, comparator offset and encoder benches, the locked corners
  themselves and mismatch samples were outside this work.
- No crossing was built on slow_hot. The passive crossings were not combined with other temperatures or
  supplies, and sf and fs MOS were not tried.
- The core bandwidth row was not crossed, because fold_core has neither a layout nor a bench of its own at
  ac6d557.
