"""Crossings record"""

from ketzo import crossings

LOG = """running stuff
divider ss_cold: count_errors=0, fmax_ghz=2.1
divider ff_hot_low: count_errors=1, fmax_ghz=3.4
cml2cmos ss_cold: step_pct=0.9
vco ss_cold: fmin_mhz=306.91, fmax_mhz=1266.6 and 15 more
noise line: not=figures here
"""


def test_figures_are_read_by_bench_and_corner():
    runs = crossings.figures_by_run(LOG)
    assert runs["divider", "ss_cold"] == {"count_errors": "0", "fmax_ghz": "2.1"}
    assert runs["divider", "ff_hot_low"]["count_errors"] == "1"
    assert ("noise", "line") not in runs


def test_shortened_line_keeps_its_figures():
    runs = crossings.figures_by_run(LOG)
    assert runs["vco", "ss_cold"] == {"fmin_mhz": "306.91", "fmax_mhz": "1266.6"}


def test_runs_without_figures_are_listed():
    text, missing = crossings.record(LOG, "", ["divider", "cml2cmos"], ["ss_cold", "ff_hot_low"], "cmd")
    assert missing == ["cml2cmos at ff_hot_low"]
    assert "| fmax_ghz | 2.1 | 3.4 |" in text
    assert "cml2cmos at ff_hot_low: failed" in text


def test_missing_log_fails(tmp_path):
    code = crossings.main(["--log", str(tmp_path / "none.log"), "--table", "x", "--benches", "divider",
                           "--corners", "ss_cold", "--command", "c", "--out", str(tmp_path / "out.md")])
    assert code == 1
    assert not (tmp_path / "out.md").exists()
