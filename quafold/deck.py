"""Decks for the command benches: signoff's header and cells, the top level, and a body."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "quafold.sp"
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|timestep too small|"
                    r"could not be simulated|no such vector|Unable to open", re.M)


def environment_file(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise SystemExit(f"{name} names no file; run this bench through signoff, which writes the header and the cells")
    return Path(value)


def top_level():
    """The top subcircuits without their block includes, which signoff's netlist replaces."""
    lines = []
    for line in TOP.read_text().splitlines():
        if line.lower().startswith(".include") and "encoder_cosim" not in line:
            continue
        lines.append(line.replace("../benches/", str(ROOT / "benches") + "/"))
    return "\n".join(lines)


def assemble(title, body, header=None):
    """A deck of signoff's header (or another, such as the tester's typical one), its cells, the top
    level and the body."""
    header = header or environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    return f"{title}\n.include {header}\n.include {netlist}\n{top_level()}\n{body}\n.end\n"


def run(name, text):
    """Run one deck in the bench's own folder; any ngspice error stops the bench. The bench's time limit is
    signoff's own."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failure = FAILED.search(log)
    if done.returncode != 0 or failure:
        raise SystemExit(f"{deck}: ngspice failed ({failure[0] if failure else 'exit %d' % done.returncode}); see {name}.log")
    return log


# Shunts from every node to try on an operating point, likeliest first. Above about 70 C ngspice's first
# Newton step leaves the npn13G2's inner collector node singular, and the converter then reaches its
# operating point only with stronger shunts (33 nS, 0.1 uA at 3 V), which at -40 C lose it instead.
SHUNTS_COLD = ("3e8", "1e8", "5e7")
SHUNTS_HOT = ("3e7", "5e7", "1e8")


def shunt_order(temperature=None):
    temperature = os.environ.get("SIGNOFF_TEMP", "27") if temperature is None else temperature
    try:
        hot = float(temperature) > 50
    except ValueError:
        raise SystemExit(f"SIGNOFF_TEMP is '{temperature}', not a temperature") from None
    return SHUNTS_HOT if hot else SHUNTS_COLD


def run_until_solved(name, text, temperature=None):
    """Run a deck with each shunt in turn until its operating point is found. The solution is the same,
    only Newton's path to it differs; the log says which shunt served. The order follows the deck's
    temperature, which is the corner's unless given."""
    if "\n.end\n" not in text:
        raise ValueError(f"{name}: the deck has no .end line")
    if "\n.control\n" not in text:
        raise ValueError(f"{name}: the deck has no .control block")
    # ngspice's own last resort, a transient from zero, leaves the bias core unsettled in its default
    # 10 us and costs minutes, so it is turned off
    text = text.replace("\n.control\n", "\n.control\noptran 1 1 1 0 0 0\n", 1)
    failures = []
    for shunt in shunt_order(temperature):
        try:
            log = run(name, text.replace("\n.end\n", f"\n.options rshunt={shunt}\n.end\n"))
        except SystemExit as failure:
            failures.append(f"with rshunt = {shunt}: {failure}")
            continue
        print(f"{name}: solved with rshunt = {shunt}")
        return log
    raise SystemExit(f"{name}: no operating point " + "; ".join(failures))


def drawn(cell):
    """True where signoff's netlist holds the cell extracted from its layout rather than its schematic."""
    from quafold.netlist import subcircuits

    given = subcircuits(environment_file("SIGNOFF_NETLIST").read_text()).get(cell)
    if given is None:
        raise SystemExit(f"the netlist from signoff holds no {cell}")
    return given != subcircuits((ROOT / "spice" / f"{cell}.sp").read_text())[cell]
