import numpy as np

from quafold.folders import asymmetry_pct, flag_errors, sign_errors


def folded(x, thresholds, offset=0.0):
    sign = np.ones_like(x)
    for level in thresholds:
        sign = sign * np.where(x > level, -1.0, 1.0)
    return 0.24 * sign + offset


def test_sign_changes_found_and_missing_counted():
    x = np.arange(-16, 80.01, 0.25)
    assert sign_errors(x, folded(x, [4, 20, 36, 52]), [4, 20, 36, 52]) == 0
    assert sign_errors(x, folded(x, [4, 20, 52]), [4, 20, 36, 52]) == 1
    assert sign_errors(x, folded(x, [4, 20, 30, 36, 52]), [4, 20, 36, 52]) == 1


def test_even_folder_without_dummy_never_changes_sign():
    x = np.arange(-16, 80.01, 0.25)
    plateaus = [12, 28, 44, 60]
    no_dummy = folded(x, [4, 20, 36, 52]) + 0.24  # swings between 0 and 0.48
    assert asymmetry_pct(x, no_dummy, plateaus) == 100.0
    assert asymmetry_pct(x, folded(x, [4, 20, 36, 52]), plateaus) < 1e-9
    assert 9 < asymmetry_pct(x, folded(x, [4, 20, 36, 52], offset=0.024), plateaus) < 11
    assert 9 < asymmetry_pct(x, folded(x, [4, 20, 36, 52], offset=-0.024), plateaus) < 11


def test_flags_at_both_ends():
    h, z, ou = np.array([1.0, -1.0]), np.array([-1.0, 1.0]), np.array([1.0, 1.0])
    assert flag_errors(h, z, ou) == 0
    assert flag_errors(-h, z, ou) == 2
    assert flag_errors(h, z, -ou) == 2
    assert flag_errors(h, -z, ou) == 2
