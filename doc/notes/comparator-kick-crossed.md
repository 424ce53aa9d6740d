# Comparator held its previous decision at the P4 crossing

At ss MOS and wcs HBT against bcs rppd and MIM (crossing P4, 27 C, 3.3 V), the DCLK timing bench's -0.1 mV
decision after a +500 mV one repeated the previous decision, so the bench gave no setup or hold figure (note
on the crossed corners). Every locked corner and the other seven crossings passed.

Cause: when the slave opens, its slave nodes jump by about 0.2 V, and the slave track pair's Cbc carries
that step into the master in favour of the previous decision. Two MIM capacitors (xcnp, xcnn, the smallest
MIM the kit allows) crossed from the other slave node to cancel it. The HBT's junction capacitance and the
MIM move with different corners (cjc x1.13 at hbt wcs, MIM area x0.9 at cap bcs), so no MIM size cancels
the kick at every crossing. The table gives the master's differential voltage around the latching edge of
the -0.1 mV decision, from copies of the timing deck that save the master nodes (runs o_tt, o_P4, o_P5 and
n_tt, n_P4, n_P5 under /tmp/runs/s26, made from the timing bench at tt of e01da58 and of 68a51fe with only
the corner sections changed). A kick towards the previous decision is positive here.

| Design | Crossing | 5 ps before the edge | 10 ps after | 20 ps after | 50 ps after | Decision |
|---|---|---|---|---|---|---|
| MIM cross capacitors | tt | -0.66 mV | -2.03 mV | -7.21 mV | -154 mV | right |
| MIM cross capacitors | P4 (hbt wcs, cap bcs) | -0.24 mV | +0.39 mV | +1.48 mV | +46 mV | previous one held |
| MIM cross capacitors | P5 (hbt bcs, cap wcs) | -1.29 mV | -5.35 mV | -21.0 mV | -221 mV | right |
| twin HBTs | tt | -0.39 mV | -0.45 mV | -1.25 mV | -43 mV | right |
| twin HBTs | P4 | -0.26 mV | -0.33 mV | -0.86 mV | -24 mV | right |
| twin HBTs | P5 | -0.53 mV | -0.59 mV | -1.85 mV | -77 mV | right |

With MIM, the first 15 ps after the edge moved the master by -1.4 mV at tt and -4.1 mV at P5 (more than
cancelled, against the previous decision) and by +0.6 mV at P4 (less than cancelled), which turned the
decision. With the twin HBTs that step is -0.06 to -0.07 mV at all three.

Fix: each cross device is now the slave track pair's twin, an npn13G2 of Nx = 1 with its collector on the
other slave node and its base on the master node, so the junction that cancels is the junction that kicks,
at every HBT corner and bias. Tried first with its emitter on its base and no current: the comparator and
timing decks then found no operating point at slow_cold under any of ngspice's steps (runs
d-comparator-slow_cold, d-timing-slow_cold). With self-heating left on the twins, or with their emitters on
their collectors, the comparator deck at slow_cold converged in true gmin stepping as the design without them
does (runs va, vd, base), but the first breaks the self-heating rule and the second puts the base-emitter
junction in the cancellation as well. The twins now each carry 3 uA from a sink like those under the
master's idle pairs. That current is the sink's on either slave node whatever the master does, so it adds no
differential signal. The comparator and timing decks find their operating points as before (one pass of
dynamic gmin stepping and then true gmin stepping, which the open operating point rule lists for every deck
with comparators in it).

Checked on 68a51fe (runs under /tmp/runs/s26): the timing bench gave setup 494.3 and 495.7 ps and hold 466.3
and 452.0 ps at slow_cold and tt (e-timing-slow_cold, e-timing-tt), and 498.3 and 426.7 ps at fast_hot
(e-timing-fast_hot); the comparator resolved in 338.1 ps at slow_cold and 300.9 ps at fast_hot
(e-comparator-slow_cold, e-comparator-fast_hot). At P3 to P6 the timing copies gave setup 491.4 to 502.2 ps
and hold 426.7 to 468.7 ps (tP3 to tP6). The new bench `timing_p4` runs the timing deck at P4 in CI, with
rows dclk_setup_p4 and dclk_hold_p4 (502.2 and 426.7 ps in h-timing_p4).

A twin's VCE is its Vbe at 3 uA less the slave's swing when master and slave disagree. The stress bench's
lowest VCE at fast_hot is still the slave latch's xq8, 0.198 V with the twins in place (f-stress-fast_hot)
against 0.194 V without them (o-stress-fast_hot, e01da58), so no twin went lower. npn_vce_low is judged at
slow_cold, where it gave 0.365 V (f-stress-slow_cold).

Operating points with mismatch. In the clean-clone run of bec6000 the comparator offset deck found no
operating point for its first die at slow_hot (the stretch row comparator_offset printed no value there;
dynamic and true gmin stepping, source stepping and the transient start all failed, with KLU naming a
twin's internal collector among the singular nodes). Copies of that run's deck at slow_hot with seeds 1 to
16 (runs under /tmp/runs/s26/off) missed the operating point for 5 of 16 dies with the twins on 3 uA sinks
(seeds 1, 3, 5, 9 and 13), and for 3 of 16 (seeds 5, 9 and 13) with the MIM cross capacitors, with twins on
their own emitters (no sink, with or without self-heating) and with twins whose emitters are on their
collectors. The MIM capacitors and the sinks draw mismatch of their own, so their dies differ from those of
the variants without them, which drew the same dies as each other; seeds 5, 9 and 13 failed in every
variant. Nodesets on the twins' emitters changed nothing for seeds 1, 3 and 5. Besides those, a die gave no
figure where one comparator's offset lay beyond the deck's +-15 mV ramp: seeds 8 and 15 with the sinks,
seed 1 of the variants without them, none with MIM. Self-heating off in every device of the comparator
(`selft = 0`, as the rule asks of devices under 0.5 mW) made it worse: 7 of 16 dies lost the point
(m-offset-sh16c).

Fix of the deck, not of the comparator: every slave's second node gets a nodeset beside the first, so that
the held state is set on both sides, and the input starts balanced and ramps over -40 to +40 mV. On the
+-15 mV deck the second nodeset alone brought the twins to 3 of 16 lost (seeds 5, 9 and 13, run_sn copies);
with the wider ramp started at -40 mV it was 5 of 16 (m-offset-sh16), and started balanced 3 of 16
(m-offset-sh16b), which is what the deck now does. The four dies of the row then gave 3.08 to 5.82 mV of
sigma, the first die at slow_hot with one comparator at 16.8 mV (m-offset-rows). The deck still goes past one
pass of gmin stepping for every die, with either cross cancellation, so this stays under the open operating
point rule.
