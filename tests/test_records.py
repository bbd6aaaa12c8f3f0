"""Interferer and record measurements against signals with known answers."""
import math
import pathlib

import numpy as np
import pytest

from measure.interferer import compression_limit, gain_change_db, settling, swing, time_near_rails
from measure.records import corner_settings, describe_corner, read_figures, read_samples, row_verdicts
from measure.table import MeasureError

WANTED = 100e3
INTERFERER = 2e6


def two_tones(wanted, interferer, periods=8, offset=0.65, step=10e-9, interferer_hz=INTERFERER):
    time = np.arange(0, periods / WANTED + step / 2, step)
    value = offset + wanted * np.sin(2 * np.pi * WANTED * time) + interferer * np.sin(2 * np.pi * interferer_hz * time)
    return time, value


# swing of stage 1

def test_swing_of_two_tones():
    # 21 times the wanted frequency peaks with it, and dips with it
    time, value = two_tones(0.05, 0.35, interferer_hz=2.1e6)
    lowest, highest = swing(time, value, WANTED, 4)
    assert lowest == pytest.approx(0.25, abs=1e-4)
    assert highest == pytest.approx(1.05, abs=1e-4)


def test_swing_looks_only_at_the_last_periods():
    time, value = two_tones(0.05, 0.0)
    value[time < 3e-5] -= 0.4
    assert swing(time, value, WANTED, 4)[0] == pytest.approx(0.60, abs=1e-4)
    assert swing(time, value, WANTED, 8)[0] == pytest.approx(0.20, abs=1e-4)


def test_swing_short_waveform_fails():
    time, value = two_tones(0.05, 0.35, periods=2)
    with pytest.raises(MeasureError, match="shorter"):
        swing(time, value, WANTED, 4)


def test_time_near_rails_of_a_sine():
    # a sine of 1 V peak spends 1/3 of its time above 0.5 V, and as long below -0.5 V
    time = np.linspace(0, 4 / WANTED, 40001)
    value = np.sin(2 * np.pi * WANTED * time)
    assert time_near_rails(time, value, WANTED, 4, -0.5, 2.0) == pytest.approx(1 / 3, abs=2e-3)
    assert time_near_rails(time, value, WANTED, 4, -2.0, 0.5) == pytest.approx(1 / 3, abs=2e-3)
    assert time_near_rails(time, value, WANTED, 4, -0.5, 0.5) == pytest.approx(2 / 3, abs=2e-3)
    assert time_near_rails(time, value, WANTED, 4, -2.0, 2.0) == 0.0


def test_time_near_rails_swapped_thresholds_fail():
    time, value = two_tones(0.05, 0.35)
    with pytest.raises(MeasureError, match="under"):
        time_near_rails(time, value, WANTED, 4, 1.57, 0.05)


# settling

def test_settled_waveform_does_not_move():
    time, value = two_tones(0.2, 0.5)
    change_db, drift = settling(time, value, WANTED, 4)
    assert abs(change_db) < 1e-3 and abs(drift) < 1e-5


def test_settling_sees_a_growing_tone_and_a_falling_mean():
    # amplitude doubles from the earlier window to the last, the mean falls by 10 mV
    time = np.arange(0, 8 / WANTED + 5e-9, 10e-9)
    late = time >= 4 / WANTED
    value = 0.65 + np.where(late, 0.2, 0.1) * np.sin(2 * np.pi * WANTED * time) - np.where(late, 0.01, 0.0)
    change_db, drift = settling(time, value, WANTED, 4)
    assert change_db == pytest.approx(20 * math.log10(2), abs=0.05)
    assert drift == pytest.approx(-0.01, abs=2e-4)


def test_settling_needs_two_windows():
    time, value = two_tones(0.2, 0.5, periods=6)
    with pytest.raises(MeasureError, match="shorter"):
        settling(time, value, WANTED, 4)


# gain change

def test_gain_change_sign_and_size():
    assert gain_change_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-4)
    assert gain_change_db(1.0, 0.5) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("loaded, clean", [(0.0, 1.0), (1.0, 0.0), (float("nan"), 1.0)])
def test_gain_change_refuses_empty_tones(loaded, clean):
    with pytest.raises(MeasureError):
        gain_change_db(loaded, clean)


# level at 1 dB of gain change

def test_compression_limit_interpolates_crossing():
    limit = compression_limit([200, 300, 400, 500], [0.0, -0.2, -0.6, -1.4], 1.0)
    assert limit.within == 400 and limit.beyond == 500
    assert limit.crossing == pytest.approx(450.0)


def test_compression_limit_either_order():
    levels = [500, 200, 400, 300]
    changes = [-1.4, 0.0, -0.6, -0.2]
    assert compression_limit(levels, changes, 1.0) == compression_limit(levels[::-1], changes[::-1], 1.0)
    assert compression_limit(levels, changes, 1.0).within == 400


def test_compression_limit_takes_the_first_failure():
    # 400 fails although 500 recovers, so 300 is the largest level that holds
    limit = compression_limit([200, 300, 400, 500], [0.1, 0.4, 1.6, 0.2], 1.0)
    assert limit.within == 300 and limit.beyond == 400
    assert limit.crossing == pytest.approx(350.0)


def test_compression_limit_counts_gain_rise_too():
    assert compression_limit([200, 300], [0.5, 1.5], 1.0).within == 200
    assert compression_limit([200, 300], [-0.5, -1.5], 1.0).within == 200


