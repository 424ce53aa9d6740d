from pathlib import Path

import pytest

from quafold.tester import typical_header, write_typical_header

FIXTURES = Path(__file__).resolve().parent / "fixtures"
SLOW_COLD = (FIXTURES / "signoff_header_slow_cold_sample1.spice").read_text()
TYPICAL = (FIXTURES / "signoff_header_tt_sample1.spice").read_text()
FAST_HOT = (FIXTURES / "signoff_header_fast_hot.spice").read_text()


def without_comments(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def test_mismatch_corner_becomes_signoffs_own_typical_header():
    """signoff's header for sample 1 at tt is what the tester's run of sample 1 at slow_cold must use."""
    rewritten = typical_header(SLOW_COLD)
    assert without_comments(rewritten) == without_comments(TYPICAL)
    assert rewritten.splitlines()[0] == SLOW_COLD.splitlines()[0]


def test_nominal_corner_keeps_no_mismatch():
    lines = typical_header(FAST_HOT).splitlines()
    sections = [line.split()[-1] for line in lines if line.startswith(".lib")]
    assert sections == ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]
    assert ".temp 27" in lines and ".temp 105" not in lines
    assert ".param vdd=3.3" in lines and ".param vddl=1.2" in lines


def test_seed_options_and_includes_are_kept():
    rewritten = typical_header(SLOW_COLD).splitlines()
    kept = [line for line in SLOW_COLD.splitlines() if line.startswith((".option", ".include"))]
    assert kept and all(line in rewritten for line in kept)
    assert ".option seed=1 method=gear reltol=1e-4" in rewritten


def test_typical_is_unchanged_and_rewriting_twice_is_once():
    assert typical_header(TYPICAL) == TYPICAL
    once = typical_header(SLOW_COLD)
    assert typical_header(once) == once


def test_supplies_on_one_line_or_with_spaces():
    text = SLOW_COLD.replace(".param vdd=3.0\n.param vddl=1.08\n", ".param vdd = 3.0 vddl=1.08 load=2p\n")
    assert ".param vdd=3.3 vddl=1.2 load=2p" in typical_header(text).splitlines()


@pytest.mark.parametrize("change, message", [
    (("hbt_wcs_mismatch", "hbt_nokit_mismatch"), "section hbt_nokit_mismatch of cornerHBT.lib is not understood"),
    (("mos_ss_mismatch", "mos_tt_stat"), "section mos_tt_stat"),
    (("dio_ss", "dio_ss_mismatch"), "section dio_ss_mismatch"),
    (("cornerCAP.lib", "nokit_cap.lib"), "nokit_cap.lib is not one of the kit's corner libraries"),
    ((".temp -40\n", ""), "0 .temp lines"),
    ((".temp -40\n", ".temp -40\n.temp 27\n"), "2 .temp lines"),
    ((".temp -40\n", ".temp -40 27\n"), "is not '.temp VALUE'"),
    ((".param vddl=1.08\n", ""), "sets no vddl"),
    ((".param vdd=3.0\n", ".param vdd=3.0\n.param vdd=3.0\n"), "vdd is set twice"),
    ((".param vdd=3.0\n", ".param vdd 3.0\n"), "is not a list of name=value"),
    ((".option seed=1", ".option temp=-40 seed=1"), "temperature is set"),
    ((".temp -40\n", ".temp -40\n.model dx d\n"), "'.model dx d' is not understood"),
    ((".include", "+ .include"), "is not understood"),
])
def test_header_not_understood_is_refused(change, message):
    old, new = change
    assert old in SLOW_COLD
    with pytest.raises(ValueError) as error:
        typical_header(SLOW_COLD.replace(old, new, 1))
    assert message in str(error.value)


def test_no_model_section_is_refused():
    text = "\n".join(line for line in SLOW_COLD.splitlines() if not line.startswith(".lib"))
    with pytest.raises(ValueError, match="no corner model section"):
        typical_header(text)


def test_file_form(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(SLOW_COLD)
    target = write_typical_header(source, tmp_path / "typical.spice")
    assert target.read_text() == typical_header(SLOW_COLD)
    with pytest.raises(ValueError, match="absent.spice: cannot be read"):
        write_typical_header(tmp_path / "absent.spice", tmp_path / "out.spice")
    source.write_text(SLOW_COLD.replace(".temp -40\n", ""))
    with pytest.raises(ValueError, match="header.spice: 0 .temp lines"):
        write_typical_header(source, tmp_path / "bad.spice")
    assert not (tmp_path / "bad.spice").exists()
