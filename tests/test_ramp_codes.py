import numpy as np
import pytest

from quafold.ramp_codes import count_errors, gray_to_binary, ramp_window, ramp_words
from quafold.waves import read_wrdata, rising_crossings, zero_crossings


def test_gray_to_binary_known_values():
    assert [gray_to_binary(g) for g in (0, 1, 3, 2, 6, 32, 48)] == [0, 1, 2, 3, 4, 63, 32]


def test_clean_ramp_has_no_error():
    words = [min(63, n // 2) for n in range(140)]
    assert count_errors(words) == (0, 0)


def test_missing_and_sparkle_are_counted_apart():
    words = [n for n in range(64) if n != 17]
    assert count_errors(words) == (1, 0)
    words = list(range(64)) + [63]
    words[30] = 12  # falls below the previous one, then the next jumps back, and code 30 is never given
    assert count_errors(words) == (1, 2)


def test_jump_of_three_is_a_sparkle_but_two_is_not():
    assert count_errors([0, 2, 4] + list(range(5, 64)))[1] == 0
    assert count_errors([0, 3] + list(range(4, 64)))[1] == 1


def test_unreadable_word_counts():
    assert count_errors([None] + list(range(64))) == (0, 1)


def test_rising_crossings_only_upward():
    time = np.linspace(0, 4, 401)
    wave = -np.cos(2 * np.pi * time)
    edges = rising_crossings(time, wave, 0.0)
    assert np.allclose(edges, [0.25, 1.25, 2.25, 3.25], atol=1e-3)
    assert len(rising_crossings(time, -wave, 0.0)) == 4 and np.allclose(rising_crossings(time, -wave, 0.0), [0.75, 1.75, 2.75, 3.75], atol=1e-3)


def test_zero_crossings_sign():
    x = np.linspace(-2, 2, 41)
    where, slope = zero_crossings(x, -(x - 0.25))
    assert np.allclose(where, [0.25]) and list(slope) == [-1]


def converter_waves(samples=128, first=6, lag=0.8e-9, latency=4, stop=142e-9, code=lambda k: (k + 7) % 64):
    """A clock sampling on rising edges at 0.5 ns + k, a DCLK rising lag after each, and D giving code(k)
    from the DCLK rise latency after the one that captures sample k."""
    vddl, period = 1.2, 1e-9
    time = np.arange(0, stop, 1e-12)
    phase = (time - 0.5e-9) % period
    clock = np.where(phase < period / 2, 0.2, -0.2)
    dclk = np.where(((time - 0.5e-9 - lag) % period) < period / 2, vddl, 0.0)
    # sample k is taken at 0.5 ns + k ns and presented 125 ps after DCLK rise k + latency
    shown = np.floor((time - 0.5e-9 - lag - 125e-12) / period) - latency
    index = shown.astype(int)
    codes = np.array([code(k) if k >= 0 else 0 for k in range(-latency - 2, int(stop / period) + 2)])
    value = codes[index + latency + 2]
    gray = value ^ (value >> 1)
    bits = [np.where((gray >> n) & 1, vddl, 0.0) for n in range(6)] + [np.zeros_like(time)] * 2
    begin, end = first * period, (first + samples) * period
    return time, clock, dclk, bits, vddl, begin, end


def test_ramp_words_pairs_each_sample_with_its_word():
    time, clock, dclk, bits, vddl, begin, end = converter_waves()
    words = ramp_words(time, clock, dclk, bits, vddl, 2e-9, begin, end)
    assert words == [(k + 7) % 64 for k in range(6, 134)]


def test_ramp_words_follow_the_capture_not_a_fixed_count():
    # DCLK rising 0.3 ns after the sample in place of 0.8 ns moves no word
    time, clock, dclk, bits, vddl, begin, end = converter_waves(lag=0.3e-9)
    assert ramp_words(time, clock, dclk, bits, vddl, 2e-9, begin, end) == [(k + 7) % 64 for k in range(6, 134)]


def test_ramp_words_count_only_the_ramp():
    # codes outside the window never enter: a window of 128 ns starting at 10 ns reads samples 10 to 137
    time, clock, dclk, bits, vddl, _, _ = converter_waves(stop=146e-9)
    words = ramp_words(time, clock, dclk, bits, vddl, 2e-9, 10e-9, 138e-9)
    assert words[0] == 17 % 64 and len(words) == 128


def test_ramp_words_fail_on_a_short_run_or_window():
    time, clock, dclk, bits, vddl, begin, end = converter_waves(stop=137e-9)
    with pytest.raises(SystemExit):
        ramp_words(time, clock, dclk, bits, vddl, 2e-9, begin, end)
    time, clock, dclk, bits, vddl, begin, end = converter_waves()
    with pytest.raises(SystemExit):
        ramp_words(time, clock, dclk, bits, vddl, 2e-9, begin, end - 1e-9)


def test_ramp_words_fail_without_dclk_or_before_reset():
    time, clock, dclk, bits, vddl, begin, end = converter_waves()
    with pytest.raises(SystemExit):
        ramp_words(time, clock, np.zeros_like(dclk), bits, vddl, 2e-9, begin, end)
    with pytest.raises(SystemExit):
        ramp_words(time, clock, dclk, bits, vddl, 7e-9, begin, end)


def test_ramp_window_from_the_measures():
    assert ramp_window("ramp_begin = 6.000000e-09\nramp_end = 1.340000e-07\n") == (6e-9, 134e-9)
    with pytest.raises(SystemExit):
        ramp_window("ramp_begin = 6.000000e-09\n")
    with pytest.raises(SystemExit):
        ramp_window("ramp_begin = 1.34e-07\nramp_end = 6e-09\n")


def test_missing_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        read_wrdata(tmp_path / "absent.txt", 2)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1 0 2\n1e-9 nonsense 1e-9 3\n")
    with pytest.raises(SystemExit):
        read_wrdata(path, 2)
    path.write_text("0 1 0 2\n1e-9 1 1e-9 3\n")
    with pytest.raises(SystemExit):
        read_wrdata(path, 3)


def test_effort_read_from_rusage_lines():
    from quafold.ramp_codes import effort

    log = "Total analysis time (seconds) = 12.5\nAccepted timepoints = 2770\nTotal analysis time (seconds) = 99.2\n"
    assert effort(log) == (99.2, 2770)
    with pytest.raises(SystemExit):
        effort("no rusage here")


def test_npn_count_follows_the_hierarchy(tmp_path):
    from quafold.ramp_codes import npn_devices

    (tmp_path / "cells.spice").write_text(
        ".subckt pair a b e vss\nxq1 a b e vss npn13G2 Nx=1\nxq2 b a e vss npn13G2 Nx=4\nxr1 a e vss rppd w=1u l=2u\n.ends pair\n")
    (tmp_path / "run.sp").write_text(
        "* deck\n.subckt quafold_analog p n vss\nx1 p n t vss pair\nx2 n p t vss pair\nxm t p vss vss sg13_hv_nmos w=1u l=1u\n"
        ".ends quafold_analog\nxana p n 0 quafold_analog\n")
    assert npn_devices(tmp_path) == 4


def test_npn_count_fails_without_the_netlist(tmp_path):
    from quafold.ramp_codes import npn_devices

    with pytest.raises(SystemExit):
        npn_devices(tmp_path)
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "run.sp").write_text(".subckt quafold_analog p n vss\nx1 p n vss missing_cell\n.ends quafold_analog\n")
    with pytest.raises(SystemExit):
        npn_devices(tmp_path)
