import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from quafold import trim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("trim_cases", CASES / "trim_cases.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)

# the generator's crossings are exact to bisection, so the fit returns its offsets to rounding
TOLERANCE_LSB = 0.002


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "quafold.trim", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_committed_cases_match_their_generator():
    for name, text in generator.cases().items():
        assert (CASES / name).read_text() == text, f"{name} differs from tests/cases/trim_cases.py's output"


# KNOWN OFFSETS
@pytest.mark.parametrize("name, offsets, expected", [
    ("trim_known.txt", generator.KNOWN, [10, 5, 8, 3]),
    ("trim_mirror.txt", tuple(-offset for offset in generator.KNOWN), [4, 9, 6, 11]),
])
def test_known_offsets_are_recovered(name, offsets, expected):
    fit = trim.solve(trim.read_levels(CASES / name))
    assert fit.offsets == pytest.approx(offsets, abs=TOLERANCE_LSB)
    assert fit.common == pytest.approx(0.0, abs=TOLERANCE_LSB)
    assert fit.gain == pytest.approx(1.0, abs=1e-4)
    assert fit.rms < 1e-3
    assert trim.codes(fit) == expected


def test_gain_error_leaves_the_codes():
    fit = trim.solve(trim.read_levels(CASES / "trim_gain.txt"))
    assert fit.gain == pytest.approx(1.03, abs=1e-4)
    assert fit.common == pytest.approx(0.4, abs=TOLERANCE_LSB)
    assert fit.offsets == pytest.approx(generator.KNOWN, abs=TOLERANCE_LSB)
    assert trim.codes(fit) == [10, 5, 8, 3]


def test_each_folder_moves_only_its_own_code():
    for k in range(4):
        offsets = [0.0] * 4
        offsets[k] = 0.2
        fit = trim.solve(generator.levels(offsets))
        assert fit.offsets == pytest.approx(offsets, abs=TOLERANCE_LSB)
        expected = [7] * 4
        expected[k] = 10
        assert trim.codes(fit) == expected


def test_codes_leave_less_than_half_a_step():
    fit = trim.solve(trim.read_levels(CASES / "trim_known.txt"))
    _, residual, left = trim.trimmed(fit, trim.codes(fit))
    step = abs(trim.SHIFT_PER_CODE_LSB)
    assert np.all(np.abs(left) <= step / 2 + 1e-9)
    assert np.sqrt(np.mean(residual ** 2)) < step / 2


# RANDOM DIE
def test_random_offsets_with_transition_noise():
    truth, _ = generator.random_case()
    fit = trim.solve(trim.read_levels(CASES / "trim_random.txt"))
    chosen = trim.codes(fit)
    _, residual, _ = trim.trimmed(fit, chosen)
    trimmed_rms = float(np.sqrt(np.mean(residual ** 2)))
    print(f"seed {generator.RANDOM_SEED}: offsets {np.round(truth, 4)} fitted {np.round(fit.offsets, 4)}, "
          f"codes {chosen}, rms residual {fit.rms:.4f} LSB after the fit, {trimmed_rms:.4f} LSB with the codes")
    # 0.05 LSB of noise on each transition: the fit cannot do better, and rounding adds little
    assert fit.rms < 0.08
    assert trimmed_rms < 0.08
    assert np.all(np.abs(fit.offsets - truth) < 0.05)


# CLIPPING
def test_offset_beyond_range_is_clipped_and_warned():
    fit = trim.solve(trim.read_levels(CASES / "trim_clipped.txt"))
    warnings = []
    assert trim.codes(fit, warn=warnings.append) == [8, 0, 15, 7]
    assert warnings == [
        "trim: warning: F1 offset -0.800 LSB is beyond the trim's range of -0.476 to +0.544 LSB, so its code is clipped to 0",
        "trim: warning: F2 offset +0.800 LSB is beyond the trim's range of -0.476 to +0.544 LSB, so its code is clipped to 15",
    ]


def test_command_writes_codes_and_warnings(tmp_path):
    out = tmp_path / "codes.txt"
    done = run(CASES / "trim_clipped.txt", "--codes", out)
    assert done.returncode == 0
    assert out.read_text() == "F0 8\nF1 0\nF2 15\nF3 7\n"
    assert [line for line in done.stdout.splitlines() if line.startswith("F")] == ["F0 8", "F1 0", "F2 15", "F3 7"]
    assert "rms residual after the fit" in done.stdout and "rms residual with the codes" in done.stdout
    assert "F1 offset -0.800 LSB" in done.stderr and "F2 offset +0.800 LSB" in done.stderr


# BAD INPUT
@pytest.mark.parametrize("name, message", [
    ("trim_absent.txt", "trim_absent.txt: no such file"),
    ("trim_garbled.txt", "line 22: '21.0O3' is not one level"),
    ("trim_short.txt", "62 levels, not 63"),
    ("trim_nan.txt", "line 11: 'nan' is not a finite level"),
    ("trim_order.txt", "levels out of order: transition 42"),
])
def test_bad_file_is_a_clear_error(name, message):
    done = run(CASES / name)
    assert done.returncode != 0
    assert "Traceback" not in done.stderr
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("trim: ") and message in lines[0]
    assert "F0" not in done.stdout


def test_solver_refuses_bad_levels():
    good = generator.levels(generator.KNOWN)
    with pytest.raises(ValueError, match="62 levels"):
        trim.solve(good[:62])
    with pytest.raises(ValueError, match="not a finite"):
        trim.solve(np.where(np.arange(63) == 5, np.inf, good))
