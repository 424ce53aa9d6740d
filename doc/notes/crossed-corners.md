# Crossed corners

The locked corners pair slow devices with low supply and fast devices with high supply, and every passive
and HBT section follows the MOS corner. The specification allows any process with VCC from 3.0 to 3.6 V,
VDDL from 1.08 to 1.32 V and -40 to 105 C, so other pairings are possible. Before the corners count as
closed, each block's shortest bench was run once at the crossings below, outside CI, on the nominal die
(`--samples 0`).

Two rounds were run. The first, on d38218b, found one failure: the comparator repeated its previous
decision in the timing bench at P4. The second, on 68a51fe, where that is mended (note on the comparator
that held its previous decision at the P4 crossing), ran the comparator and timing benches again at every
crossing and all six benches at four more crossings, C, D, SF and FS. Its results come first; the first
round's sections follow as they were written.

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
| C | ss | wcs | wcs | 105 C | 3.6 V | 1.32 V |
| D | ff | bcs | bcs | -40 C | 3.0 V | 1.08 V |
| SF | sf (diode tt) | typ | typ | 27 C | 3.3 V | 1.2 V |
| FS | fs (diode tt) | typ | typ | 27 C | 3.3 V | 1.2 V |

C and D are the two pairings of process, temperature and supply that A and B leave out: slow and hot at high
supply, fast and cold at low supply. SF and FS cross the NMOS against the PMOS, which the level shifters,
the CML-to-CMOS converters and the trim DACs' switches see. The crossings are the table `CROSSINGS` of
`quafold/crossing.py`.

## Second round, on 68a51fe

### Method

`python3 -m quafold.crossing DECK CROSSING` rewrites signoff's header to the crossing's process sections,
temperature and supplies, keeping the die's seed and mismatch, and runs the plain deck `benches/DECK.sp`
under it once, as signoff runs it at a locked corner. CI runs it for the timing deck at P4 (bench
`timing_p4`, rows dclk_setup_p4 and dclk_hold_p4). For this round it ran by hand from the work tree at
68a51fe, with `SIGNOFF_HEADER` and `SIGNOFF_NETLIST` on the header and cells of signoff's folder bench at tt
(run cx-folders-tt, which holds all nine cells), `SIGNOFF_DIR` on each run's own folder and the kit's
`.spiceinit` copied into it. The folder bench ran as `python3 -m quafold.folders` with `SIGNOFF_HEADER` on
the header rewritten by the same function. The tt references are signoff's own runs of 68a51fe
(k-comparator-tt, e-timing-tt). Every run has its folder under `/tmp/runs/s26/cx`, named bench-crossing.
Six ran at once, beside a ramp for part of the time, so their CPU seconds are those of a loaded machine.

### Results

| Bench | Figure | Limit | tt | A | B | C | D | P1 | P2 | P3 | P4 | P5 | P6 | SF | FS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| comparator | resolve_ps | at most 400 ps, judged at slow_cold | 300.8 | 303.7 | 292.9 | 398.0 | 242.3 | 301.7 | 301.2 | 346.7 | 353.3 | 259.7 | 253.0 | 300.9 | 301.8 |
| timing | setup_ps | at least 100 ps | 495.7 | 494.1 | 496.1 | 490.9 | 494.9 | 493.4 | 498.6 | 494.8 | 502.2 | 491.4 | 495.4 | 498.3 | 493.7 |
| timing | hold_ps | at least 100 ps | 452.0 | 450.0 | 453.5 | 403.0 | 478.7 | 456.9 | 445.7 | 443.9 | 426.7 | 468.7 | 462.1 | 446.3 | 455.0 |

| Bench | Figure | Limit | C | D | SF | FS |
|---|---|---|---|---|---|---|
| loop | phase_margin_deg | at least 45 deg | 94.7 | 96.4 | 95.5 | 95.4 |
| startup | settle_us | at most 10 us | 0.25 | 0.28 | 0.26 | 0.23 |
| startup | itrim_unit_ua | none | 20.64 | 15.47 | 18.02 | 18.03 |
| folders | folder_sign_errors | 0 | 0 | 0 | 0 | 0 |
| folders | folder_asymmetry_pct | at most 5 % | 3.24 | 0.73 | 0.65 | 0.63 |
| folders | flag_errors | 0 | 0 | 0 | 0 | 0 |
| trim_dac | current_error_pct | at most 2 % | 0.89 | 1.07 | 0.014 | 0.016 |
| trim_dac | unit_current_ua | none | 20.57 | 15.37 | 17.95 | 17.94 |
| trim_dac | shift_per_code_mv | none | 10.78 | 6.78 | 8.63 | 8.63 |
| trim_dac | cell_vds_min_v | none | 0.843 | 0.785 | 0.841 | 0.799 |
| trim_dac | rail_v | none | 2.481 | 2.141 | 2.331 | 2.284 |

