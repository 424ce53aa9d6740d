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
    ("trim_known.txt", generator.KNOWN, [10, 4, 9, 4]),
    ("trim_mirror.txt", tuple(-offset for offset in generator.KNOWN), [4, 10, 5, 10]),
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
    assert trim.codes(fit) == [10, 4, 9, 4]


def test_one_folder_offset_moves_its_own_code_and_its_neighbours_back():
    # the neighbours' codes undo what the ring carries over from the folder's own trim, with the opposite
    # sign between F3 and F0
    for k in range(4):
        offsets = [0.0] * 4
        offsets[k] = 0.8
        fit = trim.solve(generator.levels(offsets))
        assert fit.offsets == pytest.approx(offsets, abs=TOLERANCE_LSB)
        expected = [7] * 4
        expected[k] = 10
        for neighbour in ((k - 1) % 4, (k + 1) % 4):
            expected[neighbour] = 8 if {k, neighbour} == {0, 3} else 6
        assert trim.codes(fit) == expected


def test_codes_leave_the_least_offsets_of_their_neighbourhood():
    fit = trim.solve(trim.read_levels(CASES / "trim_known.txt"))
    chosen = trim.codes(fit)
    _, residual, left = trim.trimmed(fit, chosen)
    best = np.sum(left ** 2)
    for k in range(4):
        for step in (-1, 1):
            other = list(chosen)
            other[k] += step
            assert np.sum(trim.left_offsets(fit.offsets, other) ** 2) > best
    assert np.sqrt(np.mean(residual ** 2)) < abs(trim.SHIFT_PER_CODE_LSB) / 2


def test_coupling_is_symmetric_with_the_twist_between_f3_and_f0():
    matrix = trim.coupling()
    assert np.allclose(matrix, matrix.T)
    assert np.allclose(np.diag(matrix), 1.0)
    assert matrix[0, 1] == matrix[1, 2] == matrix[2, 3] == trim.NEIGHBOUR_SHARE
    assert matrix[0, 3] == -trim.NEIGHBOUR_SHARE and matrix[0, 2] == matrix[1, 3] == 0.0


# RANDOM DIE
def test_random_offsets_with_transition_noise():
    truth, _ = generator.random_case()
    fit = trim.solve(trim.read_levels(CASES / "trim_random.txt"))
    chosen = trim.codes(fit)
    _, residual, _ = trim.trimmed(fit, chosen)
    trimmed_rms = float(np.sqrt(np.mean(residual ** 2)))
    print(f"seed {generator.RANDOM_SEED}: offsets {np.round(truth, 4)} fitted {np.round(fit.offsets, 4)}, "
          f"codes {chosen}, rms residual {fit.rms:.4f} LSB after the fit, {trimmed_rms:.4f} LSB with the codes")
    # 0.05 LSB of noise on each transition, which the fit cannot remove; rounding leaves each folder within
    # half a step
    assert fit.rms < 0.08
    assert trimmed_rms < fit.rms + abs(trim.SHIFT_PER_CODE_LSB) / 2
    assert np.all(np.abs(fit.offsets - truth) < 0.05)


# CLIPPING
def test_offset_beyond_range_is_clipped_and_warned():
    fit = trim.solve(trim.read_levels(CASES / "trim_clipped.txt"))
    warnings = []
    # F1 and F3 at their limits carry over onto F0 through the ring, and F0's code shares out what is left
    assert trim.codes(fit, warn=warnings.append) == [10, 0, 7, 15]
    assert warnings == [
        "trim: warning: F1 needs code -1.5 for its offset of -2.400 LSB, beyond 0 to 15, so its code is clipped to 0",
        "trim: warning: F3 needs code 15.5 for its offset of +2.400 LSB, beyond 0 to 15, so its code is clipped to 15",
    ]


def test_command_writes_codes_and_warnings(tmp_path):
    out = tmp_path / "codes.txt"
    done = run(CASES / "trim_clipped.txt", "--codes", out)
    assert done.returncode == 0
    assert out.read_text() == "F0 10\nF1 0\nF2 7\nF3 15\n"
    assert [line for line in done.stdout.splitlines() if line.startswith("F")] == ["F0 10", "F1 0", "F2 7", "F3 15"]
    assert "rms residual after the fit" in done.stdout and "rms residual with the codes" in done.stdout
    assert "F1 needs code -1.5" in done.stderr and "F3 needs code 15.5" in done.stderr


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
