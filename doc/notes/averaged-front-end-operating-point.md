# Averaged front end without an operating point by rule

We merged the held-back averaged converter (362d4dc) onto this converter's benches once more, with the
self-heating rule and nodesets on the currentless states, and ran one deck at a time at single corners.
The whole front end with its comparators still found no operating point by Newton or one pass of gmin
stepping, so the merge did not land. These are the runs, all schematic, one thread each, KLU with 3.3 nS
shunts unless named.

## Setting used

- `selft = 0` on every npn13G2 except the input followers and the bandgap core, which kept self-heating with
  a nodeset on their thermal node.
- Nodesets on the bias core's cascode sources (`c1`, `c2` at 1 V). Those alone took the bias block (with
  its PTAT output and the strings' reference) from one gmin pass to direct Newton at fast_hot. The thermal
  nodesets alone did not: the NaN of the first step came back until the cascodes had current.
- The same two nodesets on this converter's bias block, whose core is the same, sent the ramp's operating
  point at tt past true gmin and source stepping, and every AC point of the bandwidth bench at tt through
  all three solvers, in the clean-clone run of commit 0a09f49, which was stopped. They were taken out again.
- On the trim DAC, nodesets on its rail (2 V) and cell drains (0.88 V) made both operating points of its
  bench direct at tt and fast_hot. Both sides of each level shifter at half the rail did not help. At
  slow_cold its second point (VDDL at 1.32 V) still fell into true gmin stepping.

## What converged and what did not

| Deck | Die, corner | How the operating point was found |
|---|---|---|
| converter up to the comparators' inputs (ring deck), with trim DACs | seed 1, tt | one gmin pass, 9.3 s |
| folder sweep, same deck | nominal, fast_hot | one gmin pass for each half of the sweep, 32 s in all |
| whole front end, comparators tracking, clock held | seed 1, tt | none: dynamic gmin, true gmin and source stepping failed |
| the same | nominal, tt | none, as above, and none without the shunts; sparse LU with the shunts needed true gmin stepping (124 s) |
| the same, comparators without slave latch and output pair | nominal, tt | none |
| the same, comparator and clock tree self-heating on | nominal, tt | none |
| the same, `itl1 = 1000` | nominal, tt | none |
| stress transient, whole analog part | nominal, all four corners | none at t = 0 (source stepping completed at slow_cold only) |

The front end of this converter as it stands, with the same self-heating setting, failed the same way at
fast_hot. The blocks that differ between the decks that converge and those that do not are the comparators,
the clock tree and the CML-to-CMOS converters, and the slave latches and output pairs are not the cause.
Nodesets on the output pairs' tails and gates did not help either.

## What Newton needs

We then set nodes to their solved values in groups, on the averaged design at tt, nominal die, and
dropped one group at a time while Newton stayed direct.

- The ring deck with every node set to its solved value was direct in 1.9 s. Kept together, the string
  taps, the fold tails, the preamp outputs (PA, PB) with the dummy's, the OU coarse folder and two trim
  DACs were enough; the bias block, the stages' emitters and the trim DACs' switches were not needed.
- Direct Newton from zero on one comparator with ideal inputs and bias converged in 6 ms, to a slave latch
  at its metastable balance (SP = SN). Gmin stepping ends there too, so a deck that needs gmin stepping
  with comparators in it loses its held slaves, and its later points have no state to continue from. One
  comparator on the ring deck was enough to make dynamic gmin stepping fail.
- The whole front end with every node at its solved value and each slave set to hold a one was direct in
  11.8 s. Dropping groups from that set showed that the masters' nodes (PP, PN, MP, MN, EPRE, ETR, EML, ECA),
  which follow each comparator's input, and the fine preamps' outputs must start near their levels. The
  slaves, output pairs, clock tree, bias, trim DACs and stage internals were served by rough levels.

From this, levels below VCC were written into the blocks as nodesets: the slaves holding a one, the output
pairs and the clock tree with CLKP low in the comparator, clock buffer and coarse folder cells, and at the
top the ring nodes, taps, preamp outputs and each master at its mid-scale state (C1 to C15 and K high, C0
and Z balanced, OU low), all as VCC minus the drop seen at tt. With them the whole front end found its
operating point by direct Newton at tt on the nominal die in 33 s, against none at all before. The same
levels failed at fast_hot (true gmin stepping, 182 s) and slow_cold, and on mismatch dies 1 and 7 at tt Newton fell into gmin stepping (those two runs were
stopped before it ended), so they are not yet a design that holds. The drops below VCC that include a Vbe move by about 0.1 V
between the corners, and the nodesets can read the supply but not the temperature. These nodesets stay
out of the converter until they hold at every corner and die.

Against the fast_hot solution, the levels one Vbe below a resistive level sat 70 to 110 mV low, as the
corner's Vbe moves. Shifting those nodesets by 80 mV at fast_hot and by -70 mV at slow_cold did not make
either corner direct (true gmin stepping at fast_hot, no operating point at slow_cold). The ring deck alone,
with the same levels, still needs one gmin pass at fast_hot and fails at slow_cold and slow_hot, so the
ring's own levels must hold at every corner before the comparators can be added.

## Self-heating rule on this converter

A bench that swept the nominal die's 63 transitions with the setting above and again with every npn13G2
self-heating, then removed a common offset and gain, gave 0.027 LSB at tt and 0.085 LSB at slow_hot against
the plan's 0.05 LSB. The fine folding pairs here carry 0.5 mA a side on one Nx = 1 device, up to 1 mA when
steered, about 0.6 to 1.2 mW an emitter, so by the rule they keep self-heating. In the averaged design the
folding pairs (0.62 mW an emitter at fast_hot), the end stages' pairs (0.54), the coarse folders (0.63) and
the clock receiver's followers (0.66) also sit above 0.5 mW, against 0.52 for the input followers. Neither
the setting nor the bench has landed.

## Preamp headroom at overrange

A DC sweep of two followers and the stages at x = -4, 0 and 68 from x = -16 to 80 (ideal tail and string
sinks) put the on-side preamp's VCE at 0.17 V at tt and 0.03 V at slow_hot at the far overrange point, and
0.20 and 0.03 V for an ordinary stage, so the end stage is not the only one below 0.35 V. A fully steered
preamp's base rises with the input by up to 0.38 V at x = 80 while its collector falls by the shared 1.13 V
plus 0.39 V on its own load. A smaller shared drop lifts the off devices, already at 1.72 V at slow_cold,
by the same amount, and smaller loads halve the preamp's gain. The fix is a limit on the preamp's swing or
on the overdrive it sees, a change of the architecture rather than of the drops.

## Drawn core with selft = 0

signoff's extraction of the drawn core, with ` selft=0` appended to every npn13g2 line and named by the
core's `extracted` key, passed drc, lvs and pex (454 devices, 3220 fF of wiring), and the benches' netlist
carried the setting on all 234 devices. The extraction also holds the 54 dummy units of the layout with
all four terminals on VSS. One such device alone stops ngspice: with `selft = 0` direct Newton never
converges, and with self-heating even the transient start fails. LVS drops them, so the netlist for the
benches leaves them out.

## Next

- Make the ring deck direct at every corner first: its levels as functions of the supply and the corner's
  Vbe, and the input followers' thermal nodes at their rise (6.7 K at slow_hot).
- Then the comparators' levels, with the slaves holding a one, the same way.
- Bring the fine folding pairs under the self-heating rule and measure the shift again.
- Limit the preamps' swing before the stress bench can read overrange VCE.

Status: open.
