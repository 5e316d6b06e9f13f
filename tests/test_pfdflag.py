"""Error flag bench measurement tests."""

import numpy as np
import pytest

from ketzo import measure
from ketzo.benches import pfdflag
from ketzo.measure import MeasureError

PERIOD = 20e-9
FIRST = 5e-9
VDD = 1.8
STEP = 50e-12
LATENCY = 1.2e-9


def clocks(highs, cycles=10):
    """Reference clock and a flag that goes high 1.2 ns after the edge that opens each listed cycle."""
    time = np.arange(0, FIRST + cycles * PERIOD + 4e-9, STEP)
    phase = (time - FIRST) % PERIOD
    ref = np.where((time >= FIRST) & (phase < PERIOD / 2), VDD, 0.0)
    cycle = np.floor((time - FIRST - LATENCY) / PERIOD).astype(int)
    flag = np.where(np.isin(cycle, list(highs)), VDD, 0.0)
    return time, ref, flag


# known patterns

def test_flag_high_in_chosen_cycles():
    time, ref, flag = clocks({4, 7, 8})
    samples = pfdflag.flag_samples(time, ref, flag, VDD / 2)
    assert samples.tolist() == [True, False, False, True, True, False]


def test_flag_pattern_is_not_shifted():
    time, ref, flag = clocks({9})
    samples = pfdflag.flag_samples(time, ref, flag, VDD / 2)
    assert samples.tolist() == [False] * 5 + [True]
    time, ref, flag = clocks({3})
    assert not pfdflag.flag_samples(time, ref, flag, VDD / 2).any()


def test_flag_low_and_high_throughout():
    time, ref, flag = clocks(set())
    assert not pfdflag.flag_samples(time, ref, flag, VDD / 2).any()
    time, ref, flag = clocks(set(range(10)))
    assert pfdflag.flag_samples(time, ref, flag, VDD / 2).all()


def test_flag_inverted_reads_inverted():
    time, ref, flag = clocks({5, 6})
    samples = pfdflag.flag_samples(time, ref, VDD - flag, VDD / 2)
    assert samples.tolist() == [True, False, False, True, True, True]


def test_flag_sample_count():
    time, ref, flag = clocks({8, 9})
    assert pfdflag.flag_samples(time, ref, flag, VDD / 2, cycles=3).tolist() == [False, True, True]


# missing or garbled input

def test_flag_too_few_cycles():
    time, ref, flag = clocks({1}, cycles=4)
    with pytest.raises(MeasureError):
        pfdflag.flag_samples(time, ref, flag, VDD / 2)


@pytest.mark.parametrize("damage", ["empty flag", "short flag", "nan flag", "text flag", "flat ref",
                                    "time backwards", "bad cycles"])
def test_flag_garbled(damage):
    time, ref, flag = clocks({5})
    cycles = pfdflag.SAMPLED
    if damage == "empty flag":
        flag = []
    elif damage == "short flag":
        flag = flag[:-3]
    elif damage == "nan flag":
        flag[100] = np.nan
    elif damage == "text flag":
        flag = ["high"] * time.size
    elif damage == "flat ref":
        ref = np.zeros_like(ref)
    elif damage == "time backwards":
        time = time[::-1].copy()
    elif damage == "bad cycles":
        cycles = 0
    with pytest.raises(MeasureError):
        pfdflag.flag_samples(time, ref, flag, VDD / 2, cycles=cycles)


def test_case_without_flag_column():
    time, ref, flag = clocks({5})
    wave = {"time": time, "v(ref)": ref, "v(fb)": ref}
    with pytest.raises(MeasureError):
        pfdflag.case_figures(wave, VDD)


def test_case_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        pfdflag.case_figures(measure.read_wrdata(tmp_path / "pfdflag_0"), VDD)


# step and count bound

def test_step_is_fifty_a_cycle_and_the_bound_covers_the_edges():
    assert pfdflag.PERIOD / pfdflag.STEP == pytest.approx(50)
    capped = pfdflag.stop_time() / pfdflag.STEP
    assert pfdflag.points() > 2 * capped + 2 * pfdflag.CYCLES * 100
