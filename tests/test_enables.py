"""Enable check against clock and enable waveforms with known levels."""
import pathlib

import numpy as np
import pytest

from measure.enables import ENABLES, check_enables, enable_levels, read_enables
from measure.table import MeasureError

CASES = pathlib.Path(__file__).parent / "cases" / "enables"
VDD = 1.8
PERIOD = 1e-6
FIRST_RISING = 0.5e-6
EDGE = 0.2e-9
STEP = 5e-9
RELEASE = 2.001e-6
RESET_CODE = (3, 3)
SCHEDULE = [(0.0, (3, 3)), (10.2e-6, (2, 3)), (20.2e-6, (1, 5)), (30.2e-6, (0, 0))]
END = 40e-6
GUARD = 20e-9
CLOCK_TO_OUTPUT = 1e-9


def clock_wave(time):
    phase = np.mod(time - FIRST_RISING, PERIOD)
    high = (phase < PERIOD / 2) & (time >= FIRST_RISING)
    return np.where(high, VDD, 0.0)


def enable_waves(time, latency_edges=4):
    """Enables that switch one clock-to-output delay after the latency's rising edge."""
    levels = {name: np.full(time.size, enable_levels(*RESET_CODE)[name] * VDD) for name in ENABLES}
    for start, code in SCHEDULE[1:]:
        first_edge = FIRST_RISING + np.ceil((start - FIRST_RISING) / PERIOD) * PERIOD
        switch = first_edge + (latency_edges - 1) * PERIOD + CLOCK_TO_OUTPUT
        for name, level in enable_levels(*code).items():
            levels[name][time >= switch] = level * VDD
    return levels


def clean_run(end=END):
    time = np.arange(0, end + STEP / 2, STEP)
    return time, clock_wave(time), np.full(time.size, VDD), enable_waves(time)


def check(time, clock, vdd, enables):
    return check_enables(time, clock, vdd, enables, SCHEDULE, RELEASE, RESET_CODE, GUARD)


def test_levels_of_codes():
    print("checking the enable levels of a few codes")
    assert enable_levels(3, 3) == dict(zip(ENABLES, (0, 0, 0, 1, 1, 0)))
    assert enable_levels(2, 4) == dict(zip(ENABLES, (1, 0, 0, 0, 0, 1)))
    assert enable_levels(0, 6) == dict(zip(ENABLES, (1, 1, 1, 0, 1, 1)))
    with pytest.raises(MeasureError):
        enable_levels(4, 3)


def test_clean_schedule_passes():
    print("checking a clean schedule")
    failures, samples = check(*clean_run())
    assert failures == []
    # two edges a period for 40 periods, six enables each
    assert samples == 80 * len(ENABLES)


def test_one_sample_flipped_at_falling_edge_fails():
    print("checking one leg_on0 sample dropped before a falling edge")
    time, clock, vdd, enables = clean_run()
    falling = 25.0e-6
    enables["leg_on0"][(time > falling - 50e-9) & (time < falling - 5e-9)] = 0.0
    failures, _ = check(time, clock, vdd, enables)
    assert len(failures) == 1
    assert failures[0].startswith("leg_on0 at 24.9") and "before a falling edge" in failures[0]


def test_bit_lost_at_every_falling_edge_fails():
    print("checking a stored 1 lost at each falling edge")
    time, clock, vdd, enables = clean_run()
    low_half = (np.mod(time - FIRST_RISING, PERIOD) >= PERIOD / 2 + 2e-9) & (time > 21e-6)
    enables["leg_on0"][low_half] = 0.0
    failures, _ = check(time, clock, vdd, enables)
    assert failures and all("before a rising edge" in failure for failure in failures)


def test_latency_one_edge_early_fails():
    print("checking enables that switch on the third edge")
    time, clock, vdd, _ = clean_run()
    failures, _ = check(time, clock, vdd, enable_waves(time, latency_edges=3))
    assert len(failures) > 0
    assert any(failure.startswith("leg_on0 at 13.4") and "rising" in failure for failure in failures)


def test_latency_one_edge_late_fails():
    print("checking enables that switch on the fifth edge")
    time, clock, vdd, _ = clean_run()
    failures, _ = check(time, clock, vdd, enable_waves(time, latency_edges=5))
    assert any(failure.startswith("leg_on0 at 14.4") and "rising" in failure for failure in failures)


def test_wrong_reset_level_fails():
    print("checking trim_on2 high through reset")
    time, clock, vdd, enables = clean_run()
    enables["trim_on2"][time < 3e-6] = VDD
    failures, _ = check(time, clock, vdd, enables)
    assert any(failure.startswith("trim_on2 at 0.4") for failure in failures)


def test_short_run_fails():
    print("checking a run that ends before the last code")
    with pytest.raises(MeasureError, match="no settled sample"):
        check(*clean_run(end=32e-6))


def test_missing_enable_fails():
    print("checking a missing enable waveform")
    time, clock, vdd, enables = clean_run()
    del enables["trim_on1"]
    with pytest.raises(MeasureError, match="trim_on1"):
        check(time, clock, vdd, enables)


def test_stopped_clock_fails():
    print("checking a clock that never toggles")
    time, _, vdd, enables = clean_run()
    with pytest.raises(MeasureError, match="edges"):
        check(time, np.zeros(time.size), vdd, enables)


def test_reads_table():
    print("reading a table of the eight vectors")
    time, clock, vdd, enables = read_enables(CASES / "reset_levels.txt")
    assert list(time) == [0.0, 1e-8, 2e-8]
    assert list(vdd) == [VDD] * 3
    assert [enables[name][0] for name in ENABLES] == [0.0, 0.0, 0.0, VDD, VDD, 0.0]
    assert list(clock) == [0.0] * 3


def test_missing_column_fails():
    print("reading a table with a column missing")
    with pytest.raises(MeasureError, match="columns"):
        read_enables(CASES / "missing_column.txt")


def test_shifted_time_column_fails():
    print("reading a table whose vectors disagree on time")
    with pytest.raises(MeasureError, match="time"):
        read_enables(CASES / "shifted_time.txt")
