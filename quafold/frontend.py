"""DC decks of the converter: up to the comparators' inputs for sweeps, and the whole analog part for
operating points that need the comparators' loading."""

import os
from pathlib import Path

import numpy as np

from quafold import deck
from quafold.tester import TEMPERATURE as TESTER_TEMPERATURE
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
* Under some mismatch draws at -40 C the bias core's high-gain node stalls Newton at the second point of a
* sweep; 100 Mohm from every node, 0.1 nS across every junction and more iterations a point carry it
* through. Neither draws more than 30 nA at any node.
.options method=gear reltol=1e-4 rshunt=1e8 itl2=200 gmin=1e-10
""" % {"half": LSB / 2}

# the folder trim pins, four bits a folder, least significant first; code 7 trims nothing
TRIM_PINS = [f"trim{k}_{bit}" for k in range(4) for bit in range(4)]
ZERO_CODES = (7, 7, 7, 7)


def trim_sources(codes=ZERO_CODES):
    """VDDL-level sources on the trim pins for the four folders' codes."""
    if len(codes) != 4 or any(not 0 <= int(code) <= 15 for code in codes):
        raise ValueError(f"four trim codes from 0 to 15 are needed, not {codes}")
    lines = [f"VTRIM{k}_{bit} trim{k}_{bit} 0 {{{'vddl' if int(code) >> bit & 1 else 0}}}"
             for k, code in enumerate(codes) for bit in range(4)]
    return "VDDL vddl 0 {vddl}\n" + "\n".join(lines) + "\n"


def ring(codes=ZERO_CODES):
    """The converter up to the comparators' inputs, swept by VX, with the folders trimmed by the codes."""
    return SOURCES + trim_sources(codes) + f"""XDUT vcc vddl 0 inp inn {' '.join(RING_NODES)}
+ {' '.join(TRIM_PINS)} quafold_ring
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
"""
# nodes of the ring and comparators in that deck
FRONT_PATH = "xdut.xfront"


def sweep(name, vectors, low=-16.0, high=80.0, step=0.25, circuit=None, header=None):
    """Sweep x outward from mid-scale, where the operating point is found most easily, and stitch both halves.
    The comparators are left out: their held latches make every DC point a hard one, seven minutes a sweep
    at slow_cold against under one without them, and their base currents are too small to move a crossing."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    saved = " ".join(f"({vector})" for vector in vectors)
    control = f"""
.control
dc VX 32 {low} {-step}
wrdata {name}_low.txt {saved}
dc VX 32 {high} {step}
wrdata {name}_high.txt {saved}
.endc
"""
    deck.run_until_solved(name, deck.assemble(f"quafold {name}: DC sweep up to the comparators", (circuit or RING) + control, header),
                          temperature=None if header is None else TESTER_TEMPERATURE)
    down = read_wrdata(folder / f"{name}_low.txt", len(vectors))
    up = read_wrdata(folder / f"{name}_high.txt", len(vectors))
    x = np.concatenate([down[0][::-1], up[0][1:]])
    columns = [np.concatenate([a[::-1], b[1:]]) for a, b in zip(down[1:], up[1:])]
    return x, columns


def slow_sweeps(name, vectors, passes, low=-2.0, high=66.0, header=None):
    """One transient that sweeps x from low to high once for each set of trim codes in passes, at 1 LSB a
    microsecond, and returns [(x, columns)] for each pass.
    Every DC sweep and every further analysis starts with its own operating point, which takes about 1,700
    Newton iterations under gmin stepping, against 6 a point for this sweep. The circuit settles in
    nanoseconds, so the sweep is static to 0.01 LSB, and the codes change on the way back down."""
    for codes in passes:
        trim_sources(codes)
    span = high - low
    times, levels = [0.0, 2.0, 12.0], [32.0, 32.0, low]
    windows, switches = [], []
    for number in range(len(passes)):
        start = times[-1]
        windows.append((start, start + span))
        times += [start + span]
        levels += [high]
        if number < len(passes) - 1:
            switches.append(start + span + 5.0)
            times += [start + span + 10.0]
            levels += [low]
    stop = times[-1]

    ramp = " ".join(f"{t:g}u {v:g}" for t, v in zip(times, levels))
    trims = []
    for k in range(4):
        for bit in range(4):
            values = ["{vddl}" if int(codes[k]) >> bit & 1 else "0" for codes in passes]
            points = [f"0 {values[0]}"]
            for at, before, after in zip(switches, values, values[1:]):
                points += [f"{at:g}u {before}", f"{at + 0.01:g}u {after}"]
            trims.append(f"VTRIM{k}_{bit} trim{k}_{bit} 0 PWL({' '.join(points)})")
    circuit = (SOURCES.replace("VX xs 0 32", f"VX xs 0 PWL({ramp})") + "VDDL vddl 0 {vddl}\n" + "\n".join(trims)
               + f"\nXDUT vcc vddl 0 inp inn {' '.join(RING_NODES)}\n+ {' '.join(TRIM_PINS)} quafold_ring\n")
    saved = " ".join(f"({vector})" for vector in vectors)
    control = f"""
.control
tran 1u {stop:g}u 0 1u
wrdata {name}.txt v(xs) {saved}
.endc
"""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # a header of its own is the tester's, at 27 C
    deck.run_until_solved(name, deck.assemble(f"quafold {name}: slow sweeps up to the comparators", circuit + control, header),
                          temperature=None if header is None else TESTER_TEMPERATURE)
    table = read_wrdata(folder / f"{name}.txt", len(vectors) + 1)
    time = table[0] * 1e6
    sweeps = []
    for start, end in windows:
        inside = (time >= start - 1e-6) & (time <= end + 1e-6)
        if np.count_nonzero(inside) < span / 2:
            raise SystemExit(f"{name}: only {np.count_nonzero(inside)} points between {start:g} and {end:g} us")
        sweeps.append((table[1][inside], [column[inside] for column in table[2:]]))
    return sweeps


def operating_point(name, level, circuit=None):
    """The operating point at one input level, as .nodeset text for later decks: of the whole front end, or
    of another circuit swept by a source VX.
    With every node set from a point up to 8 LSB away, an operating point converges without gmin stepping,
    which otherwise takes up to a minute with the comparators attached. KLU speeds this first solution by
    three, but ngspice runs out of memory with KLU and a full set of nodesets, so later decks go without it."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    steps = f".options klu\n.control\nalter VX dc = {level:.4f}\nop\nprint all > {name}.txt\n.endc\n"
    deck.run_until_solved(name, deck.assemble(f"quafold {name}: operating point", (circuit or FRONT) + steps))
    return nodesets(folder / f"{name}.txt")


def nodesets(path):
    """.nodeset lines for every node voltage that ngspice printed; branch currents and device-internal
    nodes carry a '#' and are left out. Short lines, because one very long .nodeset line fails to parse."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file; the operating point was not printed")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        node, equals, value = line.partition(" = ")
        if not equals:
            raise SystemExit(f"{path}: line {number} is not 'name = value': {line.strip()[:60]}")
        if "#" in node:
            continue
        try:
            values.append(f"v({node.strip()})={float(value):.7g}")
        except ValueError:
            raise SystemExit(f"{path}: line {number} has no number: {line.strip()[:60]}") from None
    if not values:
        raise SystemExit(f"{path}: no node voltages")
    return "\n".join(".nodeset " + " ".join(values[k:k + 10]) for k in range(0, len(values), 10))

