# Crossed corners

The locked corners pair slow devices with low supply and fast devices with high supply, and every passive
and HBT section follows the MOS corner. The specification allows any process with VCC from 3.0 to 3.6 V,
VDDL from 1.08 to 1.32 V and -40 to 105 C, so other pairings are possible. Before the corners count as
closed, each block's shortest bench was run once at the crossings below, outside CI, on the nominal die
(`--samples 0`).

The figures come from two commits, each run from a separate work tree of its commit. The comparator and
timing rows are from ac6d557. The loop, start-up, folder and trim DAC rows are from 5b9bc1a, which adds a
PTAT output (xmpt, xmnpt) to the bias block and a trim DAC on the outputs of each fine folder. At 5b9bc1a
the comparator and timing benches differ from ac6d557 only by the bias block's new port, so they were not
run again.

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
`--corner slow_cold --at vdd=3.6 --at vddl=1.32` for B. The loop, start-up and trim DAC decks never use
`{vddl}` and signoff refuses the option for them, so they got only the VCC setting. The trim DAC deck sets
VDDL to 1.08 and 1.32 V itself at every crossing. Their passives and HBT are the corners' own.

The P crossings were run in ngspice outside signoff. For the plain decks we took the tt run's `run.sp` and
`cells.spice` and changed only the `.lib` sections of the corner libraries. For the folder bench we edited a
copy of the tt run's `header.spice` the same way and ran `python3 -m quafold.folders` from the work tree's
root, with `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_DIR` on the copies and the tt values of
`SIGNOFF_CORNER`, `_PROCESS`, `_VDD`, `_TEMP`, `_SEED` and `_VDDL`. Each hand run had the kit's `.spiceinit`
beside its deck and `PDK=ihp-sg13g2` set. The folder bench holds every TRIM pin at code 7, which trims
nothing.

With the tt sections left in, the same hand runs gave exactly signoff's tt figures, apart from CPU time,
at both commits. At ac6d557 these were loop-tt-check, startup-tt-check, comparator-tt-check,
timing-tt-check and folders-tt-check, and at 5b9bc1a loop-tt-check, startup-tt-check, folders-tt-check and
trim_dac-tt-check. The folder sweep's data files differ only in the number of printed digits, because the
kit's `.spiceinit` does not set `numdgt`.

Every run has its own folder, named bench-crossing (folders-P3, for example), under `/tmp/runs/cc` for
ac6d557 and under `/tmp/runs/cc2` for 5b9bc1a. At most three simulations ran at once.

## Results

| Bench | Figure | Limit | Commit | tt | A | B | P1 | P2 | P3 | P4 | P5 | P6 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| comparator | resolve_ps | at most 400 ps | ac6d557 | 301.4 pass | 303.9 pass | 293.4 pass | 303.4 pass | 302.2 pass | 346.9 pass | 354.1 pass | 259.8 pass | 253.5 pass |
| timing | setup_ps | at least 100 ps | ac6d557 | 496.6 pass | 496.2 pass | 496.7 pass | 494.3 pass | 498.8 pass | 497.0 pass | no figure, fail | 492.7 pass | 495.8 pass |
| timing | hold_ps | at least 100 ps | ac6d557 | 451.8 pass | 449.7 pass | 453.4 pass | 456.6 pass | 445.4 pass | 443.7 pass | no figure, fail | 468.8 pass | 461.9 pass |
| loop | phase_margin_deg | at least 45 deg | 5b9bc1a | 95.4 pass | 96.2 pass | 94.8 pass | 94.8 pass | 96.1 pass | 94.7 pass | 96.1 pass | 94.8 pass | 96.2 pass |
| startup | settle_us | at most 10 us | 5b9bc1a | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass |
| folders | folder_sign_errors | 0 | 5b9bc1a | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass |
| folders | folder_asymmetry_pct | at most 5 % | 5b9bc1a | 0.64 pass | 3.11 pass | 0.61 pass | 0.54 pass | 0.78 pass | 0.70 pass | 1.02 pass | 0.50 pass | 0.65 pass |
| folders | flag_errors | 0 | 5b9bc1a | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass |
| trim_dac | current_error_pct | at most 2 % | 5b9bc1a | 0.0001 pass | 1.02 pass | 0.95 pass | 1.14 pass | 1.39 pass | 1.17 pass | 1.46 pass | 1.20 pass | 1.32 pass |
| trim_dac | unit_current_ua | none | 5b9bc1a | 15.99 | 22.20 | 11.34 | 14.56 | 17.73 | 14.57 | 17.74 | 14.56 | 17.71 |