Every run ended normally and gave its figures, and no figure missed its limit. The timing bench now decides
right at P4, with 502.2 ps of setup and 426.7 ps of hold.

The comparator's resolve time is judged at slow_cold alone, as the specification sets it, and heat slows it
more than the supply does. At C it took 398.0 ps, and the design before the mend took 400.1 ps there
(j-comparator-C-old, run from e01da58 by `signoff sim ... comparator --corner slow_hot --at vdd=3.6 --at
vddl=1.32`), so the twins did not cause it. At the locked slow_hot corner, which no row judges, it took
430.9 ps (j-comparator-sh-new). Its slower edge is the rising one (284.3 ps falling at C). The timing bench,
which judges whether the encoder's DCLK edge still finds the data, kept at least 403.0 ps of hold and
490.9 ps of setup at C.

The folder asymmetry at C, 3.24 %, is F2's, as at A (3.11 %).

The operating points were found as in the first round: the comparator and timing decks with one pass of
dynamic gmin stepping and then true gmin stepping at every crossing but P2 (one pass only); the loop and
start-up decks directly or in one pass; the trim DAC deck directly; and the folder sweep with up to four
steps past one pass (D), all with no solver retry. These fall under the open operating point rule.

### Not run in the second round

- The loop, start-up, folder and trim DAC benches were not run again at A, B and P1 to P6. Their decks hold
  no comparator, and none of their blocks changed between d38218b and 68a51fe, so the first round's figures
  stand for them.
- The ramp, linearity, bandwidth, stress, ring, comparator offset and encoder benches, and mismatch samples,
  were outside both rounds, apart from the stress bench at the locked corners in the note on the comparator.
- The crossings were not combined with mismatch dies, nor SF and FS with other temperatures or supplies.
- The core bandwidth row was not crossed, because fold_core has neither a layout nor a bench of its own.

## First round, on d38218b

Every figure from here to the end of the note comes from commit d38218b, run from a separate work tree of that
commit. The circuits and decks are unchanged from there to cd35bc3, which only reordered Python and added
tests. At d38218b the bias block has a PTAT output (xmpt, xmnpt) sized for a trim unit of 18 uA, four trim
DACs sit on the fine folder outputs with their TRIM pins at code 7, and the start-up bench watches one trim
unit cell on NPTAT with the four trim DACs' gate load. The earlier rounds at ac6d557 and 5b9bc1a are quoted
only where this round repeats them. Crossings C, D, SF and FS were not part of it.

### Method

The tt reference, A and B were run by `signoff sim signoff/quafold.toml BENCH --samples 0`, with
`--corner tt`, with `--corner fast_hot --at vdd=3.0 --at vddl=1.08` for A, and with
`--corner slow_cold --at vdd=3.6 --at vddl=1.32` for B. The loop, start-up and trim DAC decks never use
`{vddl}`, and signoff refused the option for them (trim_dac-A-vddl, loop-B-vddl and startup-B-vddl, which
simulated nothing), so they got only the VCC setting. The trim DAC deck sets VDDL to 1.08 and 1.32 V itself
at every crossing. At A and B the passives and HBT are the corners' own.

The P crossings were run in ngspice outside signoff. For the plain decks we took the tt run's `run.sp` and
`cells.spice` and changed only the `.lib` sections of the corner libraries. For the folder bench we edited a
copy of the tt run's `header.spice` the same way and ran `python3 -m quafold.folders` from the work tree's
root, with `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_DIR` on the copies and the tt values of
`SIGNOFF_CORNER`, `_PROCESS`, `_VDD`, `_TEMP`, `_SEED` and `_VDDL`. Each hand run had the kit's `.spiceinit`
beside its deck and `PDK=ihp-sg13g2` set.

We checked the method again with one hand run per bench with the tt sections left in (comparator-tt-check,
timing-tt-check, loop-tt-check, startup-tt-check, folders-tt-check and trim_dac-tt-check). Each gave exactly
signoff's tt figures and operating-point counts, apart from CPU time. The folder sweep's data files differ
only in the number of printed digits (at most 0.5 nV), because the kit's `.spiceinit` does not set `numdgt`.

Every run has its own folder under `/tmp/runs/cc3`, named bench-crossing (folders-P3, for example). At most
three simulations ran at once.

