# Trim bench lost its operating point when cold

The first trim bench held two copies of a bias block and four DACs, one on each VDDL. Its operating point
failed at slow_cold, where gmin stepping, source stepping and the transient start all gave up. A smaller
deck of one bias block, two DACs and ideal folder currents failed the same way, while the same DACs fed
from an ideal NPTAT converged.

Cause: the bias core, which can settle on more than one state when cold, as the note "Operating point under
KLU failed at some corners" found for the whole converter.

Fix: one copy of the circuit, with VDDL moved by `alter` between two operating points, and the converter's
nodeset on NB (1.44 - 0.117 VCC). The bench then converged at all four corners, and also at slow_cold with
VCC at 3.3 and 3.6 V or at 27 C, at fast_hot with VCC at 3.0 V or at -40 C, and at tt with VCC at 3.0 V.
