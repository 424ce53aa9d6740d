# Quafold

Quafold is a 6-bit, 1 GS/s folding and interpolating ADC hard macro for IHP SG13G2, the digitizer in the
receive path of an optical-link chip. It converts a 1.0 Vpp differential input with four cascaded-pair
folders (folding factor 4), a resistor interpolation ring that makes sixteen phases from four, nineteen
master-slave CML comparators and a pipelined Gray-code encoder. Production trim of the four folder offsets
is to hold static linearity to half an LSB. Each fine folder has a 4-bit DAC of PTAT current on its loads,
set by the TRIM pins, and `make trim` solves the codes from a tester's slow ramp at typical and 27 C. As
built, the trim leaves more than half an LSB of INL on many dies. Every preamp and folding pair is one
npn13G2 a side, and the residual that no folder trim removes is 0.10 to 0.37 LSB rms at tt. The
comparators' own offsets, which no folder trim removes either, come on top: 3.1 to 5.8 mV sigma over four
dies in the run below (3.0 to 6.1 mV in the run of 2d892ce) is 0.17 to 0.45 LSB a transition at the ring's
slope (18 mV per LSB at tt, 13 at slow_hot), and adjacent transitions are decided by different
comparators.

```
INP,INN -> input followers -> differential rppd strings -> 19 taps -+-> fine folders F0..F3 -> ring -> 16 comparators -+
                                                                     +-> coarse folders Z, K, OU --------> 3 comparators ---+
TRIM0..TRIM3[3:0] -> trim DACs (PTAT unit) on the folder loads
CLKP,CLKN -> clock receiver and CML tree -> master-slave latches -> hv PMOS outputs -> CML-to-CMOS (VDDL) --------------+-> encoder -> D[5:0], OVR, UNR, DCLK
bias: bandgap, V/R reference current, hv NMOS sinks (NB) -> every block; string reference (NS) -> string sinks;
      PTAT unit (NPTAT) -> trim DACs
```

## Results

Figures from the whole `signoff run` of commit f8d15d4 by `.ci/run` in a clean clone with an empty HOME on
2026-12-22, which took 34.4 minutes and 226.8 CPU-minutes (user time) on 8 cores, within the budget of 400
CPU-minutes of user time there, and ended in SIGNOFF OPEN with only the items of `signoff/pending` open. The
run of bec6000 before it, on the same circuits, gave the same figures apart from CPU time and the comparator
offset deck, which changed between the two.
Every block is on its schematic with estimated wire loads. Linearity is taken at the comparators' inputs,
20 mismatch seeds a corner, so the comparators' own offsets are not in those figures.

| Row | Limit | Result | Where |
|---|---|---|---|
| full-scale ramp (x = 0 to 64), missing plus sparkle codes | 0 | 0 | each of the four corners |
| analog power at 1 GS/s | at most 360 mW | 304.6 mW | tt |
| comparator, 1 mV to full CMOS level, 10 fF encoder load | at most 400 ps | 338.1 ps | slow_cold |
| npn13G2 VCE, converting | at most 1.5 V | 1.47 V | fast_hot |
| npn13G2 VCE, model card | at most 1.6 V | 1.71 V, open | slow_cold |
| npn13G2 VCE, lowest while converting | at least 0.35 V | 0.365 V | slow_cold |
| sg13_lv terminals | at most 1.32 V | 1.32 V | fast_hot |
| ring equations against the operating point, x = 2 to 62 | at most 0.5 mV | 0.018 mV | all four corners |
| bias start-up, 1 us and 1 ms ramps | at most 10 us | 0.06 to 0.49 us after the ramp ends | all four corners |
| bias loop phase margin | at least 45 deg | 94.9 deg | slow_cold |
| trim current against its PTAT value | at most 2 % | 1.52 % | fast_hot |
| encoder bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus |
| DCLK setup, hold | at least 100 ps | 494 ps, 427 ps | slow_cold, fast_hot |
| DCLK setup, hold, ss MOS and wcs HBT against bcs rppd and MIM | at least 100 ps | 502 ps, 427 ps | 27 C, 3.3 V |
| folder signs, overrange flags | 0, 0 | 0, 0 | all four corners |
| folder symmetry | at most 5 % | 3.52 % | slow_hot |
| bandwidth, schematic | at least 2 GHz (judged extracted) | 2.31 to 2.66 GHz, none at fast_hot | slow_hot to tt |
| DNL before trim | (stretch) | 0.19 to 1.10 LSB | 80 of 80 seeds |
| INL before trim, best fit | (stretch) | 0.45 to 3.32 LSB | 80 of 80 seeds |
| DNL after trim, schematic | at most 0.5 LSB (judged extracted) | 0.12 to 0.59 LSB | 80 of 80 seeds |
| INL after trim, best fit, schematic | at most 0.5 LSB (judged extracted) | 0.29 to 1.81 LSB | 80 of 80 seeds |
| comparator offset sigma, 19 comparators of a die | (stretch) | 3.1 to 5.8 mV | two dies at tt and two at slow_hot |
| ENOB, model agreement, flow slack | see the specification | not built | `signoff/pending` |

