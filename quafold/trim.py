"""Trim solver: the four fine folders' output offsets from the 63 transition levels of a typical die at 27 C,
and the trim codes that cancel them."""

import argparse
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TRANSITIONS = 63
FOLDERS = 4
ZERO_CODE = 7  # the DAC gives (2c - 14) units with its fixed half step, so code 7 is zero
TOP_CODE = 15
SHIFT_PER_CODE_LSB = -0.309  # fitted offset shift per code at tt, in LSB, on the nominal die
# A folder's trim current also spreads through the ring to the nodes beside its output, which the fit reads
# as offsets of its two neighbours, 0.19 of its own shift each (F3 and F0 with opposite signs, through F0's
# inverse). Measured with the other three folders at the zero code, on the same die.
NEIGHBOUR_SHARE = 0.19


@dataclass
class Fit:
    levels: np.ndarray
    common: float  # c, LSB
    gain: float  # g, LSB a transition
    offsets: np.ndarray  # o_0..o_3, LSB at the crossings
    residual: np.ndarray  # level minus the fitted model, LSB

    @property
    def rms(self):
        return float(np.sqrt(np.mean(self.residual ** 2)))


def weights(n):
    """Interpolation weights w(n, k) of the four folders at transition n."""
    m = n % 16
    k, a = m // 4, (m % 4) / 4
    row = np.zeros(FOLDERS)
    row[k] += 1 - a
    if k < FOLDERS - 1:
        row[k + 1] += a
    else:
        row[0] -= a  # ring outputs 12 to 15 take F0's inverse
    return row


