"""Codes of the transistor-level ramp: missing codes and samples out of order."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from quafold import netlist
from quafold.waves import read_wrdata, rising_crossings

BITS = ["d0", "d1", "d2", "d3", "d4", "d5", "ovr", "unr"]
# DCLK rises after the one that captures a sample's comparator outputs, up to the one that puts its word on D
PRESENT_AFTER_CAPTURE = 4
SETTLE_BEFORE_EDGE = 100e-12
RAMP_SAMPLES = 128


def gray_to_binary(gray):
    code = 0
    while gray:
        code ^= gray
        gray >>= 1
    return code


def ramp_words(time, clock, dclk, bits, vddl, reset_release, begin, end):
    """The word of each sample taken on a rising clock edge between begin and end. The first DCLK rise after
    the sample captures its comparator outputs; the word is read just before the rise that follows the one
    presenting it. A word with a bit near mid-rail is unreadable (None)."""
    samples = rising_crossings(time, clock, 0.0)
    samples = samples[(samples > begin) & (samples < end)]
    if len(samples) != RAMP_SAMPLES:
        raise SystemExit(f"ramp_codes: {len(samples)} clock edges while the ramp runs, not {RAMP_SAMPLES}")
    if samples[0] <= reset_release:
        raise SystemExit("ramp_codes: the first sample is taken before RST_N rises")
    edges = rising_crossings(time, dclk, vddl / 2)
    edges = edges[edges > reset_release]
    captures = np.searchsorted(edges, samples, side="right")
    if captures[-1] >= len(edges) or np.any(np.diff(captures) != 1) or np.any(edges[captures] > samples + np.median(np.diff(samples))):
        raise SystemExit("ramp_codes: DCLK does not rise once between each pair of samples")
    reads = captures + PRESENT_AFTER_CAPTURE + 1
    if reads[-1] >= len(edges):
        raise SystemExit(f"ramp_codes: the run ends before the last sample's word, {PRESENT_AFTER_CAPTURE} DCLK rises after its capture")
    words = []
    for edge in edges[reads]:
        levels = [np.interp(edge - SETTLE_BEFORE_EDGE, time, bit) for bit in bits]
        if any(abs(level - vddl / 2) < 0.3 * vddl for level in levels):
            words.append(None)
            continue
        gray = sum(1 << n for n, level in enumerate(levels[:6]) if level > vddl / 2)
        words.append(gray_to_binary(gray))
    return words


def count_errors(words):
    """Missing codes of 0..63, and samples that are unreadable, fall below the last one or jump by more than two."""
    codes = [word for word in words if word is not None]
    missing = 64 - len(set(codes) & set(range(64)))
    sparkle, last = 0, None
    for word in words:
        if word is None:
            sparkle += 1
            continue
        if last is not None and (word < last or word - last > 2):
            sparkle += 1
        last = word
    return missing, sparkle


def effort(log):
    """The transient's CPU seconds and accepted steps, which ngspice's rusage wrote into the run's log."""
    seconds = re.findall(r"Total analysis time \(seconds\) = (\S+)", log)
    steps = re.findall(r"Accepted timepoints = (\d+)", log)
    if not seconds or not steps:
        raise SystemExit("ramp_codes: the run's log holds no rusage lines for its CPU time and steps")
    return float(seconds[-1]), int(steps[-1])


def npn_devices(folder):
    """npn13G2 instances in the converter's analog part, from the run's own deck and cells."""
    try:
        text = "\n".join((folder / name).read_text() for name in ("cells.spice", "run.sp"))
        ports = netlist.subcircuits(text)["quafold_analog"][0]
        found = netlist.flatten(text, "quafold_analog", "xana", ports)
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"ramp_codes: cannot count the npn13G2 of the run's netlist ({error})") from None
    count = sum(1 for _, model, _ in found if model == "npn13g2")
    if count == 0:
        raise SystemExit("ramp_codes: the run's netlist holds no npn13G2 under quafold_analog")
    return count


def ramp_window(log):
    """Start and end of the ramp, from the deck's measures in the run's log."""
    found = {}
    for name in ("ramp_begin", "ramp_end"):
        values = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if len(values) != 1:
            raise SystemExit(f"ramp_codes: the run's log holds no single {name} measure")
        found[name] = float(values[0])
    if not found["ramp_begin"] < found["ramp_end"]:
        raise SystemExit("ramp_codes: the ramp ends before it begins")
    return found["ramp_begin"], found["ramp_end"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
    table = read_wrdata(folder / "ramp_out.txt", len(BITS) + 3)
    time, columns = table[0], table[1:]
    bits, dclk, reset, clock = columns[:8], columns[8], columns[9], columns[10]
    released = rising_crossings(time, reset, vddl / 2)
    if len(released) == 0:
        raise SystemExit("ramp_codes: RST_N never rose")
    begin, end = ramp_window(log)
    words = ramp_words(time, clock, dclk, bits, vddl, released[0], begin, end)
    missing, sparkle = count_errors(words)
    seconds, steps = effort(log)
    print("cpu_s = %.1f" % seconds)
    print("accepted_steps = %d" % steps)
    devices = npn_devices(folder)
    print("npn13g2_devices = %d" % devices)
    print("npn_steps_million = %.2f" % (steps * devices / 1e6))
    print("words = %d" % len(words))
    print("codes read: " + " ".join("x" if word is None else str(word) for word in words))
    absent = sorted(set(range(64)) - set(word for word in words if word is not None))
    print("codes never given: " + (" ".join(map(str, absent)) if absent else "none"))
    print("missing_codes = %d" % missing)
    print("sparkle_codes = %d" % sparkle)
    print("code_errors = %d" % (missing + sparkle))


if __name__ == "__main__":
    sys.exit(main())
