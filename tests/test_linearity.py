import numpy as np

from quafold import trim
from quafold.linearity import shift_per_code


class Offsets:
    def __init__(self, offsets):
        self.offsets = np.asarray(offsets, dtype=float)


def test_shift_per_code_is_read_back_through_the_coupling():
    before = Offsets([0.1, -0.2, 0.05, 0.3])
    for codes in ((11, 3, 11, 3), (7, 7, 12, 7), (0, 15, 7, 9)):
        moved = -0.31 * trim.coupling() @ (np.asarray(codes) - trim.ZERO_CODE)
        assert np.isclose(shift_per_code(before, Offsets(before.offsets + moved), codes), -0.31)


def test_shift_per_code_keeps_its_sign():
    before = Offsets([0.0] * 4)
    after = Offsets(0.2 * trim.coupling() @ np.array([2, 0, 0, 0]))
    assert np.isclose(shift_per_code(before, after, (9, 7, 7, 7)), 0.2)


def test_no_shift_is_seen_at_the_zero_code():
    assert np.isnan(shift_per_code(Offsets([0.1] * 4), Offsets([0.3] * 4), (7, 7, 7, 7)))
