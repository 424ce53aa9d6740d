"""Transition levels of the converter from its comparators' zero crossings, and DNL and INL from them."""

import numpy as np

from quafold.waves import zero_crossings

CODES = 64


def fine_transitions(x, comparators):
    """Comparator m decides transitions m + 16 j. Each crossing goes to the nearest of them, which is never
    in doubt for errors under 8 LSB; each of the 63 transitions must get exactly one."""
    levels = np.full(CODES - 1, np.nan)
    for m, signal in enumerate(comparators):
        crossings, _ = zero_crossings(np.asarray(x), np.asarray(signal))
        for level in crossings:
            nearest = m + 16 * round((level - m) / 16)
            if not 1 <= nearest <= CODES - 1:
                continue
            if not np.isnan(levels[nearest - 1]):
                raise ValueError(f"transition {nearest} is crossed twice, at {levels[nearest - 1]:.3f} and {level:.3f}")
            levels[nearest - 1] = level
    if np.isnan(levels).any():
        absent = [n + 1 for n in np.nonzero(np.isnan(levels))[0]]
        raise ValueError(f"transitions never crossed: {absent}")
    return levels


def linearity(levels):
    """DNL of codes 1..62 against the mean code width; INL against the best straight line and the end points.
    Returns the largest magnitudes, in LSB of the mean width. Transitions out of order leave a code of no
    or negative width, so its DNL is -1 or below."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,) or not np.all(np.isfinite(levels)):
        raise ValueError("linearity needs 63 finite transition levels")
    if levels[-1] <= levels[0]:
        raise ValueError("the last transition does not lie above the first")
    widths = np.diff(levels)
    mean = (levels[-1] - levels[0]) / (CODES - 2)
    dnl = widths / mean - 1
    codes = np.arange(1, CODES)
    slope, offset = np.polyfit(codes, levels, 1)
    inl_best = (levels - (offset + slope * codes)) / slope
    inl_end = (levels - (levels[0] + mean * (codes - 1))) / mean
    return {"dnl": float(np.max(np.abs(dnl))), "inl": float(np.max(np.abs(inl_best))), "inl_endpoint": float(np.max(np.abs(inl_end)))}
