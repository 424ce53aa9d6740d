"""Codes of the transistor-level ramp: missing codes and samples out of order."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from quafold import netlist
from quafold.waves import read_wrdata, rising_crossings

BITS = ["d0", "d1", "d2", "d3", "d4", "d5", "ovr", "unr"]
LATENCY_CYCLES = 5
SETTLE_BEFORE_EDGE = 100e-12
RAMP_SAMPLES = 128


def gray_to_binary(gray):
    code = 0
    while gray:
        code ^= gray
        gray >>= 1
    return code


def sample_words(time, dclk, bits, vddl, reset_release):
    """One word per DCLK rising edge, read just before the edge, once the pipeline holds no reset word."""
    edges = rising_crossings(time, dclk, vddl / 2)
    edges = edges[edges > reset_release]
    words = []
    for edge in edges[LATENCY_CYCLES + 1:]:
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    table = read_wrdata(folder / "ramp_out.txt", len(BITS) + 2)
    time, columns = table[0], table[1:]
    bits, dclk, reset = columns[:8], columns[8], columns[9]
    released = rising_crossings(time, reset, vddl / 2)
    if len(released) == 0:
        raise SystemExit("ramp_codes: RST_N never rose")
    words = sample_words(time, dclk, bits, vddl, released[0])
    if len(words) < RAMP_SAMPLES:
        raise SystemExit(f"ramp_codes: only {len(words)} words after reset, the ramp has {RAMP_SAMPLES}")
    missing, sparkle = count_errors(words)
    seconds, steps = effort((folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else "")
    print("cpu_s = %.1f" % seconds)
    print("accepted_steps = %d" % steps)
    devices = npn_devices(folder)
    print("npn13g2_devices = %d" % devices)
    print("npn_steps_million = %.2f" % (steps * devices / 1e6))
    print("words = %d" % len(words))
    print("codes read: " + " ".join("x" if word is None else str(word) for word in words))
    print("missing_codes = %d" % missing)
    print("sparkle_codes = %d" % sparkle)
    print("code_errors = %d" % (missing + sparkle))


if __name__ == "__main__":
    sys.exit(main())
