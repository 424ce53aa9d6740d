# Quafold

Quafold is a 6-bit, 1 GS/s folding and interpolating ADC hard macro for IHP SG13G2, the digitizer in the
receive path of an optical-link chip. It converts a 1.0 Vpp differential input with four cascaded-pair
folders (folding factor 4), a resistor interpolation ring that makes sixteen phases from four, nineteen
master-slave CML comparators and a pipelined Gray-code encoder. Production trim of the four folder offsets
is to hold static linearity to half an LSB; its solver is built, its DACs not yet. The comparators' own
offsets, which no folder trim removes, already take DNL past half an LSB as built: 3.5 to 5.2 mV sigma is
0.2 to 0.4 LSB a transition at the ring's slope, and adjacent transitions are decided by different
comparators.

```
INP,INN -> input followers -> differential rppd strings -> 19 taps -+-> fine folders F0..F3 -> ring -> 16 comparators -+
                                                                     +-> coarse folders Z, K, OU --------> 3 comparators ---+
CLKP,CLKN -> clock receiver and CML tree -> master-slave latches -> hv PMOS outputs -> CML-to-CMOS (VDDL) --------------+-> encoder -> D[5:0], OVR, UNR, DCLK
bias: bandgap, V/R reference current, hv NMOS sinks (NB) -> every block; string reference (NS) -> string sinks
```

## Results

Figures from the whole `signoff run` of commit bf80122 by `.ci/run` in a clean clone with an empty HOME on
2026-12-21, which took 32.2 minutes and 193.4 CPU-minutes (user time) on 8 cores, within the budget of 400
CPU-minutes of user time there. The design is that of commit 2b88be5, whose run had taken 24.6 minutes and
147 CPU-minutes and gave the same figures. The last whole runs, of commits 9fc58fc and 56536b9, changed only
notes; they took 35.0 and 29.6 minutes (187.8 and 181.9 CPU-minutes), the figures of 56536b9's report match
the table below, and 9fc58fc printed the same open rows. Every block is on its schematic with estimated wire
loads.
Untrimmed linearity is taken at the comparators' inputs, 20 mismatch seeds a corner, so the comparators' own
offsets are not in those figures.

| Row | Limit | Result | Where |
|---|---|---|---|
| ramp, missing plus sparkle codes | 0 | 0 | all four corners |
| analog power at 1 GS/s | at most 360 mW | 298.5 mW | tt |
| comparator, 1 mV to full CMOS level | at most 400 ps | 273.9 ps | slow_cold |
| npn13G2 VCE, converting | at most 1.5 V | 1.47 V | fast_hot |
| npn13G2 VCE, model card | at most 1.6 V | 1.72 V, open | slow_cold |
| npn13G2 VCE, lowest while converting | at least 0.35 V | 0.359 V | slow_cold |
| sg13_lv terminals | at most 1.32 V | 1.32 V | fast_hot |
| ring equations against the operating point, x = 2 to 62 | at most 0.5 mV | 0.019 mV | all four corners |
| bias start-up, 1 us and 1 ms ramps | at most 10 us | settled before the ramp ends | all four corners |
| bias loop phase margin | at least 45 deg | 94.8 deg | slow_cold |
| encoder bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus |
| DCLK setup, hold | at least 100 ps | 493 ps, 439 ps | slow_cold, fast_hot |
| folder symmetry | at most 5 % | 6.76 %, open | slow_hot |
| bandwidth, schematic | at least 2 GHz (judged extracted) | 2.57 to 3.48 GHz | slow_cold to fast_hot |
| DNL before trim | (stretch) | 0.17 to 0.84 LSB | 79 of 80 seeds |
| INL before trim, best fit | (stretch) | 0.43 to 2.61 LSB | 79 of 80 seeds |
| comparator offset sigma, 19 comparators of a die | (stretch) | 3.5 to 5.2 mV | two dies at tt and two at slow_hot |
| trimmed DNL and INL, ENOB, model agreement, flow slack | see the specification | not built | `signoff/pending` |

