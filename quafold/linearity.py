"""Linearity bench: the tester's DC threshold sweep of a die at typical and 27 C, the trim codes that
`make trim` writes from it, then the sweeps at the bench's own corner without and with those codes."""

import os
import sys
from pathlib import Path

import numpy as np

from quafold import deck, frontend, trim
from quafold.tester import write_typical_header
from quafold.transitions import fine_transitions, linearity

SPAN = {"low": -2.0, "high": 66.0, "step": 0.5}


def levels(name, codes, header=None):
    x, comparators = frontend.sweep(name, frontend.FINE, codes=codes, header=header, **SPAN)
    try:
        return fine_transitions(x, comparators)
    except ValueError as error:
        raise SystemExit(f"linearity: {name}: {error}") from None


def shift_per_code(before, after, codes):
    """The trim's shift per code that best explains how the codes moved the fitted offsets, through the
    ring's coupling between neighbouring folders; not a number where every folder sits at the zero code."""
    expected = trim.coupling() @ (np.asarray(codes, dtype=float) - trim.ZERO_CODE)
    if not np.any(expected):
        return float("nan")
    return float(expected @ (after.offsets - before.offsets) / (expected @ expected))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        typical = write_typical_header(deck.environment_file("SIGNOFF_HEADER"), folder / "header_typical.spice")
    except ValueError as error:
        raise SystemExit(f"linearity: {error}") from None

    # TESTER AT TYPICAL, 27 C
    tested = levels("tester", frontend.ZERO_CODES, typical)
    try:
        tested_fit = trim.solve(tested)
    except ValueError as error:
        raise SystemExit(f"linearity: make trim would refuse the tester's levels: {error}") from None
    codes = trim.codes(tested_fit, warn=lambda text: print(f"linearity: {text}", file=sys.stderr))

    # THE CORNER, UNTRIMMED AND TRIMMED
    # at tt the tester's sweep is already the untrimmed one
    untrimmed = tested if os.environ.get("SIGNOFF_CORNER") == "tt" else levels("untrimmed", frontend.ZERO_CODES)
    trimmed = levels("trimmed", codes)
    try:
        before, after = linearity(untrimmed), linearity(trimmed)
    except ValueError as error:
        raise SystemExit(f"linearity: {error}") from None

    print("transitions = " + " ".join(f"{level:.3f}" for level in trimmed))
    print("untrimmed_transitions = " + " ".join(f"{level:.3f}" for level in untrimmed))
    print("trim_codes = " + " ".join(str(code) for code in codes))
    print("tester_offsets_lsb = " + " ".join(f"{offset:+.3f}" for offset in tested_fit.offsets))
    print("dnl_untrimmed_lsb = %.4f" % before["dnl"])
    print("inl_untrimmed_lsb = %.4f" % before["inl"])
    print("inl_endpoint_untrimmed_lsb = %.4f" % before["inl_endpoint"])
    # what a perfect folder trim at this corner would leave, against what the held codes leave
    try:
        untrimmed_fit, trimmed_fit = trim.solve(untrimmed), trim.solve(trimmed)
    except ValueError as error:
        print(f"the folder fit at this corner is not taken: {error}")
        step = float("nan")
    else:
        print("perfect_trim_residual_lsb = %.4f" % untrimmed_fit.rms)
        print("trimmed_residual_lsb = %.4f" % trimmed_fit.rms)
        step = shift_per_code(untrimmed_fit, trimmed_fit, codes)
    if np.isfinite(step):
        print("trim_shift_per_code_lsb = %.4f" % step)
        print("trim_shift_against_tt = %.3f" % (step / trim.SHIFT_PER_CODE_LSB))
    elif all(code == trim.ZERO_CODE for code in codes):
        print("every folder sits at the zero code, so the trim's shift per code is not seen")
    # The trimmed rows are judged on the drawn core alone, so the schematic's figures go under other names.
    drawn = deck.drawn("fold_core")
    name = "" if drawn else "_schematic"
    print(f"dnl{name}_lsb = %.4f" % after["dnl"])
    print(f"inl{name}_lsb = %.4f" % after["inl"])
    print(f"inl_endpoint{name}_lsb = %.4f" % after["inl_endpoint"])
    print(f"fold_core is the {'extracted' if drawn else 'schematic'} netlist; every sweep stops at the comparators' inputs")


if __name__ == "__main__":
    main()
    deck.report()
