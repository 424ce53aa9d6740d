"""Folder check: each folder changes sign at its own thresholds, swings symmetrically about zero,
and the flags hold beyond both ends of the range."""

import numpy as np

from quafold import deck, frontend
from quafold.waves import zero_crossings

THRESHOLDS = {"f0": [0, 16, 32, 48, 64], "f1": [4, 20, 36, 52, 68], "f2": [8, 24, 40, 56], "f3": [-4, 12, 28, 44, 60],
              "z": [32], "k": [24, 40], "ou": [4, 60]}
# plateaus: 8 LSB from the nearest threshold, where each stage is fully steered; fine folders only between
# two thresholds, since toward the ends the ring loads each folder less
PLATEAUS = {"f0": [8, 24, 40, 56], "f1": [12, 28, 44, 60], "f2": [16, 32, 48], "f3": [4, 20, 36, 52],
            "z": [24, 40], "k": [16, 32, 48], "ou": [-4, 32, 68]}
TOLERANCE = 2.0  # LSB; a missing sign change, not its exact place, is what this check is for


def sign_errors(x, signal, thresholds):
    """Thresholds with no crossing within the tolerance, plus crossings that belong to no threshold."""
    crossings, _ = zero_crossings(x, signal)
    missing = sum(1 for level in thresholds if not np.any(np.abs(crossings - level) <= TOLERANCE))
    extra = sum(1 for crossing in crossings if not np.any(np.abs(crossing - np.array(thresholds)) <= TOLERANCE))
    return missing + extra


def asymmetry_pct(x, signal, plateaus):
    """How far the centre of the plateau levels lies from zero, against their half swing."""
    levels = np.interp(plateaus, x, signal)
    high, low = levels[levels > 0], levels[levels < 0]
    if len(high) == 0 or len(low) == 0:
        return 100.0
    return 100.0 * abs(high.mean() + low.mean()) / (high.mean() - low.mean())


def flag_errors(h, z, ou):
    """Below the range UNR needs OU, !Z and h; above it OVR needs OU, Z and !h. The OU comparator takes its folder crossed."""
    errors = 0
    for end, want_z, want_h in ((0, False, True), (-1, True, False)):
        errors += (ou[end] <= 0) + ((z[end] > 0) != want_z) + ((h[end] > 0) != want_h)
    return int(errors)


def main():
    names = list(THRESHOLDS)
    # beyond the ends the comparators only follow their inputs: h is F0, and OU takes its folder crossed
    vectors = [frontend.FOLDERS[name] for name in names] + [frontend.FINE[0], frontend.FOLDERS["z"], "-(" + frontend.FOLDERS["ou"] + ")"]
    x, columns = frontend.sweep("folders", vectors)
    if x[0] > -16 + 1e-9 or x[-1] < 80 - 1e-9:
        raise SystemExit("folders: the sweep does not reach x = -16 and 80")
    folders = dict(zip(names, columns))
    errors = {name: sign_errors(x, folders[name], THRESHOLDS[name]) for name in names}
    skew = {name: asymmetry_pct(x, folders[name], PLATEAUS[name]) for name in names}
    for name in names:
        print(f"{name}_sign_errors = {errors[name]}")
        print(f"{name}_asymmetry_pct = {skew[name]:.2f}")
    print("folder_sign_errors = %d" % sum(errors.values()))
    print("folder_asymmetry_pct = %.2f" % max(skew.values()))
    h, z, ou = columns[len(names):]
    print("flag_errors = %d" % flag_errors(h, z, ou))


if __name__ == "__main__":
    main()
    deck.report()
