# Fine preamps reach 1.73 V of VCE when cold

The stress bench at slow_cold found the fine preamps' off devices at up to 1.62 V and the dummies' at 1.73 V,
over the model card's 1.6 V. At fast_hot the first cut also had the dummies at 1.53 V, over the
specification's 1.5 V.

Cause: an off preamp device keeps its collector at VCC less the shared 0.9 V drop, while its emitter follows
the tail, which sits under the higher tap by one Vbe and the 0.1 V degeneration drop. At the bottom of the
input range and -40 C that leaves 2.65 V minus the drop across the device. The folding pair shares the same
drop the other way: at slow_cold it needs the drop under about 1.02 V, the preamp over 1.05 V, so the shared
drop alone cannot satisfy both with the folder outputs 0.6 V under VCC.

Fix so far: the dummies moved to taps near the string tops, which lifts their tails. The rest is open: a
common-mode drop of about 0.2 V over the folder loads with a preamp drop of 1.1 V would keep both stages
under 1.55 V at slow_cold and 1.35 V at fast_hot, but it lowers the ring to VCC - 0.8 V, where the
comparator preamp would reach 1.65 V when cold. That change waits for the comparator's input level to be
moved with it.
