"""Core bench: small-signal gain from the string taps to each of the 16 ring outputs of fold_core, each
output biased at its own crossing, with the fine comparators as load. The lowest -3 dB frequency is the
figure."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from quafold import deck, frontend
from quafold.bandwidth import corner_frequency
from quafold.waves import read_wrdata, zero_crossings

TAPS = 19
SEGMENT_DROP = 2 * frontend.LSB
FINE = [f"v(m{m})-v(m{m + 16})" for m in range(16)]

PORTS = " ".join(
    [f"tp{i}" for i in range(TAPS)] + [f"tn{i}" for i in range(TAPS)] + [f"m{m}" for m in range(32)]
    + [f"tpre{i}" for i in range(TAPS)] + ["tprex"] + [f"tfold{i}" for i in range(TAPS)] + ["tfoldx"])
TAILS = " ".join([f"tpre{i}" for i in range(TAPS)] + ["tprex"] + [f"tfold{i}" for i in range(TAPS)] + ["tfoldx"])

SUPPLIES = f"""
.param top={{vdd-1.25-0.23*(3.3-vdd)}}
VCC vcc 0 {{vdd}}
VDDL vddl 0 {{vddl}}
VX xs 0 32
VAC ac 0 DC 0 AC 1
* The converter's sweep options, with 300 Mohm from every node: with 100 Mohm the first point failed at
* slow_cold and fast_hot, where the bias core stalled Newton.
.options method=gear reltol=1e-4 rshunt=3e8 itl2=200 gmin=1e-10

* BIAS AND TAILS
XBIAS vcc 0 nb nptat ns bias
CNPTAT nptat 0 3.5p                            ; the trim DACs' 68 unit gates
XTAILS {TAILS} 0 nb fold_tails
.nodeset v(nb)={{1.44-0.117*vdd}}