def offset_matrix():
    """Shift of each transition per LSB of each folder's offset: (-1)^j w(n, k), with j = n div 16."""
    return np.array([(-1) ** (n // 16) * weights(n) for n in range(1, TRANSITIONS + 1)])


def coupling():
    """Shift of each fitted offset (row) per unit shift of each folder's own trim (column)."""
    matrix = np.eye(FOLDERS)
    for k in range(FOLDERS):
        matrix[k, (k + 1) % FOLDERS] = matrix[(k + 1) % FOLDERS, k] = NEIGHBOUR_SHARE
    matrix[0, FOLDERS - 1] = matrix[FOLDERS - 1, 0] = -NEIGHBOUR_SHARE
    return matrix


def left_offsets(offsets, chosen):
    """The offsets that the codes leave."""
    return np.asarray(offsets) + SHIFT_PER_CODE_LSB * coupling() @ (np.asarray(chosen, dtype=float) - ZERO_CODE)


# LEVELS
def check_levels(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (TRANSITIONS,):
        raise ValueError(f"{levels.size} levels, not {TRANSITIONS}")
    bad = np.nonzero(~np.isfinite(levels))[0]
    if bad.size:
        raise ValueError(f"transition {bad[0] + 1} is not a finite number ({levels[bad[0]]})")
    falling = np.nonzero(np.diff(levels) < 0)[0]
    if falling.size:
        n = falling[0] + 1
        raise ValueError(f"levels out of order: transition {n + 1} at {levels[n]:.4f} lies below transition {n} at {levels[n - 1]:.4f}")
    return levels


def read_levels(path):
    """One level a line in LSB, transitions 1 to 63 in order; blank lines and text after '#' are skipped."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from None

    levels = []
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.split("#", 1)[0].strip()
        if not content:
            continue
        try:
            value = float(content)
        except ValueError:
            raise ValueError(f"{path}, line {number}: '{content}' is not one level in LSB") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}, line {number}: '{content}' is not a finite level")
        levels.append(value)

    if len(levels) != TRANSITIONS:
        raise ValueError(f"{path}: {len(levels)} levels, not {TRANSITIONS}")
    try:
        return check_levels(levels)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


# FIT AND CODES
def solve(levels):
    """Least-squares fit of level(n) = c + g n + sum_k (-1)^j w(n, k) o_k."""
    levels = check_levels(levels)
    n = np.arange(1, TRANSITIONS + 1, dtype=float)
    matrix = np.column_stack([np.ones(TRANSITIONS), n, offset_matrix()])
    solution, _, rank, _ = np.linalg.lstsq(matrix, levels, rcond=None)
    if rank != matrix.shape[1]:
        raise ValueError(f"the fit has rank {rank}, not {matrix.shape[1]}")
    return Fit(levels=levels, common=float(solution[0]), gain=float(solution[1]),
               offsets=solution[2:].copy(), residual=levels - matrix @ solution)


def codes(fit, warn=None):
    """The four codes that leave the smallest offsets: each folder's code from the coupled solution, rounded
    down or up, whichever of the sixteen choices leaves the least sum of squares. A clipped code is warned on
    stderr."""
    warn = warn or (lambda text: print(text, file=sys.stderr))
    matrix = coupling()
    ideal = ZERO_CODE - np.linalg.solve(matrix, fit.offsets) / SHIFT_PER_CODE_LSB
    clipped = {}
    for k, (offset, code) in enumerate(zip(fit.offsets, ideal)):
        if not 0 <= code <= TOP_CODE:
            clipped[k] = min(max(math.floor(code + 0.5), 0), TOP_CODE)
            warn(f"trim: warning: F{k} needs code {code:.1f} for its offset of {offset:+.3f} LSB, beyond 0 to "
                 f"{TOP_CODE}, so its code is clipped to {clipped[k]}")
    # the other folders solved again around the clipped ones
    free = [k for k in range(FOLDERS) if k not in clipped]
    if clipped and free:
        rest = left_offsets(fit.offsets, [clipped.get(k, ZERO_CODE) for k in range(FOLDERS)])
        ideal[free] = ZERO_CODE - np.linalg.solve(matrix[np.ix_(free, free)], rest[free]) / SHIFT_PER_CODE_LSB
    choices = []
    for k in range(FOLDERS):
        if k in clipped:
            choices.append([clipped[k]])
        else:
            low = min(max(math.floor(ideal[k]), 0), TOP_CODE)
            choices.append(sorted({low, min(low + 1, TOP_CODE)}))
    best = min(itertools.product(*choices), key=lambda chosen: float(np.sum(left_offsets(fit.offsets, chosen) ** 2)))
    return list(best)


def trimmed(fit, chosen):
    """Levels predicted with the codes applied, their residual about the best straight line, and the offsets
    that the codes leave."""
    left = left_offsets(fit.offsets, chosen)
    levels = fit.levels + offset_matrix() @ (left - fit.offsets)
    n = np.arange(1, TRANSITIONS + 1)
    slope, intercept = np.polyfit(n, levels, 1)
    return levels, levels - (intercept + slope * n), left


# COMMAND
def report(fit, chosen):
    _, residual, left = trimmed(fit, chosen)
    lines = [f"# c = {fit.common:+.4f} LSB, g = {fit.gain:.5f} LSB a transition",
             "# folder offsets o_k = " + " ".join(f"{offset:+.4f}" for offset in fit.offsets) + " LSB",
             f"# rms residual after the fit = {fit.rms:.4f} LSB, largest {np.max(np.abs(fit.residual)):.4f} LSB",
             "# offsets left by the codes = " + " ".join(f"{offset:+.4f}" for offset in left) + " LSB",
             f"# rms residual with the codes = {np.sqrt(np.mean(residual ** 2)):.4f} LSB, "
             f"largest {np.max(np.abs(residual)):.4f} LSB about the best straight line"]
    return "\n".join(lines)


def format_codes(chosen):
    return "".join(f"F{k} {code}\n" for k, code in enumerate(chosen))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quafold.trim", description=__doc__)
    parser.add_argument("levels", help="file of the 63 transition levels in LSB, one a line")
    parser.add_argument("--codes", metavar="OUT", help="also write the codes to this file")
    arguments = parser.parse_args(argv)

    try:
        fit = solve(read_levels(arguments.levels))
    except ValueError as error:
        raise SystemExit(f"trim: {error}") from None
    chosen = codes(fit)

    print(report(fit, chosen))
    print(format_codes(chosen), end="")
    if arguments.codes:
        try:
            Path(arguments.codes).write_text(format_codes(chosen))
        except OSError as error:
            raise SystemExit(f"trim: cannot write {arguments.codes} ({error.strerror})") from None
    return 0


if __name__ == "__main__":
    sys.exit(main())