def test_compression_limit_all_within_and_none_within():
    assert compression_limit([200, 300], [0.1, -0.3], 1.0) == (300.0, None, None)
    assert compression_limit([200, 300], [-1.2, -3.0], 1.0) == (None, 200.0, None)


@pytest.mark.parametrize("levels, changes", [
    ([], []),
    ([200, 300], [0.1]),
    ([200, 200], [0.1, 0.2]),
    ([200, float("nan")], [0.1, 0.2]),
    ([200, 300], [0.1, float("inf")]),
])
def test_compression_limit_garbled_input_fails(levels, changes):
    with pytest.raises(MeasureError):
        compression_limit(levels, changes, 1.0)


# figures and row lines

def test_read_figures_takes_the_last_value(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("op: supply 43 uA\ngain_change_db = -0.5\nnoise\ngain_change_db = -0.75\nout_mvpp = 400.1\n")
    assert read_figures(path, ["gain_change_db", "out_mvpp"]) == {"gain_change_db": -0.75, "out_mvpp": 400.1}


def test_read_figures_missing_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("out_mvpp = 400.1\n")
    with pytest.raises(MeasureError, match="gain_change_db"):
        read_figures(path, ["gain_change_db", "out_mvpp"])


def test_read_figures_garbled_value_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("gain_change_db = -0.7x\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_figures(path, ["gain_change_db"])


def test_read_figures_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_figures(tmp_path / "absent.log", ["out_mvpp"])


ROW_LINES = """ac cross_slow: gain_100k_db=17.68
row f_high, missed on the schematic: 637.903 kHz (at least 350, at most 620) at cross_slow
row atten_2m, met on the schematic: 27.9926 dB (at least 25) at cross_slow
row f_high, met on the schematic: 360.5 kHz (at least 350, at most 620) at cross_fast
Not a sign-off.
"""


def test_row_verdicts_read_status_value_and_corner():
    verdicts = row_verdicts(ROW_LINES)
    assert verdicts[("f_high", "cross_slow")]["status"] == "missed"
    assert verdicts[("f_high", "cross_slow")]["value"] == pytest.approx(637.903)
    assert verdicts[("f_high", "cross_fast")]["status"] == "met"
    assert verdicts[("atten_2m", "cross_slow")] == {"status": "met", "netlist": "on the schematic", "value": 27.9926,
                                                    "unit": "dB", "limit": "at least 25"}


def test_row_verdicts_garbled_line_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        row_verdicts("row f_high, missed on the schematic 637.9 kHz at cross_slow\n")


def test_row_verdicts_repeated_row_fails():
    line = "row f_low, met on the schematic: 24.1 kHz (at least 12, at most 26) at cross_slow\n"
    with pytest.raises(MeasureError, match="twice"):
        row_verdicts(line + line)


def test_row_verdicts_no_rows_fails():
    with pytest.raises(MeasureError, match="no row"):
        row_verdicts("ac cross_slow: void\n")


# corners of a configuration

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "records"


def test_corner_settings_follow_the_include():
    corners = corner_settings("records.toml", root=CASES)
    assert sorted(corners) == ["cross_fast", "slow_cold", "tt"]
    assert describe_corner(corners["cross_fast"]) == "ff, 1.98 V, 85 C, res and cap high"
    assert describe_corner(corners["slow_cold"]) == "ss, 1.62 V, -40 C, res and cap high"
    assert describe_corner(corners["tt"]) == "tt, 1.8 V, 27 C"


def test_corner_settings_name_every_missing_wanted_corner():
    assert sorted(corner_settings("records.toml", root=CASES, wanted=["tt", "cross_fast"])) == [
        "cross_fast", "slow_cold", "tt"]
    with pytest.raises(MeasureError, match="has no corner fast_hot, absent_cold"):
        corner_settings("records.toml", root=CASES, wanted=["tt", "fast_hot", "absent_cold"])


def test_corner_defined_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        corner_settings("twice.toml", root=CASES)


def test_corner_settings_missing_file_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        corner_settings("absent.toml", root=CASES)


def test_describe_corner_without_supply_fails():
    with pytest.raises(MeasureError, match="lacks"):
        describe_corner({"name": "tt", "process": "tt", "temp": 27})


def test_row_verdicts_refuse_a_line_over_several_corners():
    line = ("row f_high, missed on the schematic: 637.903 kHz (at least 350, at most 620) at cross_slow; "
            "2 values from 342.32 to 637.9, 2 outside\n")
    with pytest.raises(MeasureError, match="cannot read"):
        row_verdicts(line)


# mismatch samples of one corner

SAMPLES = "tests/cases/samples"


def test_read_samples_by_number():
    samples = read_samples(f"{SAMPLES}/good", "slow_cold", ["pm_sk_deg", "pm_vcm_deg"], 3)
    assert sorted(samples) == [1, 2, 3]
    assert samples[2]["pm_sk_deg"] == 57.25
    assert samples[3]["pm_vcm_deg"] == 94.5


@pytest.mark.parametrize("case, count", [("good", 4), ("good", 2), ("short", 3), ("stray", 2), ("garbled", 1),
                                         ("missing", 1)])
def test_read_samples_refuses_a_wrong_set(case, count):
    with pytest.raises(MeasureError):
        read_samples(f"{SAMPLES}/{case}", "slow_cold", ["pm_sk_deg", "pm_vcm_deg"], count)


def test_read_samples_refuses_another_corner():
    with pytest.raises(MeasureError):
        read_samples(f"{SAMPLES}/good", "fast_hot", ["pm_sk_deg"], 3)
