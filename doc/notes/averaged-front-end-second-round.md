# Averaged front end, second round of operating points

We took the averaged converter's DC decks apart once more, block by block, to find what keeps Newton and
gmin stepping from their operating points. The averaged design is still outside the converter. All runs
are schematic, one thread each, KLU with 3.3 nS shunts, op only, on the front end of the averaged work
tree (branch `averaged`), with the bias block replaced by ideal sources at each corner's NB, NPTAT and NS
where named.

## Ring deck, without comparators

With ideal bias sources and no nodesets at all, the ring deck (followers, strings, fine array, ring,
coarse folders) finds its point in one pass of gmin stepping at every corner, in 1.6 to 6 s, with or
without the trim DACs, once the followers run with `selft = 0`. With the followers' self-heating (and
their thermal nodesets) slow_hot fails every step up to source stepping. The mid-scale nodesets written
at tt were not needed at any corner. Those one Vbe below a resistive level are off by 0.1 to 0.2 V at the
other corners, and we dropped them.

| Ring deck, ideal bias, no nodesets | tt | fast_hot | slow_cold | slow_hot |
|---|---|---|---|---|
| followers `selft = 0`, no trim DACs | one gmin pass | one gmin pass | one gmin pass | one gmin pass |
| followers self-heating, trim DACs | one gmin pass | one gmin pass | one gmin pass | none |

With the real bias block the same deck stalled at slow_cold on the start-up's fold (note on the bias
start-up on the gmin path). The start-up that senses vbg removes that fold, and the work tree carries it.

## Trim DAC level shifters

The cross-coupled PMOS level shifters hang on the switch rail, which one PTAT unit through two stacked
diodes makes and which can source almost nothing. On its way to the point Newton passed through states with
a pair's PMOS on, which pulled the rail down, turned off the cascodes and switches and left the cells' drains
without current ("singular matrix" at the shifters' nodes). In the work tree each switch gate is now pulled
down against a PMOS source of 1/20 unit from VCC, gated from the rail's mirror, with no regenerative pair,
and the released gates go to VCC. The DAC's bench then finds both points by direct Newton at tt and
slow_cold and in one gmin pass at fast_hot and slow_hot, for codes 0, 7, 8 and 15, with trim current errors
of 0.16 % at tt and 1.21 % at slow_cold. The four DACs draw 3 to 6 uA more.

## Comparators

With the comparators and the clock tree added, gmin stepping fails at every corner, and without nodesets
the point is found only by true gmin stepping (tt, slow_hot), source stepping (slow_cold) or not at all
(fast_hot). At slow_cold dynamic gmin stepping stalls at 3.3e-5 S whatever the nodesets:

| Front end at slow_cold, ideal bias | Result |
|---|---|
| as designed | fold at 3.3e-5 S, true gmin fails, source stepping 332 s |
| master latch pairs (xq3, xq4) removed in all 19 comparators | one gmin pass, 35 s |
| slave latch pairs removed | gmin stepping fails |
| master latch pair removed in one comparator only | fold moves to 3.2e-5 S |
| trickle resistors of the slave halved or doubled | fold at 3.2e-5 and 3.3e-5 S |

Just above the fold every master's output is inverted against its preamp, so the masters sit on their
unstable middle branch. The next section gives why they got there. The
clock tree alone, one comparator with the clock tree, and the 19 comparators with ideal inputs are each
direct. The clock tree with the 19 comparators and the masters' mid-scale nodesets is direct in 2.4 s and
leaves every slave holding a one. Without those nodesets dynamic gmin stepping fails at its first step.

With the new bias start-up, the new trim DAC, `selft = 0` on the followers and only the nodesets on levels
that do not include a Vbe, the whole front end with its comparators found its point by direct Newton at
tt (the ring bench, 64 CPU-s), and by true gmin stepping at slow_cold and slow_hot. At fast_hot source
stepping failed too. The masters' nodesets written as one balanced level in the comparator, in place of
each master's mid-scale state, gave true gmin stepping at fast_hot and slow_hot and did not help at
slow_cold. The bandgap core's self-heating off as well changed nothing at fast_hot and slow_hot.

## Where the comparators fold with the real bias

With the real bias block at slow_cold the fold sits at 2.9e-5 S, and a run with shunts of that size on
every node (rshunt = 33 kohm) shows the state just above it:

- NB is at 0.03 V, so no tail carries current yet and the clock is not switched (CKP and CKN 1.09 and 1.10 V).
- Gmin on the internal nodes of the devices at EML feeds the master latch pairs up to 169 uA, so the masters
  latch at 0.15 to 0.28 V against preamp outputs of only about 15 mV, several of them the wrong way. When
  the bias comes up, those masters must flip, and that is the fold.
- Without the master latch pairs the slaves fold instead (3.8e-5 S). Without both latch pairs the deck
  passes in one gmin pass.
- Without the 3 uA trickle sinks nothing changes. A follower that holds EML 0.5 V below VCC, so that the
  master latch stays off while it tracks, left the track gain as it was, moved the fold to 5.3e-5 S and
  cost 1.9 mA in all, so it was not kept.

At fast_hot the first gmin step (1e-3 S) already fails in most variants tried, with or without the latch
pairs and the nodesets, even with the comparators cut down to their preamps. The deck without comparators
passes it, and the ring with the clock tree only at the fourth try, so the preamps' load on the ring is
enough to tip that start.

## Next

- Latches that cannot regenerate while NB is off, or a bias that is up early on the gmin path, because
  every held or tracking latch picks its side from gmin's currents before the tails conduct.
- The start of gmin stepping at fast_hot, where the ring deck itself is marginal.
- The followers under the self-heating rule with `selft = 0`, and the `self_heating_shift` row that shows
  whether that is harmless once the common offset and gain are removed.