Trimmed INL by corner was 0.31 to 1.06 LSB at tt, 0.29 to 0.81 at slow_cold, 0.52 to 1.81 at slow_hot and
0.41 to 1.57 at fast_hot, the figures of the run of 2d892ce, since the linearity decks stop at the comparators'
inputs and hold the same dies. A perfect folder trim at each die's own corner would leave 0.09 to 0.59 LSB
rms (79 dies: one die at slow_hot gave untrimmed levels out of order, where the bench takes no fit), so the
trim's law and step are not what limits it. The bandwidth bench at fast_hot stopped at an AC point whose
operating point no solver found, as in the run of 2d892ce (note on the trimmed linearity sweeps). In the run of
bec6000 the comparator offset deck found no operating point for its first die at slow_hot; the deck now sets
both nodes of each held slave and starts from a balanced input (note on the comparator that held its
previous decision at the P4 crossing). The ramp took 9.8 to 12.7 CPU-minutes a corner under the trapezoidal rule
at 10 ps (17,436 to 18,277 accepted steps, 8.4 to 8.9 million npn13G2-steps with 484 devices) and 24 minutes
at tt, where it lost its step at 14.5 ns in the bandgap core's npn13G2 and ran again under Gear at 5 ps
(40,507 steps, 19.6 million npn13G2-steps, over the plan's 12 million). In the run of 2d892ce it was
fast_hot that lost its step (note on the ramp that lost its step under Gear at 10 ps). Codes 0 and 63 are
1.26 to 2.04 LSB wide on the nominal die's DC sweep (note on the end transitions).

Outside CI, each block's shortest bench ran at twelve crossed corners, which pair the device families, the
supplies and the temperature otherwise than the locked corners (note on the crossed corners). At ss MOS and
wcs HBT against bcs rppd and MIM the comparator once repeated its previous decision, because its MIM kick
cancellation did not follow the HBT's Cbc. Twin HBTs now cancel the kick, every crossing passes on commit
68a51fe, and the bench `timing_p4` keeps that crossing in CI with rows dclk_setup_p4 and dclk_hold_p4
(502.2 and 426.7 ps in a `signoff sim` run of that commit). The comparator's resolve time is judged at
slow_cold alone, as the specification sets it; it was 398.0 ps at ss, 105 C and 3.6 V, and 430.9 ps at
slow_hot, which no row judges.

Every bench prints its CPU seconds (`cpu_s`: a command bench's own process with its ngspice runs, a plain
deck's ngspice analysis time) and how its operating points were found: `analyses`, `operating_points_gmin`
(passes of dynamic gmin stepping begun) and `operating_points_beyond_gmin` (true gmin or source stepping or
a transient start begun after such a pass). Command benches also print `solver_retries`, the decks run
again under the next solver of the ladder. The rule is direct Newton or one pass of gmin stepping, and it is
not met yet (part `operating_point_rule` in `signoff/pending`). In the run above:

| Bench | Analyses | Beyond one gmin pass | Solver retries | CPU seconds |
|---|---|---|---|---|
| ramp | 1 a corner, 2 at tt | 1 a corner, 2 at tt | 0, 1 at tt (the second settings) | 591 to 1,466 |
| bandwidth | 18 or 19 a corner | 18 to 21 | 0, 1 at slow_hot; fast_hot stopped | 318 to 476 |
| ring | 2 a corner | 2, 7 at slow_cold | 0 | 74 to 142 |
| stress | 1 a corner | 1 a corner | 0 | 88 to 105 |
| folders | 2 a corner | 0 at fast_hot, 2 at tt and slow_hot, 5 at slow_cold | 0 | 13 to 40 |
| linearity | 4 to 14 a run | 0 to 37 a run, most at slow_cold and fast_hot | 0 to 4 a run | 17 to 369 a run |
| comparator, timing, timing_p4, comparator offset | 1 a run | 1 a run | none | 14 to 153 |
| trim_dac | 2 a corner | 0 | none | 0.18 to 0.2 |
| startup | 1 a corner | 0 | none | 36 to 38 |
| loop | 3 a corner | 0 | none | 0.06 to 0.12 |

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
| TRIM0[3:0] .. TRIM3[3:0] | in | VDDL CMOS, static | trim code of fine folder F0 .. F3, offset binary |

## Trim

Each fine folder's two loads carry a `trim_dac`. Its 16 unit cells of PTAT current (18 uA at 27 C) and one
fixed unit are steered onto the folder outputs, so code c sinks c + 1 units from the first output and
15 - c from the second. Code 7 trims nothing and every code draws the same total, so the outputs' common
mode does not move with the code. One code step moves the folder's fitted offset by -0.309 LSB at tt, and
each neighbouring folder's by 0.19 of that through the ring (opposite in sign between F3 and F0, through
F0's inverse). The folder offsets had 0.53 and 0.55 LSB sigma at tt over two sets of 20 dies, so the 7 codes
below the zero and the 8 above reach -2.16 and +2.47 LSB, 4 sigma or more.

`make trim LEVELS=file` reads the 63 transition levels, in LSB, that a tester takes from a slow ramp at
typical and 27 C. It fits a common offset, a gain and the four folder offsets, solves the four codes
together through the ring's coupling, and writes them (`CODES=file` keeps a copy). A code that would fall
outside 0 to 15 is clipped with a warning. The codes are then held at every corner. Because the trim
current is PTAT and the ring's slope falls when hot, one code is worth about 1.8 times as many LSB at
slow_hot as at tt, against folder offsets that grow 1.7 times.

## Use

Set-up, once:

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
export PATH=$PWD/.venv/bin:$PATH
```

`make ramp` runs the whole macro at typical, transistors and encoder together, converting a 128-sample
ramp through 50 ohm at 1 GS/s (`CORNER=slow_cold` picks another corner). `make test` runs the Python tests,
then `signoff run` on every configuration in `signoff/`. `make ft` rebuilds the npn13G2 tables in `doc/ft/`. `make trim LEVELS=file` writes the four
folder trim codes (section Trim).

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