The comparator's resolve time spreads from 253.5 ps (P6) to 354.1 ps (P4). The P crossings with ss MOS are
the slowest. At A and B, where the logic supply moves against the MOS corner, the figure stays within 8 ps
of tt.

The loop's phase margin stays between 94.7 and 96.2 deg with the PTAT output in place. Its unity-gain
frequency follows the resistor corner, from 4.0 MHz (P3) to 6.0 MHz (P6). The start-up figure is the
settling after the end of each supply ramp. Every bias that the deck watches was within 1 % by 0.75 to
0.85 us on the 1 us ramp and by 689 to 846 us on the 1 ms ramp. NPTAT is not among them.

The 3.11 % of asymmetry at A is F2's, and no other folder at any crossing passed 1.02 % (F2 at P4). Every
folder kept its sign changes and the flags were right at every crossing, with the trim DACs on the outputs.

The trim DAC's error is taken against the tt drops scaled by T/300.15 K, so A and B are judged at their
own temperature. The unit current follows the PTAT law and the resistor corner, from 11.34 uA at B to
22.20 uA at A. The shift per code was 5.92 mV (B) to 9.78 mV (A) and 7.60 to 7.80 mV at the P crossings,
against 7.69 mV at tt. The unit cells' drains stayed at 0.737 V (A) or above, and the switch rail between
2.17 V (A) and 2.43 V (B). The drops at VDDL = 1.08 V and 1.32 V agree to 1e-6 mV at every crossing.

The operating points were found as follows. Each cell gives analyses, passes of dynamic gmin stepping, and
steps beyond one pass, as the bench printed them. The folder bench printed `solver_retries = 0` at every
crossing at both commits, and the plain decks print no such figure. At P4 the timing deck stopped before
its effort line, so its cell is counted from the ngspice log in the same way.

| Bench | Commit | tt | A | B | P1 | P2 | P3 | P4 | P5 | P6 |
|---|---|---|---|---|---|---|---|---|---|---|
| comparator | ac6d557 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 0 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| timing | ac6d557 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 0 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| loop | 5b9bc1a | 3, 3, 0 | 3, 3, 0 | 3, 3, 0 | 3, 3, 0 | 3, 3, 0 | 3, 0, 0 | 3, 3, 0 | 3, 3, 0 | 3, 3, 0 |
| startup | 5b9bc1a | 1, 0, 0 | 1, 1, 0 | 1, 1, 0 | 1, 0, 0 | 1, 1, 0 | 1, 0, 0 | 1, 1, 0 | 1, 0, 0 | 1, 1, 0 |
| folders | 5b9bc1a | 2, 2, 0 | 2, 2, 0 | 2, 6, 1 | 2, 2, 0 | 2, 2, 0 | 2, 2, 0 | 2, 2, 0 | 2, 2, 2 | 2, 2, 2 |
| trim_dac | 5b9bc1a | 2, 0, 0 | 2, 0, 0 | 2, 0, 0 | 2, 0, 0 | 2, 0, 0 | 2, 0, 0 | 2, 0, 0 | 2, 0, 0 | 2, 0, 0 |

The trim DAC bench found every point by direct Newton. Steps beyond one gmin pass were taken by the
comparator and timing decks at every crossing but P3, and by the folder sweep at B (true gmin stepping once)
and at P5 and P6 (true gmin stepping twice, each time after a failed dynamic pass). The loop took none at
5b9bc1a. None of them stopped a bench, and they fall under the open operating point rule.

## Misses and failures

Every run at 5b9bc1a ended normally and gave its figures, and none missed its limit. The one miss is from
ac6d557.

