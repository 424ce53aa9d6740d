"""A plain bench deck at a crossed corner: signoff's header rewritten to the crossing's process sections,
temperature and supplies, with the die's own seed and mismatch, then the deck under it.

    python3 -m quafold.crossing DECK CROSSING      (DECK: a deck under benches/, without .sp)

The locked corners move every device family, the supply and the temperature together. The specification
allows any process at any supply and temperature in its ranges, so these crossings pair them otherwise
(note on the crossed corners). The bench prints the deck's figures as the deck prints them."""

import os
import re
import sys
from pathlib import Path

from quafold import deck, tester

NOMINAL = {"vdd": 3.3, "vddl": 1.2}
LOW = {"vdd": 3.0, "vddl": 1.08}
HIGH = {"vdd": 3.6, "vddl": 1.32}


def sections(mos, hbt, res, cap, dio=None):
    return {"mos": mos, "hbt": hbt, "res": res, "cap": cap, "dio": dio or mos}


# name: (process sections, temperature in C, supplies)
CROSSINGS = {
    # fast and hot at low supply, slow and cold at high supply
    "A": (sections("ff", "bcs", "bcs", "bcs"), 105, LOW),
    "B": (sections("ss", "wcs", "wcs", "wcs"), -40, HIGH),
    # slow and hot at high supply, fast and cold at low supply
    "C": (sections("ss", "wcs", "wcs", "wcs"), 105, HIGH),
    "D": (sections("ff", "bcs", "bcs", "bcs"), -40, LOW),
    # the passives against the transistors
    "P1": (sections("tt", "typ", "wcs", "wcs"), 27, NOMINAL),
    "P2": (sections("tt", "typ", "bcs", "bcs"), 27, NOMINAL),
    "P3": (sections("ss", "wcs", "wcs", "wcs"), 27, NOMINAL),
    "P4": (sections("ss", "wcs", "bcs", "bcs"), 27, NOMINAL),
    "P5": (sections("ff", "bcs", "wcs", "wcs"), 27, NOMINAL),
    "P6": (sections("ff", "bcs", "bcs", "bcs"), 27, NOMINAL),
    # the NMOS against the PMOS, with the diodes at typical
    "SF": (sections("sf", "typ", "typ", "typ", "tt"), 27, NOMINAL),
    "FS": (sections("fs", "typ", "typ", "typ", "tt"), 27, NOMINAL),
}
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def describe(name):
    chosen, temperature, supplies = CROSSINGS[name]
    parts = ", ".join(f"{family} {section}" for family, section in chosen.items())
    return f"{name}: {parts}, {temperature:g} C, VCC {supplies['vdd']:g} V, VDDL {supplies['vddl']:g} V"


def body(path):
    """The deck after its title line, with its includes made absolute from benches/."""
    lines = path.read_text().splitlines()
    if not lines or not any(line.strip().lower() == ".endc" for line in lines):
        raise SystemExit(f"{path}: no deck with a .control block")
    kept = []
    for line in lines[1:]:
        include = INCLUDE.match(line.strip())
        if include and not Path(include[1]).is_absolute():
            target = (path.parent / include[1]).resolve()
            if not target.is_file():
                raise SystemExit(f"{path}: its include {include[1]} is not in {path.parent}")
            line = f".include {target}"
        if line.strip().lower() != ".end":
            kept.append(line)
    return lines[0], "\n".join(kept)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m quafold.crossing DECK CROSSING")
    name, crossing = arguments
    path = deck.ROOT / "benches" / f"{name}.sp"
    if not re.fullmatch(r"\w+", name) or not path.is_file():
        raise SystemExit(f"crossing: no bench deck benches/{name}.sp")
    if crossing not in CROSSINGS:
        raise SystemExit(f"crossing: {crossing} is not one of {', '.join(CROSSINGS)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = folder / f"header_{crossing}.spice"
    try:
        tester.write_header_at(deck.environment_file("SIGNOFF_HEADER"), header, *CROSSINGS[crossing])
    except ValueError as error:
        raise SystemExit(f"crossing: {error}")
    title, text = body(path)
    netlist = deck.environment_file("SIGNOFF_NETLIST")
    print(f"{name} at {describe(crossing)}")
    assembled = f"{title}\n.include {header}\n.include {netlist}\n{text}\n.end\n"
    # one try under the deck's own settings, as signoff runs it at a locked corner
    log = deck.run(name, assembled, tries=[("the deck's own settings", assembled)])
    figures = FIGURE.findall(log)
    if not figures:
        raise SystemExit(f"crossing: {name}.log holds no figure")
    for figure, value in figures:
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
    deck.report()
