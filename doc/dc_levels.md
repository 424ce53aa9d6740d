# DC levels

The plan's levels used Vbe of 0.92, 0.84 and 0.74 V. The device tables (`make ft`, `doc/ft/ft_table.csv`,
VCE = 1.0 V) give these values at the currents the blocks use. The levels further down were worked out by
hand from them; the stress bench measures the devices themselves.

| Device and current | slow_cold, -40 C | tt, 27 C | fast_hot, 105 C |
|---|---|---|---|
| input follower, Nx = 8 at 4.4 mA | 0.911 | 0.847 | 0.768 |
| fine preamp, Nx = 1 at 0.2 mA | 0.878 | 0.811 | 0.728 |
| fine folding pair, Nx = 1 at 0.5 mA | 0.908 | 0.844 | 0.765 |
| coarse preamp, Nx = 1 at 0.1 mA | 0.860 | 0.790 | 0.702 |
| comparator preamp, Nx = 4 at 0.1 mA | 0.829 | 0.751 | 0.654 |

The corners also carry their own HBT model sections (wcs and bcs), which the tables include.

## The stack under the input

The input common mode is VCC - 0.4 V. The followers drop one Vbe to the string tops, and the fine pairs sit
nine segments (0.28 V) lower, half the string with its segment beyond each end of the full scale. A preamp's
tail node is one more Vbe below, less 225 ohm times its share of the tail current. The preamp collectors hang
0.9 V under VCC from a shared resistor, the folding pairs one Vbe below them, and the folder outputs 0.6 V
under VCC on average with a swing of 0.12 V a side.

| Node | slow_cold, 3.0 V | tt, 3.3 V | fast_hot, 3.6 V |
|---|---|---|---|
| input common mode | 2.60 | 2.90 | 3.20 |
| string top at mid-scale | 1.69 | 2.05 | 2.43 |
| fine pair common mode | 1.41 | 1.77 | 2.15 |
| preamp tail, at threshold | 0.49 | 0.91 | 1.38 |
| preamp collectors | 2.05 | 2.35 | 2.67 |
| folding pair tail | 1.09 | 1.46 | 1.85 |
| folder outputs | 2.40 | 2.70 | 3.00 |

The stress bench checks every device against these plans over a converting transient. Where a row is still
missed, `signoff/pending` names the device and its figure.
