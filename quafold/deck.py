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


def assemble(title, body):
    header = environment_file("SIGNOFF_HEADER")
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


def drawn(cell):
    """True where signoff's netlist holds the cell extracted from its layout rather than its schematic."""
    from quafold.netlist import subcircuits

    given = subcircuits(environment_file("SIGNOFF_NETLIST").read_text()).get(cell)
    if given is None:
        raise SystemExit(f"the netlist from signoff holds no {cell}")
    return given != subcircuits((ROOT / "spice" / f"{cell}.sp").read_text())[cell]
