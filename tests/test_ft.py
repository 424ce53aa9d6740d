import numpy as np
import pytest

from quafold.ft import edge_delays, ft_from_h21
from quafold.waves import read_wrdata

FREQ = np.logspace(6, 12, 61)


def single_pole(beta, ft, freq=FREQ):
    return beta / (1 + 1j * freq * beta / ft)


# FT EXTRACTION

@pytest.mark.parametrize("ft", [20e9, 300e9])
def test_single_pole_gives_ft(ft):
    assert ft_from_h21(FREQ, single_pole(500, ft)) == pytest.approx(ft, rel=0.02)


def test_second_pole_above_ft_is_ignored():
    h21 = single_pole(300, 250e9) / (1 + 1j * FREQ / 2e12)
    assert ft_from_h21(FREQ, h21) == pytest.approx(250e9, rel=0.05)


def test_flat_h21_raises():
    with pytest.raises(ValueError, match="-20 dB/dec"):
        ft_from_h21(FREQ, np.full(FREQ.size, 100.0))


def test_mismatched_arrays_raise():
    with pytest.raises(ValueError):
        ft_from_h21(FREQ[:-1], single_pole(500, 300e9))


# DELAY

def edges(time, times, first_low=True):
    """A smooth square wave that toggles at each time in times."""
    sign = 1.0 if first_low else -1.0
    level = np.full_like(time, -sign)
    for moment in times:
        level += sign * (1 + np.tanh((time - moment) / 5e-12))
        sign = -sign
    return 0.15 * level


TIME = np.linspace(0, 1e-9, 20001)
VIN = edges(TIME, [200e-12, 600e-12])


def test_rise_and_fall_delays_are_kept_apart():
    vout = edges(TIME, [240e-12, 660e-12])
    rise, fall = edge_delays(TIME, VIN, vout)
    assert rise == pytest.approx(40e-12, abs=0.5e-12)
    assert fall == pytest.approx(60e-12, abs=0.5e-12)


def test_inverting_stage():
    vout = edges(TIME, [240e-12, 660e-12], first_low=False)
    rise, fall = edge_delays(TIME, VIN, vout, invert=True)
    assert (rise, fall) == (pytest.approx(40e-12, abs=0.5e-12), pytest.approx(60e-12, abs=0.5e-12))


def test_swapped_output_edge_raises():
    vout = edges(TIME, [240e-12, 660e-12], first_low=False)
    with pytest.raises(ValueError, match="no output edge"):
        edge_delays(TIME, VIN, vout)


def test_edges_before_start_are_ignored():
    vin = edges(TIME, [100e-12, 200e-12, 600e-12], first_low=False)
    vout = edges(TIME, [130e-12, 240e-12, 660e-12], first_low=False)
    rise, fall = edge_delays(TIME, vin, vout, after=150e-12)
    assert rise == pytest.approx(40e-12, abs=0.5e-12)
    assert fall == pytest.approx(60e-12, abs=0.5e-12)


def test_levels_away_from_zero():
    vin = 1.5 + edges(TIME, [200e-12, 600e-12])
    vout = 0.9 - edges(TIME, [240e-12, 660e-12])
    rise, fall = edge_delays(TIME, vin, vout, level_in=1.5, level_out=0.9, invert=True)
    assert rise == pytest.approx(40e-12, abs=0.5e-12)
    assert fall == pytest.approx(60e-12, abs=0.5e-12)


# NGSPICE OUTPUT

def test_h21_table_in_wrdata_layout(tmp_path):
    """wrdata repeats the frequency before every vector; fT is read from the column of each size."""
    path = tmp_path / "h21_0.txt"
    columns = [FREQ, np.abs(single_pole(500, 300e9)), FREQ, np.abs(single_pole(200, 150e9))]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e")
    table = read_wrdata(path, 2)
    assert ft_from_h21(table[0], table[1]) == pytest.approx(300e9, rel=0.02)
    assert ft_from_h21(table[0], table[2]) == pytest.approx(150e9, rel=0.02)
