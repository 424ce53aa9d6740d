import re
from pathlib import Path

import numpy as np
import pytest

from quafold import deck, frontend, linearity, trim
from quafold.tester import typical_header

FIXTURES = Path(__file__).resolve().parent / "fixtures"


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt quafold_ring a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setattr(linearity, "TESTER_LEVELS", tmp_path / "tester")
    return cells


def header(tmp_path, fixture):
    path = tmp_path / fixture
    path.write_text(typical_header((FIXTURES / fixture).read_text()))
    return path


def test_one_die_gives_one_tester_key_from_every_corner(tmp_path, netlist):
    cold = header(tmp_path, "signoff_header_slow_cold_sample1.spice")
    typical = header(tmp_path, "signoff_header_tt_sample1.spice")
    assert linearity.tester_key(cold) == linearity.tester_key(typical)


def test_other_die_or_other_cells_give_another_key(tmp_path, netlist):
    first = header(tmp_path, "signoff_header_tt_sample1.spice")
    key = linearity.tester_key(first)
    second = tmp_path / "sample2.spice"
    second.write_text(first.read_text().replace("seed=1", "seed=2"))
    assert linearity.tester_key(second) != key
    netlist.write_text(netlist.read_text() + "* one more cell\n")
    assert linearity.tester_key(first) != key


def test_kept_levels_are_read_without_a_simulation(tmp_path, netlist, monkeypatch):
    path = header(tmp_path, "signoff_header_tt_sample1.spice")
    levels = np.arange(1, 64) + 0.01
    linearity.TESTER_LEVELS.mkdir()
    np.savetxt(linearity.TESTER_LEVELS / f"{linearity.tester_key(path)}.txt", levels)
    monkeypatch.setattr(deck, "run", lambda *args: pytest.fail("the tester's sweep ran again"))
    assert np.allclose(linearity.tester_levels(path), levels)


def test_slow_sweeps_change_codes_between_passes(tmp_path, netlist, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    written = {}

    def fake_run(name, text):
        written["deck"] = text
        stop = float(re.search(r"tran 1u (\S+)u", text)[1])
        time = np.linspace(0, stop, int(stop) * 4 + 1)
        x = np.interp(time, [0, 2, 12, 80, 90, 158], [32, 32, -2, 66, -2, 66])
        columns = [time * 1e-6, x] + [np.sin(2 * np.pi * (x - m) / 32) for m in range(16)]
        table = np.column_stack([value for column in columns[1:] for value in (columns[0], column)])
        np.savetxt(tmp_path / f"{name}.txt", table)
        return ""

    monkeypatch.setattr(deck, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_HEADER", str(FIXTURES / "signoff_header_tt_sample1.spice"))
    plain, held = frontend.slow_sweeps("corner", frontend.FINE, [trim_codes(7), trim_codes(12)])
    assert plain[0][0] == pytest.approx(-2) and plain[0][-1] == pytest.approx(66)
    assert held[0][0] == pytest.approx(-2) and held[0][-1] == pytest.approx(66)
    # code 12 sets bits 2 and 3 where code 7 sets bits 0 to 2, at 85 us on the way down
    assert "VTRIM0_0 trim0_0 0 PWL(0 {vddl} 85u {vddl} 85.01u 0)" in written["deck"]
    assert "VTRIM0_3 trim0_3 0 PWL(0 0 85u 0 85.01u {vddl})" in written["deck"]
    assert "tran 1u 158u 0 1u" in written["deck"]


def test_slow_sweeps_refuse_a_code_out_of_range(netlist):
    with pytest.raises(ValueError, match="four trim codes"):
        frontend.slow_sweeps("corner", frontend.FINE, [(7, 7, 7, 16)])


def trim_codes(code):
    return (code,) * trim.FOLDERS
