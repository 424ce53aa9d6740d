"""Ring check: the interpolation ring's node voltages from its equations, with each node's base current,
against the operating point.

Between two folder outputs V(4k) and V(4k+4) the ring has segments r0 r1 r2 r3 and three nodes, each
losing its comparator's base current i1 i2 i3. With j the current leaving V(4k),
    V(4k) - V(4k+4) = r0 j + r1 (j - i1) + r2 (j - i1 - i2) + r3 (j - i1 - i2 - i3),
and each node lies one segment's drop below the last. With equal base currents this is the set in
section 4.E of the SiGe HBT paper, whose differential outputs lose the base-current terms."""

import os
import re
from pathlib import Path

import numpy as np

from quafold import deck, frontend
from quafold.waves import read_wrdata

# Every point of two sweeps out from mid-scale, where the operating point is found at every corner, to
# x = 2 and x = 62. Steps of a quarter LSB carry Newton from point to point at slow_hot, where one-LSB steps
# lost the bias core partway down and operating points of their own failed away from mid-scale.
LOW, MIDDLE, HIGH, STEP = 2.0, 32.0, 62.0, 0.25
SEGMENT = re.compile(r"(?im)^XR(\d+)\s+M(\d+)\s+M(\d+)\s+\S+\s+rppd\s+w=(\S+)\s+l=(\S+)")


def ring_segments(text):
    """The 32 ring resistors of fold_core as (w, l), in ring order from M0."""
    found = {}
    for index, start, end, width, length in SEGMENT.findall(text):
        if int(end) != (int(start) + 1) % 32:
            raise ValueError(f"ring resistor XR{index} joins M{start} to M{end}, not its neighbour")
        found[int(start)] = (width, length)
    if sorted(found) != list(range(32)):
        raise ValueError(f"fold_core's ring has segments from {sorted(found)}, not all 32")
    return [found[n] for n in range(32)]


def predict(taps, segments, base):
    """Node voltages of the 32-node ring from the eight folder outputs (nodes 4k), the 32 segment resistances
    (segment n joins node n to n + 1) and the current each node loses to its comparator."""
    volts = np.zeros(32)
    for k in range(8):
        start = 4 * k
        r = [segments[(start + n) % 32] for n in range(4)]
        i = [base[(start + n) % 32] for n in (1, 2, 3)]
        drop = taps[k] - taps[(k + 1) % 8]
        j = (drop + r[1] * i[0] + r[2] * (i[0] + i[1]) + r[3] * (i[0] + i[1] + i[2])) / sum(r)
        volts[start] = taps[k]
        current = j
        for n in (1, 2, 3):
            volts[start + n] = volts[start + n - 1] - r[n - 1] * current
            current -= i[n - 1]
    return volts


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        drawn = ring_segments((deck.ROOT / "spice" / "fold_core.sp").read_text())
    except ValueError as error:
        raise SystemExit(f"ring: {error}") from None
    # the equations hold the ring to its plan, R1 R2 R2 R1 between folder outputs, taken from the first interval
    segments = [drawn[0], drawn[1], drawn[1], drawn[0]] * 8
    shapes = sorted(set(segments))
    replicas = "\n".join(f"VRR{n} rr{n} 0 1\nXRR{n} rr{n} 0 0 rppd w={w} l={l}" for n, (w, l) in enumerate(shapes))
    where = frontend.FRONT_PATH
    nodes = [f"v({where}.m{m})" for m in range(32)]
    base = [f"@q.{where}.xc{m % 16}.{'xq1' if m < 16 else 'xq2'}.qnpn13g2[ib]" for m in range(32)]
    # a name followed by a parenthesis reads as a function call to ngspice, so the currents go first
    ohms = [f"i(VRR{n})" for n in range(len(shapes))]
    saved = ohms + nodes + base
    # each half in a deck of its own, so that only a half that KLU loses runs again: at slow_cold KLU lost
    # the low half at x = 31.5, and sparse LU took it in about four minutes
    for half, end, step in (("high", HIGH, STEP), ("low", LOW, -STEP)):
        body = frontend.FRONT + replicas + f"""
{deck.CONTROL}
save all {' '.join(base)}
dc VX {MIDDLE} {end} {step}
wrdata ring_{half}.txt {' '.join(saved)}
.endc
"""
        deck.run(f"ring_{half}", deck.assemble(f"quafold ring: equations against the operating point, {half} half", body))
    table = frontend.stitch(*(read_wrdata(folder / f"ring_{half}.txt", len(saved)) for half in ("low", "high")))
    expected = round((HIGH - LOW) / STEP) + 1
    if len(table[0]) != expected or abs(table[0][0] - LOW) > 1e-6 or abs(table[0][-1] - HIGH) > 1e-6:
        raise SystemExit(f"ring: the sweeps gave {len(table[0])} points from x = {table[0][0]} to {table[0][-1]}, "
                         f"not {expected} from {LOW} to {HIGH}; see ring_low.log and ring_high.log")
    count = len(shapes)
    resistance = {shape: -1 / np.array(column) for shape, column in zip(shapes, table[1:1 + count])}
    measured = np.array(table[1 + count:33 + count]).T
    currents = np.array(table[33 + count:65 + count]).T
    worst, worst_differential, sag, sag_differential = 0.0, 0.0, 0.0, 0.0
    for point in range(len(table[0])):
        segment_ohms = [resistance[shape][point] for shape in segments]
        # ngspice's ib is the current into the base, which the ring node loses
        predicted = predict(measured[point][::4], segment_ohms, currents[point])
        worst = max(worst, np.max(np.abs(predicted - measured[point])))
        differential = (predicted[:16] - predicted[16:]) - (measured[point][:16] - measured[point][16:])
        worst_differential = max(worst_differential, np.max(np.abs(differential)))
        plain = predict(measured[point][::4], segment_ohms, np.zeros(32))
        sag = max(sag, np.max(np.abs(plain - measured[point])))
        sag_differential = max(sag_differential, np.max(np.abs((plain[:16] - plain[16:]) - (measured[point][:16] - measured[point][16:]))))
    print(f"{len(table[0])} points from x = {table[0][0]:.1f} to {table[0][-1]:.1f}; base currents {1e6 * currents.min():.2f} to {1e6 * currents.max():.2f} uA")
    # without the base-current terms the same equations miss by this much
    print("sag_without_base_current_mv = %.4f" % (1e3 * sag))
    print("differential_sag_without_base_current_mv = %.4f" % (1e3 * sag_differential))
    print("node_error_mv = %.6f" % (1e3 * worst))
    print("differential_error_mv = %.6f" % (1e3 * worst_differential))


if __name__ == "__main__":
    main()
    deck.report()
