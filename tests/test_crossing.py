from pathlib import Path

import pytest

from quafold import crossing
from quafold.tester import header_at

FIXTURES = Path(__file__).resolve().parent / "fixtures"
SLOW_COLD = (FIXTURES / "signoff_header_slow_cold_sample1.spice").read_text()
FAST_HOT = (FIXTURES / "signoff_header_fast_hot.spice").read_text()


def sections_of(text):
    return [line.split()[-1] for line in text.splitlines() if line.startswith(".lib")]


def test_p4_header_crosses_the_passives_against_the_transistors():
    lines = header_at(FAST_HOT, *crossing.CROSSINGS["P4"]).splitlines()
    assert sections_of("\n".join(lines)) == ["mos_ss", "mos_ss", "res_bcs", "cap_bcs", "hbt_wcs", "dio_ss"]
    assert ".temp 27" in lines and ".param vdd=3.3" in lines and ".param vddl=1.2" in lines


def test_a_die_keeps_its_mismatch_and_seed_at_a_crossing():
    text = header_at(SLOW_COLD, *crossing.CROSSINGS["A"])
    assert sections_of(text) == ["mos_ff_mismatch", "mos_ff_mismatch", "res_bcs_mismatch", "cap_bcs_mismatch",
                                 "hbt_bcs_mismatch", "dio_ff"]
    assert ".temp 105" in text.splitlines() and ".param vdd=3" in text.splitlines()
    assert ".option seed=1 method=gear reltol=1e-4" in text.splitlines()


def test_mos_crossings_keep_typical_diodes():
    text = header_at(FAST_HOT, *crossing.CROSSINGS["SF"])
    assert sections_of(text) == ["mos_sf", "mos_sf", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]


@pytest.mark.parametrize("change, message", [
    (("mos", "nokit"), "mos_nokit is not a section"),
    (("dio", "sf"), "dio_sf is not a section"),
])
def test_a_section_the_kit_lacks_is_refused(change, message):
    family, section = change
    chosen, temperature, supplies = crossing.CROSSINGS["P4"]
    with pytest.raises(ValueError, match=message):
        header_at(FAST_HOT, {**chosen, family: section}, temperature, supplies)


def test_missing_family_or_supply_is_refused():
    chosen, temperature, supplies = crossing.CROSSINGS["P4"]
    with pytest.raises(ValueError, match="sections name"):
        header_at(FAST_HOT, {k: v for k, v in chosen.items() if k != "hbt"}, temperature, supplies)
    with pytest.raises(ValueError, match="supplies name"):
        header_at(FAST_HOT, chosen, temperature, {"vdd": 3.3})
    with pytest.raises(ValueError, match="is not a number"):
        header_at(FAST_HOT, chosen, "hot", supplies)


def test_describe_names_every_condition():
    assert crossing.describe("P4") == ("P4: mos ss, hbt wcs, res bcs, cap bcs, dio ss, 27 C, VCC 3.3 V, "
                                       "VDDL 1.2 V")


def test_body_makes_includes_absolute(tmp_path):
    (tmp_path / "guesses.inc").write_text(".param x=1\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.include guesses.inc\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    title, text = crossing.body(deck)
    assert title == "title"
    assert f".include {(tmp_path / 'guesses.inc').resolve()}" in text.splitlines()
    assert ".end" not in text.splitlines()


def test_body_refuses_a_missing_include_or_control_block(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.include absent.inc\n.control\nop\n.endc\n")
    with pytest.raises(SystemExit, match="absent.inc is not in"):
        crossing.body(deck)
    deck.write_text("title\nv1 a 0 1\n.end\n")
    with pytest.raises(SystemExit, match="no deck with a .control block"):
        crossing.body(deck)


@pytest.mark.parametrize("arguments, message", [
    ([], "usage"),
    (["timing"], "usage"),
    (["nokit", "P4"], "no bench deck benches/nokit.sp"),
    (["../spice/bias", "P4"], "no bench deck"),
    (["timing", "Q9"], "Q9 is not one of"),
])
def test_bad_arguments_are_refused(arguments, message):
    with pytest.raises(SystemExit, match=message):
        crossing.main(arguments)


def test_a_header_not_understood_stops_before_ngspice(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(FAST_HOT.replace(".temp 105\n", ""))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="0 .temp lines"):
        crossing.main(["timing", "P4"])
    assert not list(tmp_path.glob("*.log"))
