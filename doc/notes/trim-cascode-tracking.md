# Trim current drifted at slow_hot with the cascodes on the switch rail

With the cascode gates on the resistor-fed switch rail the trim current at slow_hot was 2.2 % below its
PTAT value at tt, against 1.5 % at the other corners, and the worst codes were those with 15 or 16 units
on one cascode.

Cause: the cells' drains sit one cascode Vgs below its gate, 0.57 V at 16 units at slow_hot against
0.85 V at tt, while the NPTAT diode that they mirror stays at 0.95 to 1.02 V. A unit cell's current moves
by about 2 % per volt of drain voltage, so the mirror ratio moved with the corner.

Fix: the cascode gates take CASC, one unit of PTAT current down a unit cell with an eighth of a cascode
above it, so the cells' drains follow NPTAT, and the cascodes have two fingers of 4 um. The cells' drains
now stay at 0.77 to 1.14 V and the error is 1.37 to 1.49 % at the four corners.

What remains is not the DAC's. The folder load (w = 2 um) has 15 % of its resistance in its heads and the
core's rppd 2.6 %, so the ratio of the drop to the PTAT law moves with the resistor corner: -1.2 % at wcs
and +1.4 % at bcs at 27 C, with about 0.2 % each from the HBT and MOS corners and from VCC through the
PTAT copy.