### Results

| Bench | Figure | Limit | tt | A | B | P1 | P2 | P3 | P4 | P5 | P6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| comparator | resolve_ps | at most 400 ps | 302.0 pass | 303.9 pass | 293.6 pass | 302.7 pass | 302.5 pass | 347.2 pass | 354.5 pass | 259.8 pass | 253.5 pass |
| timing | setup_ps | at least 100 ps | 496.3 pass | 496.2 pass | 496.6 pass | 494.7 pass | 498.7 pass | 496.8 pass | no figure, fail | 492.7 pass | 495.9 pass |
| timing | hold_ps | at least 100 ps | 451.7 pass | 449.7 pass | 453.4 pass | 456.7 pass | 445.4 pass | 443.7 pass | no figure, fail | 468.8 pass | 461.9 pass |
| loop | phase_margin_deg | at least 45 deg | 95.4 pass | 96.3 pass | 94.8 pass | 94.8 pass | 96.2 pass | 94.8 pass | 96.1 pass | 94.9 pass | 96.3 pass |
| startup | settle_us | at most 10 us | 0.25 pass | 0.16 pass | 0.40 pass | 0.29 pass | 0.19 pass | 0.35 pass | 0.24 pass | 0.24 pass | 0.14 pass |
| startup | itrim_unit_ua | none | 18.03 | 25.08 | 12.76 | 16.42 | 19.98 | 16.41 | 19.97 | 16.43 | 19.98 |
| folders | folder_sign_errors | 0 | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass |
| folders | folder_asymmetry_pct | at most 5 % | 0.64 pass | 3.11 pass | 0.61 pass | 0.54 pass | 0.78 pass | 0.70 pass | 1.02 pass | 0.50 pass | 0.65 pass |
| folders | flag_errors | 0 | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass |
| trim_dac | current_error_pct | at most 2 % | 0.0001 pass | 1.06 pass | 0.99 pass | 1.14 pass | 1.39 pass | 1.15 pass | 1.47 pass | 1.21 pass | 1.31 pass |
| trim_dac | unit_current_ua | none | 17.95 | 24.93 | 12.72 | 16.35 | 19.90 | 16.35 | 19.91 | 16.33 | 19.87 |
| trim_dac | shift_per_code_mv | none | 8.63 | 10.98 | 6.64 | 8.53 | 8.75 | 8.54 | 8.76 | 8.53 | 8.74 |
| trim_dac | cell_vds_min_v | none | 0.821 | 0.745 | 0.882 | 0.813 | 0.830 | 0.854 | 0.871 | 0.768 | 0.786 |
| trim_dac | rail_v | none | 2.309 | 2.168 | 2.434 | 2.274 | 2.348 | 2.349 | 2.421 | 2.194 | 2.269 |

The comparator's resolve time spreads from 253.5 ps (P6) to 354.5 ps (P4), and the P crossings with ss MOS
are the slowest. At A and B, where the logic supply moves against the MOS corner, the figure stays within
8.4 ps of tt. These are the figures of ac6d557 to within 0.8 ps.

The loop's phase margin stays between 94.8 and 96.3 deg with the 18 uA PTAT output in place. Its unity-gain
frequency follows the resistor corner, from 4.02 MHz (P3) to 5.96 MHz (P6).

The start-up figure is the settling after the end of each supply ramp. It is no longer zero, because the
trim unit cell on NPTAT settles after the fast ramp has ended. Every crossing settled within 0.40 us (B),
far inside the 10 us row. The section on start-up below gives the cause.

The folder figures are those of 5b9bc1a at every crossing. The 3.11 % of asymmetry at A is F2's, and no other
folder at any crossing passed 1.02 % (F2 at P4). Every folder kept its sign changes and the flags were right
at every crossing, with the trim DACs on the outputs at code 7, which trims nothing.

The trim DAC's error is taken against the tt drops scaled by T/300.15 K, so A and B are judged at their own
temperature. The unit current follows the PTAT law and the resistor corner, from 12.72 uA at B to 24.93 uA
at A. The unit cells' drains stayed at 0.745 V (A) or above. The drops at VDDL = 1.08 V and 1.32 V agree to
1e-7 mV at every crossing.

The operating points were found as follows. Each cell gives analyses, passes of dynamic gmin stepping, and
steps beyond one pass, as the bench printed them. The folder bench printed `solver_retries = 0` at every
crossing, and the plain decks print no such figure. At P4 the timing deck stopped before its effort line, so
its cell is counted from the ngspice log in the same way.

