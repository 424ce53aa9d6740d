import pytest

from quafold import effort

LOG = """Circuit: made up

Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Trying gmin =   1.0000E-03 Note: One successful gmin step
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
Total analysis time (seconds) = 0.5
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
Total analysis time (seconds) = 12.25
"""


def run(tmp_path, monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    effort.main([])


def test_known_log(tmp_path, monkeypatch, capsys):
    run(tmp_path, monkeypatch, LOG)
    assert capsys.readouterr().out.splitlines() == ["cpu_s = 12.25", "analyses = 3", "operating_points_gmin = 1",
                                                    "operating_points_beyond_gmin = 0"]


def test_path_given_on_the_command_line(tmp_path, capsys):
    (tmp_path / "other.log").write_text(LOG)
    effort.main([str(tmp_path / "other.log")])
    assert "analyses = 3" in capsys.readouterr().out


@pytest.mark.parametrize("note", ["Note: Starting true gmin stepping", "Note: Starting source stepping",
                                  "Note: Transient op started"])
def test_steps_past_one_gmin_pass_are_counted(tmp_path, monkeypatch, capsys, note):
    run(tmp_path, monkeypatch, LOG.replace("Note: One successful gmin step", note + "\n" + note))
    assert "operating_points_beyond_gmin = 2" in capsys.readouterr().out.splitlines()


def test_missing_log_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="no ngspice log"):
        run(tmp_path, monkeypatch, None)


def test_log_without_analysis_time_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="rusage time"):
        run(tmp_path, monkeypatch, "Circuit: made up\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")


def test_garbled_analysis_time_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="not a number"):
        run(tmp_path, monkeypatch, LOG.replace("12.25", "1.2.25"))
