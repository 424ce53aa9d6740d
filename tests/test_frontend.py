import pytest

from quafold.frontend import TRIM_PINS, trim_sources


def test_trim_pins_carry_each_folder_code_least_significant_bit_first():
    text = trim_sources((7, 8, 0, 15))
    assert "VTRIM0_0 trim0_0 0 {vddl}" in text and "VTRIM0_3 trim0_3 0 {0}" in text
    assert "VTRIM1_3 trim1_3 0 {vddl}" in text and "VTRIM1_0 trim1_0 0 {0}" in text
    assert all(f"VTRIM2_{bit} trim2_{bit} 0 {{0}}" in text for bit in range(4))
    assert all(f"VTRIM3_{bit} trim3_{bit} 0 {{vddl}}" in text for bit in range(4))
    assert sorted(line.split()[1] for line in text.splitlines() if line.startswith("VTRIM")) == sorted(TRIM_PINS)


@pytest.mark.parametrize("codes", [(7, 7, 7), (7, 7, 7, 16), (7, -1, 7, 7), (7, 7.5, 7, 7)])
def test_bad_codes_are_refused(codes):
    with pytest.raises(ValueError, match="four trim codes from 0 to 15"):
        trim_sources(codes)
