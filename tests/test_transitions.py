import numpy as np
import pytest

from quafold.transitions import fine_transitions, linearity


def ideal_comparators(x, shift=None):
    """Fine comparator m is C0 delayed by m: positive where (x - m) mod 32 lies in [16, 32), saturating outside 0..64."""
    shift = shift or {}
    signals = []
    for m in range(16):
        where = np.clip(x, -0.5, 64.5) - m - shift.get(m, 0.0)
        signals.append(-np.sin(np.pi * where / 16))
    return signals


def test_ideal_transitions_land_on_integers():
    x = np.arange(-16, 80.01, 0.25)
    levels = fine_transitions(x, ideal_comparators(x))
    assert np.allclose(levels, np.arange(1, 64), atol=0.01)


def test_known_step_gives_known_dnl_and_inl():
    levels = np.arange(1, 64, dtype=float)
    levels[31:] += 0.4  # code 31 is 1.4 LSB wide
    figures = linearity(levels)
    assert figures["dnl"] == pytest.approx(1.4 / (62.4 / 62) - 1, abs=1e-6)
    assert 0.15 < figures["inl"] < 0.25
    assert figures["inl_endpoint"] == pytest.approx(0.2, abs=0.02)


def test_pure_gain_error_is_no_best_fit_inl():
    levels = 32 + (np.arange(1, 64) - 32) * 1.03
    figures = linearity(levels)
    assert figures["inl"] < 1e-9 and figures["dnl"] < 1e-9


def test_worst_is_found_in_either_order():
    first = np.arange(1, 64, dtype=float)
    first[5] += 0.3
    second = np.arange(1, 64, dtype=float)
    second[50] += 0.3
    assert linearity(first)["dnl"] == pytest.approx(linearity(second)["dnl"], rel=1e-6)
    assert linearity(first)["dnl"] > 0.25


def test_shifted_comparator_moves_its_own_transitions():
    x = np.arange(-16, 80.01, 0.125)
    levels = fine_transitions(x, ideal_comparators(x, {5: 0.5}))
    assert levels[5 - 1] == pytest.approx(5.5, abs=0.02)
    assert levels[21 - 1] == pytest.approx(21.5, abs=0.02)
    assert levels[6 - 1] == pytest.approx(6.0, abs=0.02)


def test_missing_or_garbled_fails():
    x = np.arange(-16, 80.01, 0.25)
    signals = ideal_comparators(x)
    signals[7] = np.ones_like(x)  # a stuck comparator
    with pytest.raises(ValueError):
        fine_transitions(x, signals)
    with pytest.raises(ValueError):
        linearity(np.arange(1, 63, dtype=float))
    bad = np.arange(1, 64, dtype=float)
    bad[10] = np.nan
    with pytest.raises(ValueError):
        linearity(bad)
    with pytest.raises(ValueError):
        linearity(np.full(63, 5.0))


def test_transitions_out_of_order_give_a_missing_code():
    # transitions 21 and 22 swapped: code 20 is 2 LSB wide, code 21 is -1 LSB wide
    backwards = np.arange(1, 64, dtype=float)
    backwards[[20, 21]] = backwards[[21, 20]]
    assert linearity(backwards)["dnl"] == pytest.approx(2.0, abs=1e-9)


def test_far_crossing_goes_to_its_nearest_transition():
    x = np.arange(-16, 80.01, 0.125)
    levels = fine_transitions(x, ideal_comparators(x, {4: -4.5}))
    assert levels[52 - 1] == pytest.approx(47.5, abs=0.02)
    assert levels[36 - 1] == pytest.approx(31.5, abs=0.02)
