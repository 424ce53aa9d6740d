import numpy as np
import pytest

from quafold.ramp_codes import count_errors, gray_to_binary, sample_words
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


def test_sample_words_reads_before_each_edge():
    vddl, step = 1.2, 1e-12
    time = np.arange(0, 20e-9, step)
    dclk = np.where((time % 1e-9) > 0.5e-9, vddl, 0.0)
    # the word changes 125 ps after each rising edge and counts 0, 1, 2, ... in Gray
    count = np.floor((time - 0.625e-9) / 1e-9).clip(0)
    gray = count.astype(int) ^ (count.astype(int) >> 1)
    bits = [np.where((gray >> n) & 1, vddl, 0.0) for n in range(6)] + [np.zeros_like(time)] * 2
    words = sample_words(time, dclk, bits, vddl, 0.0)
    assert words == list(range(5, 5 + len(words)))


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
