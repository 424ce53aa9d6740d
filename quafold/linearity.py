"""Linearity bench: the tester's DC threshold sweep of each die at typical and 27 C, the trim codes that
`make trim` would write, then the sweep at the bench's own corner with those codes held."""

import hashlib
import os
import sys
from pathlib import Path

import numpy as np

from quafold import deck, frontend, trim
from quafold.tester import write_typical_header
from quafold.transitions import fine_transitions, linearity

# The tester's sweep of a die is the same deck at every corner, so each is kept under a digest of its
# header, its cells and the sweep's code, and the runs of the other corners read it.
TESTER_LEVELS = deck.ROOT / "build" / "tester"


def transitions(name, sweep):
    x, comparators = sweep
    try:
        return fine_transitions(x, comparators)
    except ValueError as error:
        raise SystemExit(f"linearity: {name}: {error}") from None


def tester_key(header):
    digest = hashlib.sha256()
    lines = [line for line in Path(header).read_text().splitlines() if not line.startswith("*")]
    digest.update("\n".join(lines).encode())
    digest.update(deck.environment_file("SIGNOFF_NETLIST").read_bytes())
    digest.update(deck.top_level().encode())
    digest.update(Path(frontend.__file__).read_bytes())
    return digest.hexdigest()[:32]


def tester_levels(header):
    kept = TESTER_LEVELS / f"{tester_key(header)}.txt"
    if kept.is_file():
        levels = np.loadtxt(kept)
        if levels.shape == (trim.TRANSITIONS,) and np.all(np.isfinite(levels)):
            print(f"tester sweep read from {kept.name}")
            return levels
    (sweep,) = frontend.slow_sweeps("tester", frontend.FINE, [frontend.ZERO_CODES], header=header)
    levels = transitions("tester", sweep)
    TESTER_LEVELS.mkdir(parents=True, exist_ok=True)
    partial = kept.with_suffix(f".{os.getpid()}")
    np.savetxt(partial, levels, fmt="%.6f")
    partial.replace(kept)
    return levels


def shift_per_code(before, after, codes):
    """Each folder's fitted offset moved by its code, per code step, where the code is not the zero code."""
    moved = [(a - b) / (code - trim.ZERO_CODE) for a, b, code in zip(after.offsets, before.offsets, codes)
             if code != trim.ZERO_CODE]
    return float(np.mean(moved)) if moved else float("nan")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        typical = write_typical_header(deck.environment_file("SIGNOFF_HEADER"), folder / "header_typical.spice")
    except ValueError as error:
        raise SystemExit(f"linearity: {error}") from None

    # TESTER AT TYPICAL, 27 C
    tested = tester_levels(typical)
    tested_fit = trim.solve(tested)
    codes = trim.codes(tested_fit, warn=lambda text: print(f"linearity: {text}", file=sys.stderr))

    # THE CORNER, UNTRIMMED AND TRIMMED
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        (sweep,) = frontend.slow_sweeps("trimmed", frontend.FINE, [codes])
        untrimmed, trimmed = tested, transitions("trimmed", sweep)
    else:
        plain, held = frontend.slow_sweeps("corner", frontend.FINE, [frontend.ZERO_CODES, codes])
        untrimmed, trimmed = transitions("untrimmed", plain), transitions("trimmed", held)
    try:
        before, after = linearity(untrimmed), linearity(trimmed)
    except ValueError as error:
        raise SystemExit(f"linearity: {error}") from None
    untrimmed_fit, trimmed_fit = trim.solve(untrimmed), trim.solve(trimmed)

    print("transitions = " + " ".join(f"{level:.3f}" for level in trimmed))
    print("trim_codes = " + " ".join(str(code) for code in codes))
    print("tester_offsets_lsb = " + " ".join(f"{offset:.3f}" for offset in tested_fit.offsets))
    print("dnl_untrimmed_lsb = %.4f" % before["dnl"])
    print("inl_untrimmed_lsb = %.4f" % before["inl"])
    print("inl_endpoint_untrimmed_lsb = %.4f" % before["inl_endpoint"])
    # what a perfect folder trim at this corner would leave, against what the held codes leave
    print("perfect_trim_residual_lsb = %.4f" % untrimmed_fit.rms)
    print("trimmed_residual_lsb = %.4f" % trimmed_fit.rms)
    ends = trimmed - (np.polyval(np.polyfit(np.arange(1, 64), trimmed, 1), np.arange(1, 64)))
    print("end_transitions_lsb = %.4f %.4f" % (ends[0], ends[-1]))
    step = shift_per_code(untrimmed_fit, trimmed_fit, codes)
    if np.isfinite(step):
        print("trim_shift_per_code_lsb = %.4f" % step)
        print("trim_shift_against_tt = %.3f" % (step / trim.SHIFT_PER_CODE_LSB))
    else:
        print("every folder sits at the zero code, so the trim's shift per code is not seen")
    # The trimmed rows are judged on the drawn core alone.
    if deck.drawn("fold_core"):
        print("dnl_lsb = %.4f" % after["dnl"])
        print("inl_lsb = %.4f" % after["inl"])
        print("inl_endpoint_lsb = %.4f" % after["inl_endpoint"])
    else:
        print("dnl_schematic_lsb = %.4f" % after["dnl"])
        print("inl_schematic_lsb = %.4f" % after["inl"])


if __name__ == "__main__":
    sys.exit(main())