In that run the ramp took 14 to 19 CPU-minutes a corner under the trapezoidal rule at 10 ps (17,419 to
18,408 accepted steps, 7.8 to 8.2 million npn13G2-steps with 446 devices). Fast_hot seed 12 gave no
linearity figure, because its transition 63 never crossed within the sweep.

Every bench prints its CPU seconds (`cpu_s`: a command bench's own process with its ngspice runs, a plain
deck's ngspice analysis time) and how its operating points were found: `analyses`, `operating_points_gmin`
(passes of dynamic gmin stepping begun) and `operating_points_beyond_gmin` (true gmin or source stepping or
a transient start begun after such a pass). Command benches also print `solver_retries`, the decks run
again under the next solver of the ladder. The rule is direct Newton or one pass of gmin stepping, and it is
not met yet (part `operating_point_rule` in `signoff/pending`). In the run above:

| Bench | Analyses | Beyond one gmin pass | Solver retries | CPU seconds |
|---|---|---|---|---|
| ramp | 1 a corner | 1 a corner | 0 | 866 to 1,158 |
| bandwidth | 18 to 26 a corner | 16 to 40 | 0 to 8 | 527 to 885 |
| ring | 2 to 4 a corner | 2, 16 at slow_cold | 0, 2 at slow_cold | 67 to 479 |
| stress | 1 a corner | 1 a corner | 0 | 146 to 165 |
| folders | 2 a corner | 0, 4 at slow_cold | 0 | 12 to 45 |
| linearity, seed 1 | 2 a corner | 0 at tt and slow_hot, 2 or 3 elsewhere | 0 | 8 to 138 a run, all seeds |
| comparator, timing, comparator offset | 1 a run | 1 a run | none | 19 to 404 |
| startup | 1 a corner | 0 | none | 52 to 55 |
| loop | 3 a corner | 0, 3 at slow_cold | none | 0.2 to 0.9 |

Every deck that holds the comparators goes past one pass of gmin stepping at every corner. The note on the
averaged front end without an operating point by rule gives the cause (gmin stepping leaves every held
slave latch at its metastable balance) and the nodesets tried so far.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VCC | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | level shifters, converters and encoder |
| VSS | supply | 0 V | one ground |
| INP, INN | in | VCC - 0.4 V common mode, 1.0 Vpp differential | analog input, high impedance |
| CLKP, CLKN | in | VCC - 0.4 V common mode, 0.8 Vpp differential | 1 GHz sample clock; samples on CLKP rising |
| RST_N | in | VDDL CMOS | encoder reset, active low |
| D[5:0] | out | VDDL CMOS | Gray code, five DCLK cycles after the sample; the first four words after RST_N rises are not samples |
| OVR, UNR | out | VDDL CMOS | over and under range; D holds 63 or 0 |
| DCLK | out | VDDL CMOS | data clock, the inverted sample clock through a replica of the data path |

The trim pins TRIM0..TRIM3[3:0] come with the trim.

## Use

Set-up, once:

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
export PATH=$PWD/.venv/bin:$PATH
```

`make ramp` runs the whole macro at typical, transistors and encoder together, converting a 128-sample
ramp through 50 ohm at 1 GS/s (`CORNER=slow_cold` picks another corner). `make test` runs the Python tests,
then `signoff run` on every configuration in `signoff/`. `make ft` rebuilds the npn13G2 tables in `doc/ft/`. `make trim LEVELS=file` reads the 63
transition levels that a tester takes at typical and 27 C and writes the four folder trim codes.

The project needs `signoff`, the sign-off tool installed on the design machines, beside ngspice 45 (with
d_cosim), Icarus Verilog and Python 3.11. Only a run whose last line is SIGNOFF PASS is signed off. Items not
met yet stand in `signoff/pending` with their reason and best figure, and a run with open items ends in
SIGNOFF OPEN.

## Layout of the project

| Path | Holds |
|---|---|
| `spice/` | one block a file, and the top `quafold.sp` |
| `rtl/` | the encoder |
| `benches/` | ngspice decks, the encoder's Icarus bench and its d_cosim hook |
| `quafold/` | Python: device tables, measurements of the command benches |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | design review, design notes, device tables |
| `tests/` | pytest cases and planted faults |
