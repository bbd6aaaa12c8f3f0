"""Supply rejection against ripples with known answers."""
import numpy as np
import pytest

from measure.psrr import read_ripple, rejection_at, rejection_db, worst_rejection
from measure.table import MeasureError

CASES = "tests/cases/psrr"


def high_pass(frequency, corner, level):
    s = 1j * frequency / corner
    return level * s / (1 + s)


# rejection from a ripple

def test_rejection_of_a_tenth_is_20_db():
    assert rejection_db([0.1, 0.1j, -0.1]) == pytest.approx([20.0, 20.0, 20.0])


def test_gain_reads_as_negative_rejection():
    assert rejection_db([10.0])[0] == pytest.approx(-20.0)


def test_rejection_refuses_zero_ripple():
    with pytest.raises(MeasureError):
        rejection_db([0.1, 0.0])


# interpolation in log frequency

def test_high_pass_corner_reads_3_db_above_its_level():
    frequency = np.logspace(2, 7, 251)
    rejection = rejection_db(high_pass(frequency, 20e3, 0.01))
    assert rejection_at(frequency, rejection, 20e3) == pytest.approx(43.01, abs=0.02)
    assert rejection_at(frequency, rejection, 2e6) == pytest.approx(40.0, abs=0.01)
    assert rejection_at(frequency, rejection, 200.0) == pytest.approx(80.0, abs=0.01)


def test_interpolation_is_in_log_frequency():
    assert rejection_at([1e3, 1e5], [20.0, 40.0], 1e4) == pytest.approx(30.0)


def test_frequency_outside_the_run_fails():
    with pytest.raises(MeasureError):
        rejection_at([1e3, 1e5], [20.0, 40.0], 2e5)


# worst in the band

@pytest.mark.parametrize("dip_at, other_at", [(30e3, 300e3), (300e3, 30e3)])
def test_worst_finds_the_deeper_dip_in_either_order(dip_at, other_at):
    frequency = np.logspace(3, 7, 401)
    rejection = np.full(frequency.size, 50.0)
    rejection[np.argmin(abs(frequency - dip_at))] = 25.0
    rejection[np.argmin(abs(frequency - other_at))] = 35.0
    at, value = worst_rejection(frequency, rejection, 18e3, 470e3)
    assert value == pytest.approx(25.0)
    assert at == pytest.approx(dip_at, rel=0.03)


def test_worst_takes_the_band_edge():
    frequency = np.logspace(2, 7, 251)
    rejection = rejection_db(high_pass(frequency, 20e3, 0.01))
    at, value = worst_rejection(frequency, rejection, 18e3, 470e3)
    assert at == 470e3
    assert value == pytest.approx(40.0, abs=0.02)


def test_dip_outside_the_band_is_ignored():
    frequency = np.logspace(3, 7, 401)
    rejection = np.full(frequency.size, 50.0)
    rejection[np.argmin(abs(frequency - 2e6))] = 10.0
    assert worst_rejection(frequency, rejection, 18e3, 470e3)[1] == pytest.approx(50.0)


def test_empty_band_fails():
    with pytest.raises(MeasureError):
        worst_rejection([1e3, 1e6], [20.0, 30.0], 470e3, 18e3)


# the deck's wrdata file

def test_read_ripple_case():
    frequency, ripple = read_ripple(f"{CASES}/ripple.txt")
    assert frequency.tolist() == [1e3, 1e4, 1e5]
    assert rejection_db(ripple) == pytest.approx([20.0, 40.0, 60.0])


@pytest.mark.parametrize("name", ["missing.txt", "two_columns.txt", "falling.txt", "dead_supply.txt"])
def test_read_ripple_refuses_a_bad_file(name):
    with pytest.raises(MeasureError):
        read_ripple(f"{CASES}/{name}")
