# Trim DACs pushed the bench into gmin stepping

With the cascode gates and the level shifters on one switch rail, fed by a PMOS copy of the unit current,
the trim bench (the bias block and four DACs) needed 260 to 670 Newton iterations for an operating point
when ngspice was allowed that many. With the default limit of 100 every point fell into gmin stepping, and
at slow_cold dynamic gmin stepping failed as well and ngspice went on to true gmin stepping, source
stepping and the transient start. The bias block alone with its nodesets was direct at every corner.

Cause: two parts. A PMOS copy of a current into a stack of two diodes starts far from its level and took
67 iterations alone when cold. And an hv MOS in triode, which a ratioed stage's output is in either state,
converges slowly in these models: 10 to 28 iterations for one stage, or for one NMOS in triode against a
resistor, against 4 to 7 for devices in saturation. The shifters' early iterates moved the rail that fed
them and the switch gates, and the cells under them followed. Without the shifters the same bench was
direct in 13 to 49 iterations. Resizing the pull-ups, chaining the two stages of a bit or driving them
from the bit and its inverse moved the count between 50 and several hundred without a pattern.

Fix: the rail is fed by a resistor, the cascode gates have their own unloaded bias (CASC), and decks give
RAIL a nodeset of 2.3 V and CASC one of 2.05 V besides the bias core's (NB, vbg, x, both collectors and
the two thermal nodes). Each operating point of the bench is then direct in 43 to 49 iterations at all
four corners, and also at slow_cold and slow_hot with VCC at 3.6 V and at fast_hot at -40 C. Without the
RAIL nodeset, or with NB's alone, every corner fell back into gmin stepping, and without CASC's slow_cold
did.