| Bench | tt | A | B | P1 | P2 | P3 | P4 | P5 | P6 |
|---|---|---|---|---|---|---|---|---|---|
| comparator | 1, 1, 0 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 0 | 1, 1, 0 | 1, 1, 1 | 1, 1, 1 |
| timing | 1, 1, 0 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 0 | 1, 1, 0 | 1, 1, 1 | 1, 1, 1 |
| loop | 3, 3, 0 | 3, 3, 0 | 3, 3, 0 | 3, 3, 0 | 3, 3, 0 | 3, 3, 0 | 3, 3, 0 | 3, 3, 0 | 3, 3, 0 |
| startup | 1, 0, 0 | 1, 1, 0 | 1, 1, 0 | 1, 0, 0 | 1, 1, 0 | 1, 0, 0 | 1, 1, 0 | 1, 0, 0 | 1, 1, 0 |
| folders | 2, 2, 2 | 2, 2, 0 | 2, 6, 1 | 2, 2, 0 | 2, 2, 0 | 2, 2, 0 | 2, 2, 0 | 2, 2, 2 | 2, 2, 2 |
| trim_dac | 2, 0, 0 | 2, 0, 0 | 2, 0, 0 | 2, 0, 0 | 2, 0, 0 | 2, 0, 0 | 2, 0, 0 | 2, 0, 0 | 2, 0, 0 |

The trim DAC bench found every point by direct Newton, and the loop and start-up decks in at most one gmin
pass. The comparator and timing decks went on to true gmin stepping after a failed dynamic pass at A, B, P1,
P2, P5 and P6. The folder sweep did the same once at B, and twice (once for each analysis) at tt, P5 and P6.
At tt this is new since 5b9bc1a, where the sweep needed one pass for each analysis. None of them stopped a
bench, and they fall under the open operating point rule.

### Misses and failures

Every run ended normally and gave its figures, except the timing bench at P4 and the three attempts that
signoff refused (see Method). No figure that was given missed its limit.

**Timing bench at P4.** The deck stopped with "the data did not change after the slow decision at edge 3",
so it gave no setup or hold figure (timing-P4). This is the -0.1 mV decision that follows a +500 mV one.
The comparator bench at the same crossing passed with 1 mV (comparator-P4). The miss is the one first seen
at ac6d557.

At ac6d557 we ran copies of the timing deck that save the master and slave nodes of the comparator under
test and print each decision. At d38218b we ran the copy with the MIM section moved to wcs again. The table
gives the master's differential voltage 5 ps before the latching edge for the two 0.1 mV decisions.

| Copy | Commit | MOS | HBT | rppd | MIM | Master at -0.1 mV after +500 mV | Master at +0.1 mV after -500 mV | Decision at -0.1 mV | Setup, hold |
|---|---|---|---|---|---|---|---|---|---|
| diag-timing-tt | ac6d557 | tt | typ | typ | typ | -0.66 mV | +2.88 mV | right | 496.6 ps, 451.8 ps |
| diag-timing-P4 | ac6d557 | ss | wcs | bcs | bcs | -0.24 mV | +2.56 mV | previous one held | none |
| diag-timing-P4-capwcs | ac6d557 | ss | wcs | bcs | wcs | -0.51 mV | +2.83 mV | right | 503.7 ps, 428.0 ps |
| diag-timing-P4-hbttyp | ac6d557 | ss | typ | bcs | bcs | -0.43 mV | +2.83 mV | right | 505.6 ps, 419.5 ps |
| diag-timing-P4-capwcs | d38218b | ss | wcs | bcs | wcs | -0.51 mV | +2.83 mV | right | 503.5 ps, 427.9 ps |

The copies of ac6d557 are under `/tmp/runs/cc` and the one of d38218b under `/tmp/runs/cc3`. At d38218b the
capwcs copy gave the same master voltages and, within 0.2 ps, the same setup and hold as at ac6d557. With
wcs MIM the -0.1 mV decision regenerated to -288 mV, so the bias block's changes since ac6d557 have not
moved the cause.

In diag-timing-P4 the master still stood on the right side before the edge, and 100 ps after the edge it had
regenerated to the previous decision. At ac6d557 either wcs HBT or bcs MIM alone left the decision right, so
the miss needs both together. The cause is the kick that the comparator's own comments describe. When the
slave opens, the slave track pair's Cbc carries its step into the master in favour of the previous decision,
and the MIM cross capacitors xcnp and xcnn cancel most of it. With the most Cbc (hbt wcs) against the least
MIM (cap bcs) the cancellation falls short. Note that this decision has little margin at any crossing, since
the master was only 0.66 mV from balance at tt (diag-timing-tt).

