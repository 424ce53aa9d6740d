import os
import stat
import sys

import numpy as np
import pytest

from quafold import deck

# A stand-in for ngspice: it reads the deck named last on its command line and prints what the real one
# would for the case that the deck's first line names.
FAKE = """#!{python}
import sys
text = open(sys.argv[-1]).read()
title = text.splitlines()[0]
solver = "klu" if ".options klu" in text else "sparse"
if title == "no point under klu" and solver == "klu":
    print("Note: Starting true gmin stepping")
    print()
    print("Error: The operating point could not be simulated successfully.")
elif title == "no point at all":
    print("AC operating point failed -")
elif title == "missing vector":
    print("Error: no such vector v(out)")
elif title == "step lost under klu" and solver == "klu":
    print("doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-22: trouble with node 'a'")
elif title == "crash":
    sys.exit(3)
print("solved under " + solver)
"""


def install(tmp_path, monkeypatch, program):
    """Put a stand-in ngspice first on PATH and make tmp_path the bench's folder."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(program.format(python=sys.executable))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


@pytest.fixture
def ngspice(tmp_path, monkeypatch):
    install(tmp_path, monkeypatch, FAKE)
    return tmp_path


def body(title):
    return f"{title}\nr1 a 0 1k\n{deck.CONTROL}\nop\n.endc\n.end\n"


def test_klu_serves_when_it_finds_the_point(ngspice, capsys):
    log = deck.run("plain", body("plain"))
    assert "solved under klu" in log
    assert "under KLU" in capsys.readouterr().out
    assert not (ngspice / "plain_0.log").exists()


def test_sparse_runs_again_where_klu_finds_no_point(ngspice, capsys):
    log = deck.run("retry", body("no point under klu"))
    assert "solved under sparse" in log
    assert (ngspice / "retry_0.log").is_file()
    assert "could not be simulated" in (ngspice / "retry_0.log").read_text()
    printed = capsys.readouterr().out
    assert "failed under KLU" in printed and "under sparse LU" in printed


def test_no_point_under_either_solver_fails(ngspice):
    with pytest.raises(SystemExit):
        deck.run("hopeless", body("no point at all"))


def test_other_errors_fail_without_a_second_run(ngspice):
    with pytest.raises(SystemExit):
        deck.run("vector", body("missing vector"))
    assert not (ngspice / "vector_0.log").exists()
    with pytest.raises(SystemExit):
        deck.run("crash", body("crash"))


def test_deck_without_the_control_block_fails(ngspice):
    with pytest.raises(SystemExit):
        deck.run("bare", "bare\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")


def test_no_point_under_every_solver_says_so(ngspice):
    with pytest.raises(deck.NoOperatingPoint):
        deck.run("hopeless", body("no point at all"))
    with pytest.raises(SystemExit) as caught:
        deck.run("vector", body("missing vector"))
    assert not isinstance(caught.value, deck.NoOperatingPoint)


# A stand-in for the slow sweep's transient: x follows the deck's own PWL, and the saved vectors are
# x - 20 and 2 (x - 40), so their crossings are known.
FAKE_SWEEP = """#!{python}
import re, sys
import numpy as np
text = open(sys.argv[-1]).read()
numbers = [float(word) for word in re.search(r"VX xs 0 PWL\\(([^)]*)\\)", text)[1].split()]
times, levels = numbers[0::2], numbers[1::2]
table = re.search(r"wrdata (\\S+)", text)[1]
time = np.arange(0, times[-1] + 1e-9, 20e-9)
x = np.interp(time, times, levels)
columns = [time, x, time, x - 20, time, 2 * (x - 40)]
np.savetxt(table, np.column_stack(columns))
print("done")
"""


@pytest.fixture
def sweep_bench(tmp_path, monkeypatch):
    install(tmp_path, monkeypatch, FAKE_SWEEP)
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* stand-in\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / f"{name}.spice"))
    return tmp_path


def test_slow_sweep_reads_the_rising_half(sweep_bench):
    from quafold.frontend import slow_sweep

    x, (first, second) = slow_sweep("sweep", ["v(a)", "v(b)"], -2.0, 66.0, 0.5)
    assert x[0] == -2.0 and x[-1] == 66.0 and len(x) == 137
    assert np.allclose(first, x - 20, atol=1e-6)
    assert np.allclose(second, 2 * (x - 40), atol=1e-6)


def test_slow_sweep_without_its_table_fails(sweep_bench):
    from quafold.frontend import slow_sweep

    script = sweep_bench / "bin" / "ngspice"
    script.write_text(f"#!{sys.executable}\nprint('done')\n")
    with pytest.raises(SystemExit):
        slow_sweep("sweep", ["v(a)"], -2.0, 66.0, 0.5)


def test_retry_message_starts_no_line_with_the_error(ngspice, capsys):
    deck.run("retry", body("no point under klu"))
    assert not any(line.lstrip().startswith("Error") for line in capsys.readouterr().out.splitlines())


def test_retry_message_quotes_no_ngspice_error(ngspice, capsys):
    tries = [(label, body("step lost under klu").replace(deck.CONTROL, f"{options}\n{deck.CONTROL}", 1))
             for label, options in deck.SOLVERS]
    deck.run("step", tries[0][1], tries=tries, retry=deck.re.compile("imestep too small"))
    printed = capsys.readouterr().out
    assert "time step lost" in printed and "under sparse LU" in printed
    assert "timestep too small" not in printed.lower() and "Error" not in printed
