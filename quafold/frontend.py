"""DC decks of the converter: up to the comparators' inputs for sweeps, and the whole analog part for
operating points that need the comparators' loading."""

import os
from pathlib import Path

import numpy as np

from quafold import deck
from quafold.waves import read_wrdata

LSB = 15.625e-3

RING_NODES = [f"m{m}" for m in range(32)] + ["zp", "zn", "kp", "kn", "oup", "oun", "nb"]
# ring output m crosses at the transitions m + 16 j; the comparators take these pairs
FINE = [f"v(m{m})-v(m{m + 16})" for m in range(16)]
FOLDERS = {"f0": "v(m0)-v(m16)", "f1": "v(m4)-v(m20)", "f2": "v(m8)-v(m24)", "f3": "v(m12)-v(m28)",
           "z": "v(zp)-v(zn)", "k": "v(kp)-v(kn)", "ou": "v(oup)-v(oun)"}

OUTPUTS = " ".join(f"c{m}" for m in range(16)) + " z k ou dclk"

SOURCES = """
.param cm={vdd-0.4}
VCC vcc 0 {vdd}
VX xs 0 32
* the input through 50 ohm a side; differential input is (x - 32) LSB
BINP inp_src 0 V = {cm} + (V(xs)-32)*%(half)g
BINN inn_src 0 V = {cm} - (V(xs)-32)*%(half)g
RINP inp_src inp 50
RINN inn_src inn 50
.options method=gear reltol=1e-4
""" % {"half": LSB / 2}

# the guesses' parameters come from the deck's include of operating_point.inc
TOPS = "{string_top}"
GATE = "{sink_gate}"


# TRIM PINS
# four bits a folder, least significant first; code 7 trims nothing
TRIM_PINS = [f"trim{k}_{bit}" for k in range(4) for bit in range(4)]
ZERO_CODES = (7, 7, 7, 7)


def trim_sources(codes=ZERO_CODES):
    """VDDL and the trim pins held at the four folders' codes."""
    if len(codes) != 4 or any(int(code) != code or not 0 <= code <= 15 for code in codes):
        raise ValueError(f"four trim codes from 0 to 15 are needed, not {tuple(codes)}")
    lines = [f"VTRIM{k}_{bit} trim{k}_{bit} 0 {{{'vddl' if int(code) >> bit & 1 else 0}}}"
             for k, code in enumerate(codes) for bit in range(4)]
    return "VDDL vddl 0 {vddl}\n" + "\n".join(lines) + "\n"


def trim_nodesets(path):
    """Nodesets on the four trim DACs' switch rails and cascode gates under the ring at path."""
    return " ".join(f"v({path}.xtrim{k}.rail)={{trim_rail}} v({path}.xtrim{k}.casc)={{trim_casc}}" for k in range(4))


def ring(codes=ZERO_CODES):
    """The converter up to the comparators' inputs, swept by VX, with the folders trimmed by the codes."""
    return SOURCES + trim_sources(codes) + f"""XDUT vcc vddl 0 inp inn {' '.join(RING_NODES)}
+ {' '.join(TRIM_PINS)} quafold_ring
.nodeset v(xdut.tp0)={TOPS} v(xdut.tn0)={TOPS} v(nb)={GATE} v(xdut.ns)={GATE}
.nodeset {trim_nodesets("xdut")}
"""


RING = ring()

# the whole converter up to the encoder, for operating points that need the comparators as load
FRONT = SOURCES + trim_sources() + f"""* clock held low through 50 ohm: masters track
VCLKP clkp_src 0 {{cm-0.2}}
VCLKN clkn_src 0 {{cm+0.2}}
RCLKP clkp_src clkp 50
RCLKN clkn_src clkn 50
XDUT vcc vddl 0 inp inn clkp clkn {OUTPUTS}
+ {' '.join(TRIM_PINS)} quafold_analog
.nodeset v(xdut.xfront.xring.tp0)={TOPS} v(xdut.xfront.xring.tn0)={TOPS} v(xdut.xfront.nb)={GATE} v(xdut.xfront.xring.ns)={GATE}
.nodeset {trim_nodesets("xdut.xfront.xring")}
"""
# nodes of the ring and comparators in that deck
FRONT_PATH = "xdut.xfront"


