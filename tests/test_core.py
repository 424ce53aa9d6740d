import numpy as np
import pytest

from quafold.core import crossings, segment_resistance, tap_resistances, taps


def test_tap_resistance_grows_one_segment_a_tap():
    resistances = tap_resistances(3.8)
    assert len(resistances) == 19
    assert resistances[0] == 0.0
    assert resistances[1] == pytest.approx(3.8)
    assert resistances[9] == pytest.approx(34.2)
    assert resistances[18] == pytest.approx(68.4)


def test_bad_segment_fails():
    for value in (0.0, -3.8, float("nan")):
        with pytest.raises(ValueError):
            tap_resistances(value)


def test_taps_deck_drives_both_strings():
    text = taps(3.8)
    assert "RTP18 tp18_src tp18 68.4" in text
    assert "RTN1 tn1_src tn1 3.8" in text
    assert "BTP0 tp0 0 V = {top} - 0 + (V(xs)-32)*0.0078125 + 0.5*V(ac)" in text
    assert "BTN2 tn2_src 0 V = {top} - 0.0625 - (V(xs)-32)*0.0078125 - 0.5*V(ac)" in text
    assert "RTP0" not in text


def test_segment_read_from_print(tmp_path):
    path = tmp_path / "core_segment.txt"
    path.write_text("segment_ohm = 3.8138081989e+00\n")
    assert segment_resistance(path) == pytest.approx(3.8138, rel=1e-4)


@pytest.mark.parametrize("text", ["", "segment_ohm = \n", "segment_ohm = abc\n", "segment_ohm = -3.8\n",
                                  "segment_ohm = 3.8\nsegment_ohm = 3.9\n", "v(top) = 0.03125\n"])
def test_garbled_segment_fails(tmp_path, text):
    path = tmp_path / "core_segment.txt"
    path.write_text(text)
    with pytest.raises(SystemExit):
        segment_resistance(path)


def test_missing_segment_fails(tmp_path):
    with pytest.raises(SystemExit):
        segment_resistance(tmp_path / "core_segment.txt")


def test_crossings_pick_each_output_near_its_place():
    x = np.arange(13.0, 35.01, 0.5)
    # each output folds with a period of 8 LSB, so it also crosses 4 LSB either side of its place
    outputs = [np.sin(np.pi * (x - 16 - m - 0.3) / 4) for m in range(16)]
    levels = crossings(x, outputs)
    assert levels == pytest.approx([16.3 + m for m in range(16)], abs=0.02)


def test_missing_crossing_fails():
    x = np.arange(13.0, 35.01, 0.5)
    outputs = [np.sin(np.pi * (x - 16 - m - 0.3) / 4) for m in range(16)]
    outputs[5] = np.ones_like(x)
    with pytest.raises(SystemExit):
        crossings(x, outputs)


def test_crossing_beyond_the_window_fails():
    x = np.arange(13.0, 35.01, 0.5)
    outputs = [x - 16 - m for m in range(16)]
    outputs[3] = x - 16 - 3 - 2.5
    with pytest.raises(SystemExit):
        crossings(x, outputs)


def test_no_outputs_fail():
    with pytest.raises(SystemExit):
        crossings(np.arange(13.0, 35.01, 0.5), [])
