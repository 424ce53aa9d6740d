"""Decks for the command benches: signoff's header and cells, the top level, and a body."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "quafold.sp"
# every deck's control block opens with this: one thread a run, where ngspice would start two
CONTROL = ".control\nset num_threads=1"
# SOLVERS
# KLU takes under half of sparse LU's time for an operating point and needs the shunts to get through it.
# Which shunt serves depends on the corner and the point: at slow_hot 10 nS found a bandwidth point in 29 s
# where 3.3 nS failed and sparse LU took 14 minutes. Sparse LU with no shunts comes last.
SOLVERS = [("KLU with 3.3 nS shunts", ".options klu rshunt=3e8"), ("KLU with 10 nS shunts", ".options klu rshunt=1e8"),
           ("sparse LU", ".options sparse")]
NO_OPERATING_POINT = re.compile(r"operating point could not be simulated|operating point failed|Transient op failed")
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|timestep too small|"
                    r"could not be simulated|no such vector|Unable to open", re.M)
# ngspice's notes on the way to an operating point. Newton directly or one pass of dynamic gmin stepping is
# the design's rule; a deck that went further (true gmin or source stepping, a transient start) is counted.
ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.M)
GMIN_PASS = re.compile(r"Note: Starting dynamic gmin stepping")
BEYOND_GMIN = re.compile(r"Starting true gmin stepping|Starting source stepping|Transient op started")
# operating points of every ngspice run of this process: analyses, one gmin pass, more, and failed tries
TALLY = {"analyses": 0, "gmin": 0, "beyond": 0, "retried": 0}


def operating_points(log):
    """(analyses, passes of dynamic gmin stepping, steps past them) in an ngspice log."""
    return len(ANALYSIS.findall(log)), len(GMIN_PASS.findall(log)), len(BEYOND_GMIN.findall(log))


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
    header = header or environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    guesses = ROOT / "benches" / "operating_point.inc"
    return f"{title}\n.include {header}\n.include {netlist}\n.include {guesses}\n{top_level()}\n{body}\n.end\n"


class NoOperatingPoint(SystemExit):
    """ngspice found no operating point under any of the solvers."""


def attempt(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    for key, count in zip(("analyses", "gmin", "beyond"), operating_points(log)):
        TALLY[key] += count
    failure = FAILED.search(log) or NO_OPERATING_POINT.search(log)
    if done.returncode != 0 and not failure:
        return log, f"exit {done.returncode}"
    # the match may begin with the line break before the message, which must not start a printed line
    return log, failure[0].strip() if failure else None


def summary(failure):
    """A plain phrase for a failed try. signoff reads ngspice's own error text in a bench's output as the
    bench's failure, even where a later try succeeds, so the retry line must not quote it."""
    text = failure.lower()
    if "timestep" in text:
        return "time step lost"
    if NO_OPERATING_POINT.search(failure) or "could not be simulated" in text:
        return "no operating point"
    return "ngspice stopped"


def solver_tries(name, text):
    """The deck under each solver in turn, its options placed just ahead of the control block."""
    if CONTROL not in text:
        raise SystemExit(f"{name}: the deck has no control block opening with {CONTROL!r}")
    return [(label, text.replace(CONTROL, f"{options}\n{CONTROL}", 1)) for label, options in SOLVERS]


def run(name, text, tries=None, retry=NO_OPERATING_POINT):
    """Run one deck in the bench's own folder, trying each (label, deck) of `tries` in turn while the log
    matches `retry`; by default the deck under each solver until one finds every operating point. Any other
    ngspice error stops the bench. The bench's time limit is signoff's own."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    tries = tries or solver_tries(name, text)
    for number, (label, variant) in enumerate(tries):
        log, failure = attempt(folder, name, variant)
        if failure is None:
            print(f"{name}: ran under {label}")
            return log
        if number + 1 < len(tries) and retry.search(log):
            (folder / f"{name}.log").rename(folder / f"{name}_{number}.log")
            print(f"{name}: failed under {label} ({summary(failure)}; log {name}_{number}.log); running again")
            TALLY["retried"] += 1
            continue
        lost = NO_OPERATING_POINT.search(log)
        raise (NoOperatingPoint if lost else SystemExit)(f"{folder / name}.sp: ngspice failed under {label} ({failure}); see {name}.log")
    raise SystemExit(f"{name}: no deck was tried")


def report(cpu=True):
    """The bench's effort: CPU seconds of this process and every ngspice it ran, unless the bench prints
    its own, and how their operating points were found."""
    if cpu:
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print("cpu_s = %.1f" % (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime))
    print("analyses = %d" % TALLY["analyses"])
    print("operating_points_gmin = %d" % TALLY["gmin"])
    print("operating_points_beyond_gmin = %d" % TALLY["beyond"])
    print("solver_retries = %d" % TALLY["retried"])


def drawn(cell):
    """True where signoff's netlist holds the cell extracted from its layout rather than its schematic."""
    from quafold.netlist import subcircuits

    given = subcircuits(environment_file("SIGNOFF_NETLIST").read_text()).get(cell)
    if given is None:
        raise SystemExit(f"the netlist from signoff holds no {cell}")
    return given != subcircuits((ROOT / "spice" / f"{cell}.sp").read_text())[cell]