def sweep(name, vectors, low=-16.0, high=80.0, step=0.25, codes=ZERO_CODES, header=None):
    """Sweep x outward from mid-scale, where the operating point is found most easily, and stitch both halves.
    The comparators are left out: their held latches make every DC point a hard one, seven minutes a sweep
    at slow_cold against under one without them, and their base currents are too small to move a crossing.
    A header other than signoff's (the tester's conditions) may be given."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    saved = " ".join(f"({vector})" for vector in vectors)
    control = f"""
{deck.CONTROL}
dc VX 32 {low} {-step}
wrdata {name}_low.txt {saved}
dc VX 32 {high} {step}
wrdata {name}_high.txt {saved}
.endc
"""
    text = deck.assemble(f"quafold {name}: DC sweep up to the comparators", ring(codes) + control, header)
    # Sparse LU is left out here: with the trim DACs it took up to 8 minutes to fail where KLU had, and the
    # slow sweep, which needs no operating point but the unpowered one, took 2 to 3.
    tries = [(label, variant) for label, variant in deck.solver_tries(name, text) if label.startswith("KLU")]
    try:
        deck.run(name, text, tries=tries)
    except deck.NoOperatingPoint as failure:
        print(f"{name}: {failure}; sweeping again by a slow transient from a supply ramp")
        return slow_sweep(name, vectors, low, high, step, codes, header)
    table = stitch(read_wrdata(folder / f"{name}_low.txt", len(vectors)), read_wrdata(folder / f"{name}_high.txt", len(vectors)))
    return table[0], table[1:]


def stitch(down, up):
    """Two wrdata tables swept out from one point, as one table in rising order with that point once."""
    return [np.concatenate([a[::-1], b[1:]]) for a, b in zip(down, up)]


# SLOW SWEEP
# Some dies' DC operating point defeats every solver while the same die starts up from a supply ramp, so
# that sweep starts from zero: 10 us of ramp and 10 us of settling, then x from mid-scale down to the low
# end and up to the high end at one LSB a microsecond, slow against every time constant but the bias loop's.
RAMP = 10e-6
RATE = 1e-6


def slow_sweep(name, vectors, low, high, step, codes=ZERO_CODES, header=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    start = 2 * RAMP
    bottom = start + (32 - low) * RATE
    stop = bottom + (high - low) * RATE
    text = ring(codes)
    for old, new in (("VCC vcc 0 {vdd}", f"VCC vcc 0 PWL(0 0 {RAMP:g} {{vdd}})"),
                     ("VX xs 0 32", f"VX xs 0 PWL(0 32 {start:g} 32 {bottom:g} {low:g} {stop:g} {high:g})"),
                     ("V = {cm} + ", "V = V(vcc)/{vdd}*{cm} + "), ("V = {cm} - ", "V = V(vcc)/{vdd}*{cm} - ")):
        if old not in text:
            raise SystemExit(f"{name}: the ring deck no longer holds '{old}' for the slow sweep")
        text = text.replace(old, new)
    saved = " ".join(["v(xs)"] + [f"({vector})" for vector in vectors])
    control = f"""
{deck.CONTROL}
tran 20n {stop:g} 0 20n
wrdata {name}_slow.txt {saved}
.endc
"""
    deck.run(f"{name}_slow", deck.assemble(f"quafold {name}: slow transient sweep up to the comparators", text + control, header))
    table = read_wrdata(folder / f"{name}_slow.txt", len(vectors) + 1)
    rising = table[0] >= bottom
    swept = table[1][rising]
    if swept.min() > low + 1e-6 or swept.max() < high - 1e-6 or np.any(np.diff(swept) < 0):
        raise SystemExit(f"{name}: the slow sweep's x does not rise from {low} to {high}")
    swept, first = np.unique(swept, return_index=True)
    x = np.arange(low, high + step / 2, step)
    return x, [np.interp(x, swept, column[rising][first]) for column in table[2:]]
