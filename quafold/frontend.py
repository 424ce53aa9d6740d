"""DC sweeps of the converter up to its latches, with the clock held in the tracking phase."""

import os
from pathlib import Path

import numpy as np

from quafold import deck
from quafold.waves import read_wrdata

LSB = 15.625e-3

# the master latch nodes of each comparator are its preamp's collectors
FINE = [f"v(xdut.xc{m}.mp)-v(xdut.xc{m}.mn)" for m in range(16)]
COARSE = {"z": "v(xdut.xcz.mp)-v(xdut.xcz.mn)", "k": "v(xdut.xck.mp)-v(xdut.xck.mn)", "ou": "v(xdut.xcou.mp)-v(xdut.xcou.mn)"}
FOLDERS = {"f0": "v(xdut.m0)-v(xdut.m16)", "f1": "v(xdut.m4)-v(xdut.m20)", "f2": "v(xdut.m8)-v(xdut.m24)",
           "f3": "v(xdut.m12)-v(xdut.m28)", "z": "v(xdut.zp)-v(xdut.zn)", "k": "v(xdut.kp)-v(xdut.kn)", "ou": "v(xdut.oup)-v(xdut.oun)"}

STIMULUS = """
.param cm={vdd-0.4}
VCC vcc 0 {vdd}
VDDL vddl 0 {vddl}
VX xs 0 32
* the input through 50 ohm a side; differential input is (x - 32) LSB
BINP inp_src 0 V = {cm} + (V(xs)-32)*%(half)g
BINN inn_src 0 V = {cm} - (V(xs)-32)*%(half)g
RINP inp_src inp 50
RINN inn_src inn 50
* clock held low: masters track, so their nodes carry the preamp outputs
VCLKP clkp 0 {cm-0.2}
VCLKN clkn 0 {cm+0.2}
XDUT vcc vddl 0 inp inn clkp clkn %(outputs)s quafold_analog
.nodeset v(xdut.tp0)={vdd-1.25-0.23*(3.3-vdd)} v(xdut.tn0)={vdd-1.25-0.23*(3.3-vdd)} v(xdut.nb)={1.44-0.117*vdd}
.options method=gear reltol=1e-4
""" % {"half": LSB / 2, "outputs": " ".join(f"c{m}" for m in range(16)) + " z k ou dclk"}


def sweep(name, vectors, low=-16.0, high=80.0, step=0.25):
    """Sweep x outward from mid-scale, where the operating point is found most easily, and stitch both halves."""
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
    deck.run(name, deck.assemble(f"quafold {name}: DC sweep up to the latches", STIMULUS + control))
    down = read_wrdata(folder / f"{name}_low.txt", len(vectors))
    up = read_wrdata(folder / f"{name}_high.txt", len(vectors))
    x = np.concatenate([down[0][::-1], up[0][1:]])
    columns = [np.concatenate([a[::-1], b[1:]]) for a, b in zip(down[1:], up[1:])]
    return x, columns
