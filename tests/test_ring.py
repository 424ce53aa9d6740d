import numpy as np
import pytest

from quafold.ring import predict, ring_segments


def test_no_base_current_gives_linear_interpolation():
    taps = np.array([1.0, 0.6, 0.2, -0.2, -1.0, -0.6, -0.2, 0.2])
    volts = predict(taps, [100.0] * 32, np.zeros(32))
    assert volts[1] == pytest.approx(0.9) and volts[2] == pytest.approx(0.8) and volts[3] == pytest.approx(0.7)
    assert volts[31] == pytest.approx(1.0 - 0.8 * 0.25)


def test_base_current_cancels_in_differential_outputs():
    """Section 4.E: with R1 R2 R2 R1 and equal base currents, v1 - v1bar = ((R1 + 2 R2) S0 + R1 S1) / (R1 + R2)."""
    r1, r2, ib = 120.0, 80.0, 5e-6
    s0, s1 = 0.1, 0.05
    taps = np.array([s0, s1, 0.02, -0.03, -s0, -s1, -0.02, 0.03])
    segments = [r1, r2, r2, r1] * 8
    volts = predict(taps, segments, np.full(32, ib))
    assert volts[1] - volts[17] == pytest.approx(((r1 + 2 * r2) * s0 + r1 * s1) / (r1 + r2), abs=1e-12)
    assert volts[2] - volts[18] == pytest.approx(s0 + s1, abs=1e-12)
    # single-ended the node sags by the base-current terms of the paper: v1 = S0 - R1 (j + 3 ib)
    j = (s0 - s1) / (2 * (r1 + r2)) - 1.5 * ib
    assert volts[1] == pytest.approx(s0 - r1 * (j + 3 * ib), abs=1e-12)


def test_one_node_current_sags_its_neighbours_in_order():
    taps = np.zeros(8)
    base = np.zeros(32)
    base[2] = 1e-3
    volts = predict(taps, [100.0] * 32, base)
    assert volts[2] == pytest.approx(-0.1)
    assert volts[1] == pytest.approx(-0.05) and volts[3] == pytest.approx(-0.05)
    assert volts[6] == 0.0


def test_ring_segments_read_and_refused():
    good = "\n".join(f"XR{n} M{n} M{(n + 1) % 32} VSS rppd w=4u l=2u" for n in range(32))
    assert ring_segments(good)[0] == ("4u", "2u") and len(ring_segments(good)) == 32
    with pytest.raises(ValueError):
        ring_segments(good.replace("XR5 M5 M6", "XR5 M5 M7"))
    with pytest.raises(ValueError):
        ring_segments("\n".join(good.split("\n")[:-1]))
