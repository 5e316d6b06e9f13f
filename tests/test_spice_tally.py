"""Operating points that stepped or fell back, read from ngspice logs"""

import pytest

from ketzo import spice

DIRECT = "Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 12\n"
GMIN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
SOURCE_AFTER_GMIN = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                     "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                     "Note: Starting source stepping\nNote: Source stepping completed\n")
FALLBACK = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting source stepping\nWarning: source stepping failed\n"
            "Note: Transient op started\nNote: Transient op finished successfully\n")


@pytest.fixture
def tally(monkeypatch):
    fresh = spice.Tally()
    monkeypatch.setattr(spice, "TALLY", fresh)
    return fresh


@pytest.mark.parametrize("log, fallbacks, stepped", [
    (DIRECT, 0, 0), (GMIN, 0, 1), (SOURCE_AFTER_GMIN, 0, 1), (FALLBACK, 1, 0),
    (GMIN + DIRECT + FALLBACK + SOURCE_AFTER_GMIN, 1, 2),
])
def test_each_operating_point_counts_once(tally, log, fallbacks, stepped):
    spice.count_operating_points("deck", log, [2.5] * stepped)
    assert (tally.fallbacks, tally.stepped) == (fallbacks, stepped)
    assert tally.stepped_seconds == pytest.approx(2.5 * stepped)


def test_runs_add_up(tally):
    spice.count_operating_points("first", FALLBACK)
    spice.count_operating_points("second", FALLBACK + GMIN, [4.0])
    assert (tally.fallbacks, tally.stepped, tally.stepped_seconds) == (2, 1, 4.0)


def test_report_prints_every_figure(tally, capsys):
    spice.count_operating_points("deck", GMIN + FALLBACK, [1.25])
    tally.report()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["op_fallbacks"] == "1" and printed["op_stepped"] == "1"
    assert float(printed["op_stepped_s"]) == pytest.approx(1.2, abs=0.06)
    assert float(printed["ngspice_cpu_s"]) >= 0


def test_run_counts_a_real_deck(tally, tmp_path, monkeypatch):
    monkeypatch.setenv("KETZO_SLOTS", str(tmp_path / "slots"))
    log = spice.run("tally check\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n", tmp_path, "plain")
    assert "v(a) = 1" in log.replace("1.000000e+00", "1")
    assert (tally.fallbacks, tally.stepped) == (0, 0)
