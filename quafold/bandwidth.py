"""Bandwidth bench: small-signal gain from the input pins to each of the 16 ring outputs, each biased at
its own crossing, with the comparators as load. The lowest -3 dB frequency is the figure."""

import os
from pathlib import Path

import numpy as np

from quafold import deck, frontend
from quafold.waves import read_wrdata, zero_crossings

RING = [f"v({frontend.FRONT_PATH}.m{m})-v({frontend.FRONT_PATH}.m{m + 16})" for m in range(16)]


def corner_frequency(frequency, gain):
    """First frequency where the gain falls 3 dB below its low-frequency value, interpolated in log f."""
    db = 20 * np.log10(np.abs(gain))
    target = db[0] - 3.0
    below = np.nonzero(db < target)[0]
    if len(below) == 0:
        raise ValueError(f"the gain never falls 3 dB below {db[0]:.1f} dB up to {frequency[-1]:.3g} Hz")
    k = below[0]
    if k == 0:
        raise ValueError("the gain is already 3 dB down at the first frequency")
    share = (db[k - 1] - target) / (db[k - 1] - db[k])
    return float(10 ** (np.log10(frequency[k - 1]) + share * (np.log10(frequency[k]) - np.log10(frequency[k - 1]))))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    x, ring = frontend.sweep("bandwidth_dc", frontend.FINE, low=8.0, high=40.0, step=0.25)
    # ring output m crosses at x = m + 16 near mid-scale
    crossings = []
    for m, signal in enumerate(ring):
        levels, _ = zero_crossings(x, signal)
        near = levels[np.abs(levels - (m + 16)) < 2] if len(levels) else levels
        if len(near) != 1:
            raise SystemExit(f"bandwidth: ring output {m} crosses {len(near)} times near x = {m + 16}")
        crossings.append(float(near[0]))
    stimulus = frontend.FRONT.replace("RINP inp_src inp 50", "VACP inp_src inp_ac DC 0 AC 0.5\nRINP inp_ac inp 50")
    stimulus = stimulus.replace("RINN inn_src inn 50", "VACN inn_src inn_ac DC 0 AC -0.5\nRINN inn_ac inn 50")
    # one deck a point, so that a point whose operating point KLU misses is the only one run again
    for m, level in enumerate(crossings):
        control = f"alter VX dc = {level:.4f}\nac dec 40 1e8 4e10\nwrdata bandwidth_{m}.txt mag({RING[m]})"
        body = stimulus + deck.CONTROL + "\n" + control + "\n.endc\n"
        deck.run(f"bandwidth_{m}", deck.assemble(f"quafold bandwidth: input pins to ring output {m}", body))
    corners = []
    for m in range(16):
        table = read_wrdata(folder / f"bandwidth_{m}.txt", 1)
        try:
            corners.append(corner_frequency(table[0], table[1]))
        except ValueError as error:
            raise SystemExit(f"bandwidth: ring output {m}: {error}") from None
        print(f"ring_{m}_f3db_ghz = {corners[-1] / 1e9:.3f}")
    lowest = min(corners) / 1e9
    # The row is judged on the drawn core's extracted netlist; the schematic's figure goes under its own name.
    if deck.drawn("fold_core"):
        print("f3db_ghz = %.3f" % lowest)
    else:
        print("f3db_schematic_ghz = %.3f" % lowest)


if __name__ == "__main__":
    main()
    deck.report()