**Timing bench at P4 (ac6d557).** The deck stopped with "the data did not change after the slow decision at
edge 3", so it gave no setup or hold figure. That is the -0.1 mV decision that follows a +500 mV one. The
comparator bench at the same crossing passed with 1 mV.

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

## Trim current at the resistor corners

At every P crossing the seven drops moved from their tt values by nearly the same fraction (within
0.05 %), so the error is a gain error and not one of particular codes. Its sign follows rppd. The drops
moved by -1.12 to -1.20 % at wcs and by +1.27 to +1.46 % at bcs, and the MOS and HBT corners shift them by
up to 0.12 % against P1 and P2. This is the split given in the note "Trim current drifted at slow_hot with
the cascodes on the switch rail". The folder load (w = 2 um, l = 1.59 um) has about 15 % of its
resistance in rppd heads and the core's xr1 2.6 %, and the kit's head resistance (35 ohm·um / w at each
end) is the same in every resistor corner.

We checked it with two copies of the trim DAC deck whose eight folder loads are w = 10 um, l = 8 um, a
similar resistance with 3 % of it in heads.

| Copy | Made from | Folder loads | Drops against tt |
|---|---|---|---|
| trim_dac-P2 | bench as it stands | w = 2 um, l = 1.59 um | +1.39 % |
| diag-trim_dac-tt-wide | trim_dac-tt-check | w = 10 um, l = 8 um | reference |
| diag-trim_dac-P2-wide | trim_dac-P2 | w = 10 um, l = 8 um | +0.14 % |

The bench's loads are those of fold_core (XL0P to XL3N), so the chip behaves the same way, and P4 leaves
0.54 % of the 2 % row. Since no limit was missed, no change is proposed. Matching the heads' share between
the folder loads and xr1 would remove most of the error, but the folder loads also set the core's
bandwidth, so this was not tried.

## NPTAT at start-up

The start-up deck watches NB, NS, vbg and the two sink currents. NPTAT is not among them, and in that deck
it carries only the bias block's own diode. We ran copies of the start-up decks of startup-tt-check,
startup-A, startup-B and startup-P4 with one trim unit cell (w = 8 um, l = 3 um, VDS = 0.9 V) on each
block's NPTAT, and timed its current as the deck times the other biases.

| Copy | NPTAT | Unit cell current | Within 1 %, 1 us ramp | Within 1 %, 1 ms ramp |
|---|---|---|---|---|
| diag-startup-nptat-tt | 0.947 V | 16.03 uA | 0.81 us | 772 us |
| diag-startup-nptat-A | 0.940 V | 22.30 uA | 0.87 us | 854 us |
| diag-startup-nptat-B | 0.967 V | 11.35 uA | 1.01 us | 707 us |
| diag-startup-nptat-P4 | 1.020 V | 17.76 uA | 0.82 us | 803 us |

The PTAT current settles with the other biases, at most 0.01 us after the end of a ramp (B), far inside the
10 us row. The gate load of the four trim DACs on NPTAT was not modelled. We propose that the start-up
deck time one unit cell on NPTAT as well, so that the bias_startup row covers the new output. No bench was
changed here.

## Not run

- At ac6d557 only the comparator, timing, loop, start-up and folder benches were run, with the timing copies
  named above. At 5b9bc1a only the loop, start-up, folder and trim DAC benches were run, with the trim DAC
  and start-up copies named above.
- The comparator and timing benches were not run at 5b9bc1a, so the timing miss at P4 has not been
  checked again there.
- The trim DAC was run only at the bench's codes (0, 7, 8 and 15), and the folder bench only at code 7.
- Commit 0367c1a, which raises the PTAT unit to 18 uA (xmpt) and sets new tt drops in the trim DAC deck, was
  not run at the crossings.
- The ramp, linearity, bandwidth, stress, ring, comparator offset and encoder benches, the locked corners
  themselves and mismatch samples were outside this work.
- No crossing was built on slow_hot. The passive crossings were not combined with other temperatures or
  supplies, and sf and fs MOS were not tried.
- The core bandwidth row was not crossed, because fold_core has neither a layout nor a bench of its own at
  either commit.
