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


def test_runs_are_summed_by_deck_family_and_corner(tmp_path):
    write(tmp_path, "spec/vco/tt", "deck band4_1000mv: ngspice CPU 60.0 s\ndeck band5_800mv: ngspice CPU 30.0 s\n"
                                   "deck servo_band2_step: ngspice CPU 6.0 s\n")
    write(tmp_path, "spec/phases/ss_sample_3", "deck try0: ngspice CPU 120 s\n")
    write(tmp_path, "spec/phases/ss_sample_4", "deck try0: ngspice CPU 240 s\ndeck try1: ngspice CPU 12 s\n")
    found = cputime.deck_times(tmp_path)
    assert found[("vco", "band#_#mv", "tt")] == [2, pytest.approx(90.0)]
    assert found[("phases", "try#", "ss")] == [3, pytest.approx(372.0)]
    table = cputime.deck_table(found)
    print(table)
    print("the larger family comes first, whichever corner it ran at")
    rows = [line for line in table.splitlines() if line.startswith("| phases") or line.startswith("| vco")]
    assert rows[0].startswith("| phases | try# |") and "| 3 | 6.20 |" in rows[0]
    assert "| 2 | 1.50 |" in rows[1]


def test_a_garbled_deck_time_fails(tmp_path):
    write(tmp_path, "spec/vco/tt", "deck band4_1000mv: ngspice CPU 6o s\n")
    with pytest.raises(ValueError):
        cputime.deck_times(tmp_path)
