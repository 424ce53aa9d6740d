# Bias start-up lets go on the gmin path

The start-up senses the core through four copies of the mirror current at pg. That works on a supply
ramp, but not on the path that dynamic gmin stepping takes to an operating point. A start-up that senses
vbg instead removes that fold, yet it sent the whole converter's transient decks at the hot corners past
every solver, so it is not in the converter.

## Cause

Gmin stepping puts a shunt on every node, and the shunt current on pg flows through the mirror as core
current would. The sensing copies overpower the 2 to 4 uA pull-down at about 4 g · 2 V, su rises to
VCC - 0.06 V and the injector is off before the core conducts. The core then sits on a false branch, with
both npn13G2 off, vbg at 0.38 to 0.70 V and x held at 1.2 to 1.8 V by the shunt current through the
mirror. That branch ends in a fold, and the stepping stalls there.

We found the fold with a continuation deck that puts a shunt of 10^lg S on every bias node and sweeps lg
from -2 to -12 as a DC sweep, each point starting from the last. It was run on the averaged converter's
bias block, whose core and start-up are the ones here.

| Corner | Fold, mirror sense | Fold, vbg sense |
|---|---|---|
| tt | 3e-7 S | none |
| fast_hot | 7.6e-6 S | none |
| slow_cold | 2.2e-7 S | none |
| slow_hot | 3.9e-7 S | none |

In the averaged converter's ring deck at slow_cold, dynamic gmin stepping stalled at 6.2e-8 S on this fold,
and passed once the bias was replaced by ideal sources. Resizing the present start-up (8 sensing copies, a
pull-down of l = 80 um, or a weaker injector) moved the fold but did not remove it.

## Start-up that senses vbg

xmsn (gate on vbg, w = 1 um, l = 1 um, m = 2) pulls a node k down against 120 kohm of rppd to VCC, and a
single copy of xmss, its gate on k, lifts su. Below about 7 uA in xmsn, at vbg 0.77 to 0.87 V over the
corners, k sits at VCC, xmsd pulls su low and xminj lifts x as before. Gmin stepping pulls vbg and su
towards a running start-up and can pull k the wrong way only above about 1e-5 S. It costs 17 to 25 uA.
With nodesets that hold within 80 mV at every corner (vbg 1.04 V, x 2.12 V, the cascode sources 1.0 V)
the averaged converter's bias block alone was direct at every corner, with or without the core's
self-heating. On this converter's block the loop
bench's phase margin fell from 94.8 to 95.5 degrees to 91.2 to 91.5, because xmss's gate no longer loaded
pg. The start-up bench settled at every corner.

## Effect on the converter's decks

Against the clean-clone run of bf80122, from `signoff sim` runs of one bench at one corner and from a
clean-clone run of commit 42ee368 that was stopped after 15 minutes, when the ramp had failed:

| Bench, corner | Past one gmin pass, bf80122 | vbg sense with its nodesets |
|---|---|---|
| loop, slow_cold | 3 | 0 (direct) |
| folders, slow_cold | 4 | 0 |
| ring, slow_cold | 16, 2 solver retries | 6, no retry |
| ring, tt | 2 | 2 |
| bandwidth, tt and slow_cold | 16 to 40 a corner, 0 to 8 solver retries | 16 and 19, 1 retry at slow_cold |
| ramp, tt | 1 | 1 |
| ramp, fast_hot and slow_hot | 1 | no point: true gmin, source stepping and the transient start failed |
| stress, fast_hot | 1 | no point under any solver |
| comparator and timing, slow_cold | 1 | 3, through the transient start |

The failed transient starts named the bandgap's Nx = 1 device, which keeps its self-heating. With the
core's thermal nodesets added, the ramp at fast_hot and slow_hot and the stress bench at fast_hot still
found no point. Without the bias nodesets the ramp at tt found none, and with vbg's nodeset alone the
comparator bench at slow_cold found none. We did not trace those failures further. The bias fold is real,
but in these decks the comparators' own fold (note on the averaged front end, second round) still sets
the path, and any change of the bias moved which deck lost its point.

Status: open. The start-up stays as it was.