Proposed fix, untested. The cancellation should follow the HBT corner, for example with the collector-base
junctions of dummy npn13G2 (collector on SP or SN, base on MP or MN, emitter tied to base) in place of the
cap_cmim cross capacitors in spice/comparator.sp. Such dummies carry no current and need `selft=0`, and the
comparator and timing benches must then be checked for their operating point at slow_cold and fast_hot.
More master gain ahead of the latching edge would widen the margin as well. No circuit or bench file was
changed here. The mend in 68a51fe follows this proposal, with a 3 uA sink under each twin, because without
current the twins cost the comparator deck its operating point at slow_cold (note on the comparator that held
its previous decision at the P4 crossing).

### Trim current at the resistor corners

At every P crossing the seven drops moved from their tt values by nearly the same fraction (within
0.05 %), so the error is a gain error and not one of particular codes. Its sign follows rppd. The drops moved
by -1.11 to -1.21 % at wcs and by +1.26 to +1.47 % at bcs, and the MOS and HBT corners shift them by up to
0.13 % against P1 and P2. This is the split given in the note "Trim current drifted at slow_hot with the
cascodes on the switch rail". The folder load (w = 2 um, l = 1.59 um) has about 15 % of its resistance in
rppd heads and the core's xr1 2.6 %, and the kit's head resistance (35 ohm·um / w at each end) is the same
in every resistor corner.

We checked it with two copies of the trim DAC deck whose eight folder loads are w = 10 um, l = 8 um, a
similar resistance with 3 % of it in heads.

| Copy | Made from | Folder loads | Drops against tt |
|---|---|---|---|
| trim_dac-P2 | bench as it stands | w = 2 um, l = 1.59 um | +1.39 % |
| diag-trim_dac-tt-wide | trim_dac-tt-check | w = 10 um, l = 8 um | reference |
| diag-trim_dac-P2-wide | trim_dac-P2 | w = 10 um, l = 8 um | +0.14 % |

The bench's loads are those of fold_core (XL0P to XL3N), so the chip behaves the same way, and P4 leaves
0.53 % of the 2 % row. Since no limit was missed, no change is proposed. Matching the heads' share between
the folder loads and xr1 would remove most of the error, but the folder loads also set the core's
bandwidth, so this was not tried.

### Trim unit cell at start-up

The start-up deck now times one trim unit cell (w = 8 um, l = 3 um, VDS = 1.0 V) on each bias block's NPTAT,
which carries 5.8 pF for the four trim DACs' gate load. We ran copies of the deck of startup-tt and startup-B
that print each watched signal's last time outside 1 % of its final value.

| Copy | NB, NS, vbg and sink currents, 1 us ramp | Trim cell, 1 us ramp | NB, NS, vbg and sink currents, 1 ms ramp | Trim cell, 1 ms ramp |
|---|---|---|---|---|
| diag-startup-tt | 0.80 us | 1.25 us | 758 us | 772 us |
| diag-startup-B | 0.76 us | 1.40 us | 689 us | 708 us |

The trim cell is the last signal to settle on both ramps. On the slow ramp it is still inside the ramp, so
only the fast ramp sets the figure. NPTAT is charged by the PTAT current alone, and the settling broadly grows
as that current falls, from 0.14 to 0.24 us at P2, P4 and P6 (20.0 uA) to 0.40 us at B (12.8 uA). Since the
worst case is 25 times inside the row, no change is proposed. At the other crossings the signal that set the
figure was not identified.

### Not run

- At d38218b only the comparator, timing, loop, start-up, folder and trim DAC benches were run, at tt and
  the eight crossings, with the copies diag-timing-P4-capwcs, diag-trim_dac-tt-wide, diag-trim_dac-P2-wide,
  diag-startup-tt and diag-startup-B.
- The timing copies diag-timing-tt, diag-timing-P4 and diag-timing-P4-hbttyp were not run again at d38218b,
  so their rows are from ac6d557.
- The loop, start-up and trim DAC benches were not run with VDDL at A and B, because signoff refused the
  setting for them.
- The trim DAC was run only at the bench's codes (0, 7, 8 and 15), and the folder bench only at code 7.
- The ramp, linearity, bandwidth, stress, ring, comparator offset and encoder benches, the locked corners
  themselves and mismatch samples were outside this work.
- No crossing was built on slow_hot. The passive crossings were not combined with other temperatures or
  supplies, and sf and fs MOS were not tried.
- The core bandwidth row was not crossed, because fold_core has neither a layout nor a bench of its own at
  d38218b.