* CORE
XCORE {PORTS} vcc 0 fold_core
"""

# The comparators' clock pairs take the tree's levels, 0.8 and 1.1 V below VCC; the receiver's pin levels
# would saturate them.
COMPARATORS = "\n* FINE COMPARATORS, MASTERS TRACKING\n" + """VCKP ckp_src 0 {vdd-1.1}
VCKN ckn_src 0 {vdd-0.8}
RCKP ckp_src ckp 50
RCKN ckn_src ckn 50
""" + "".join(f"XC{m} m{m} m{m + 16} ckp ckn cp{m} cn{m} vcc 0 nb comparator\n"
              f"XL{m} cp{m} cn{m} c{m} vddl 0 cml2cmos\n" for m in range(16))


def segment_resistance(path):
    """The replica segment's resistance from the 'segment_ohm = value' line that ngspice printed."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file; the segment was not printed")
    found = re.findall(r"^\s*segment_ohm\s*=\s*(\S+)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise SystemExit(f"{path}: expected one 'segment_ohm = value' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise SystemExit(f"{path}: segment_ohm is not a number: {found[0]}") from None
    if not math.isfinite(value) or value <= 0:
        raise SystemExit(f"{path}: segment_ohm = {found[0]} is not a resistance")
    return value


def tap_resistances(segment, taps=TAPS):
    """Thevenin resistance of every tap of a string fed at tap 0 from a low impedance and sunk at its last
    tap by a current source: the segments above the tap, none below it."""
    if not math.isfinite(segment) or segment <= 0:
        raise ValueError(f"segment resistance {segment} is not a resistance")
    return [i * segment for i in range(taps)]


def taps(segment):
    """Both strings' taps, each from its own source through its own tap resistance. VX moves the P string's
    top up and the N string's down by half an LSB a step; VAC drives them by +0.5 and -0.5."""
    lines = ["\n* STRING TAPS"]
    for side, sign in (("p", "+"), ("n", "-")):
        for i, resistance in enumerate(tap_resistances(segment)):
            node = f"t{side}{i}"
            source = node if i == 0 else f"{node}_src"
            lines.append(f"B{node.upper()} {source} 0 V = {{top}} - {i * SEGMENT_DROP:.6g} "
                         f"{sign} (V(xs)-32)*{frontend.LSB / 2:g} {sign} 0.5*V(ac)")
            if i:
                lines.append(f"R{node.upper()} {source} {node} {resistance:.6g}")
    return "\n".join(lines) + "\n"


def crossings(x, outputs, first=16, window=2.0):
    """Each ring output's one crossing within the window of its place: output m near x = first + m."""
    levels = []
    for m, signal in enumerate(outputs):
        found, _ = zero_crossings(np.asarray(x, float), np.asarray(signal, float))
        near = found[np.abs(found - (first + m)) < window]
        if len(near) != 1:
            raise SystemExit(f"core: ring output {m} crosses {len(near)} times near x = {first + m}")
        levels.append(float(near[0]))
    if not levels:
        raise SystemExit("core: no ring outputs to find crossings on")
    return levels


def measure_segment(folder):
    body = f"""VSEG top 0 {SEGMENT_DROP:g}
XSEG top 0 0 rppd w=60u l=0.611u
.control
op
let segment_ohm = -{SEGMENT_DROP:g}/i(vseg)
print segment_ohm > core_segment.txt
.endc
"""
    deck.run("core_segment", deck.assemble("quafold core_segment: one string segment at its own drop", body))
    return segment_resistance(folder / "core_segment.txt")


def sweep(circuit, name, low, high, step):
    """Sweep x outward from mid-scale and stitch both halves, as the converter's own sweep does."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    saved = " ".join(f"({vector})" for vector in FINE)
    control = f"""
.control
dc VX 32 {low} {-step}
wrdata {name}_low.txt {saved}
dc VX 32 {high} {step}
wrdata {name}_high.txt {saved}
.endc
"""
    deck.run_until_solved(name, deck.assemble(f"quafold {name}: DC sweep of the core", circuit + control))
    down = read_wrdata(folder / f"{name}_low.txt", len(FINE))
    up = read_wrdata(folder / f"{name}_high.txt", len(FINE))
    x = np.concatenate([down[0][::-1], up[0][1:]])
    return x, [np.concatenate([a[::-1], b[1:]]) for a, b in zip(down[1:], up[1:])]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    segment = measure_segment(folder)
    print(f"segment_ohm = {segment:.4f}")

    # The comparators stay out of the sweep: their held latches make every DC point a hard one, and
    # their base currents, equal on both nodes of a pair, do not move a crossing.
    bare = SUPPLIES + taps(segment)
    x, outputs = sweep(bare, "core_dc", low=13.0, high=35.0, step=0.5)
    levels = crossings(x, outputs)

    # OPERATING POINTS AND AC
    # Every point needs gmin stepping for the held latches, about 20 s under KLU at tt; nodesets from a
    # neighbouring operating point made it take 190 s with KLU and 400 s without. Each point is a deck of
    # its own, so that one point's hard operating point does not void the others.
    for m, level in enumerate(levels):
        body = bare + COMPARATORS + f".options klu\n.control\nalter VX dc = {level:.4f}\nac dec 40 1e8 4e10\nwrdata core_{m}.txt mag({FINE[m]})\n.endc\n"
        deck.run_until_solved(f"core_{m}", deck.assemble("quafold core: string taps to ring outputs", body))

    corners = []
    for m, level in enumerate(levels):
        table = read_wrdata(folder / f"core_{m}.txt", 1)
        try:
            corners.append(corner_frequency(table[0], table[1]))
        except ValueError as error:
            raise SystemExit(f"core: ring output {m}: {error}") from None
        print(f"ring_{m}_crossing_x = {level:.3f}")
        print(f"ring_{m}_f3db_ghz = {corners[-1] / 1e9:.3f}")
    print(f"f3db_ghz = {min(corners) / 1e9:.3f}")


if __name__ == "__main__":
    sys.exit(main())
