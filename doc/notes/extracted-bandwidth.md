# Bandwidth of the drawn core

The specification's bandwidth row needs 2.0 GHz from the input pins to the ring outputs, and the core's share
of it (core_bandwidth) 2.0 GHz from the string taps, both on the extracted core at every corner. Neither is
met yet. Both attempts are on the held-back averaged core (note on the averaged core held back from
the converter).

Attempts on the drawn core, each from `signoff sim` of the core bench (16 ring outputs) unless named:

| Attempt | Layout | Folder output wiring | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| 1 | one row of 19 stages, 515 x 131 um, outputs along the row | 114 to 147 fF | 1.44 GHz | not run | not run | not run |
| 2 | two rows about a channel, 373 x 214 um, outputs on Metal5 trunks in the channel | 45 to 50 fF | 2.31 GHz | 2.04 GHz | 1.90 GHz | 2.65 GHz |

In attempt 2 the slow_cold, slow_hot and fast_hot figures were read from the bench's own per-point tables
after one of the 16 operating points failed. Every point now runs in its own deck and tries other shunts
before it fails.

Ring output 10 is the slowest at every corner. With attempt 2 at slow_hot, taking wiring capacitors out of
the extraction moved it as follows:

| Left out | f3db at slow_hot |
|---|---|
| nothing | 1.90 GHz |
| preamp outputs | 2.12 GHz |
| folder outputs | 2.06 GHz |
| preamp emitters | 1.93 GHz |
| taps | 1.93 GHz |
| all wiring | 2.40 GHz |

The remaining wiring is mostly the fringe capacitance of tracks that cannot be much shorter, and the spacing
of the trunks made no difference (1.5 to 3 um gave 2.32 +- 0.01 GHz at tt). Even the unwired core has only
20 % of margin at slow_hot, so the next attempt is in the schematic: lower preamp and folder load resistances
at more current, inside the power left at tt (312 mW of 360 mW in the ramp at tt).

The converter's own bandwidth bench, input pins to four ring outputs (one at each interpolation phase and
behind each folder), gave 1.57 GHz at tt with attempt 2, so the input followers and strings take a larger
share than the core. That bench has not been run at the other corners with attempt 2.
