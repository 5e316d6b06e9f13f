"""ngspice CPU total of a signoff run"""

import pytest

from ketzo import cputime


def write(folder, path, text):
    log = folder / path / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_total_in_minutes(tmp_path):
    write(tmp_path, "spec/vco/tt", "running\nngspice_cpu_s = 600.0\n")
    write(tmp_path, "spec/vco/ff", "op_fallbacks = 0\nngspice_cpu_s = 1200\n")
    minutes, counted, silent = cputime.summary(tmp_path)
    assert minutes == pytest.approx(30.0)
    assert counted == 2 and silent == []


def test_last_figure_of_a_log_counts(tmp_path):
    write(tmp_path, "spec/loop/tt", "ngspice_cpu_s = 60\nngspice_cpu_s = 120\n")
    assert cputime.summary(tmp_path)[0] == pytest.approx(2.0)


def test_silent_log_is_listed_and_fails(tmp_path, capsys):
    write(tmp_path, "spec/vco/tt", "ngspice_cpu_s = 60\n")
    write(tmp_path, "spec/logic/tt", "crashed before the end\n")
    minutes, counted, silent = cputime.summary(tmp_path)
    assert counted == 1 and len(silent) == 1
    assert cputime.main([str(tmp_path)]) == 1
    assert "no CPU time printed" in capsys.readouterr().out


def test_garbled_figure_is_not_counted(tmp_path):
    write(tmp_path, "spec/vco/tt", "ngspice_cpu_s = 6o\n")
    with pytest.raises(ValueError):
        cputime.summary(tmp_path)


def test_no_logs_fails(tmp_path):
    with pytest.raises(ValueError, match="no bench logs"):
        cputime.summary(tmp_path)
    assert cputime.main([str(tmp_path)]) == 1
