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

RING = SOURCES + f"""XDUT vcc 0 inp inn {' '.join(RING_NODES)} quafold_ring
.nodeset v(xdut.tp0)={TOPS} v(xdut.tn0)={TOPS} v(nb)={GATE}
"""

# the whole converter up to the encoder, for operating points that need the comparators as load
FRONT = SOURCES + f"""VDDL vddl 0 {{vddl}}
* clock held low through 50 ohm: masters track
VCLKP clkp_src 0 {{cm-0.2}}
VCLKN clkn_src 0 {{cm+0.2}}
RCLKP clkp_src clkp 50
RCLKN clkn_src clkn 50
XDUT vcc vddl 0 inp inn clkp clkn {OUTPUTS} quafold_analog
.nodeset v(xdut.xfront.xring.tp0)={TOPS} v(xdut.xfront.xring.tn0)={TOPS} v(xdut.xfront.nb)={GATE}
"""
# nodes of the ring and comparators in that deck
FRONT_PATH = "xdut.xfront"


def sweep(name, vectors, low=-16.0, high=80.0, step=0.25):
    """Sweep x outward from mid-scale, where the operating point is found most easily, and stitch both halves.
    The comparators are left out: their held latches make every DC point a hard one, seven minutes a sweep
    at slow_cold against under one without them, and their base currents are too small to move a crossing."""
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
    deck.run(name, deck.assemble(f"quafold {name}: DC sweep up to the comparators", RING + control))
    down = read_wrdata(folder / f"{name}_low.txt", len(vectors))
    up = read_wrdata(folder / f"{name}_high.txt", len(vectors))
    x = np.concatenate([down[0][::-1], up[0][1:]])
    columns = [np.concatenate([a[::-1], b[1:]]) for a, b in zip(down[1:], up[1:])]
    return x, columns
