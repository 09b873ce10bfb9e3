# =============================================================================
# test_burst.py : settled reading and settling time of the burst record
# =============================================================================
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "studies"))

import burst  # noqa: E402

STARTS = np.arange(0, 52e-9, 0.25e-9)


def settling(tau, final, first):
    return final + (first - final) * np.exp(-STARTS / tau)


# settled ratio
def ratios(tau, final, first):
    return final + (first - final) * np.exp(-STARTS / tau)


def test_settled_ratio_is_the_mean_of_the_last_span():
    found = burst.settled_ratio(STARTS, ratios(3e-9, 1e-3 + 1e-3j, 0.1))
    assert found == pytest.approx(1e-3 + 1e-3j, abs=1e-7)


def test_settled_ratio_takes_a_high_suppression_that_wanders_in_decibels():
    # 65 dBc with a 1e-4 wander reads 1.4 dB apart but lies within -80 dBc
    wander = 5.6e-4 + 1e-4 * np.sin(STARTS / 1e-9)
    found = burst.settled_ratio(STARTS, wander)
    assert -20 * np.log10(abs(found)) == pytest.approx(65.0, abs=0.2)


def test_settled_ratio_refuses_a_ratio_still_moving():
    with pytest.raises(ValueError, match="spread"):
        burst.settled_ratio(STARTS, ratios(20e-9, 1e-3, 0.1))


def test_settled_ratio_refuses_missing_or_garbled_input():
    with pytest.raises(ValueError):
        burst.settled_ratio(STARTS, STARTS[:-1])
    with pytest.raises(ValueError):
        burst.settled_ratio([], [])
    values = ratios(3e-9, 1e-3, 0.1)
    values[-3] = np.nan
    with pytest.raises(ValueError, match="finite"):
        burst.settled_ratio(STARTS, values)


# time within tolerance
def test_time_within_a_known_exponential():
    # 20 dB away at the start, so within 1 dB after tau ln 20
    values = settling(3e-9, 50.0, 30.0)
    expected = 3e-9 * np.log(20.0)
    found = burst.time_within(STARTS, values, 50.0, 1.0)
    assert expected <= found < expected + 0.25e-9


def test_time_within_takes_the_last_excursion_in_either_direction():
    values = np.full(STARTS.shape, 50.0)
    values[10] = 48.5
    values[40] = 51.6
    assert burst.time_within(STARTS, values, 50.0, 1.0) == pytest.approx(STARTS[41])
    values[40], values[10] = 48.5, 51.6
    assert burst.time_within(STARTS, values, 50.0, 1.0) == pytest.approx(STARTS[41])


def test_time_within_from_the_first_start_when_always_inside():
    values = np.full(STARTS.shape, 50.2)
    assert burst.time_within(STARTS, values, 50.0, 1.0) == STARTS[0]


def test_time_within_refuses_a_last_reading_outside_and_garbled_input():
    values = np.full(STARTS.shape, 50.0)
    values[-1] = 52.0
    with pytest.raises(ValueError, match="last reading"):
        burst.time_within(STARTS, values, 50.0, 1.0)
    with pytest.raises(ValueError):
        burst.time_within(STARTS, values[:-2], 50.0, 1.0)
    values[5] = np.inf
    with pytest.raises(ValueError, match="finite"):
        burst.time_within(STARTS, values, 50.0, 1.0)


def test_under_wanted_db_sign_and_zero():
    assert burst.under_wanted_db(0.1, 0.001) == pytest.approx(40.0)
    assert burst.under_wanted_db(0.001, 0.1) == pytest.approx(-40.0)
    with pytest.raises(ValueError):
        burst.under_wanted_db(0.0, 0.1)


# first reading above a level
def test_first_above_takes_the_last_dip_in_either_order():
    values = np.full(STARTS.shape, 50.0)
    values[[3, 30]] = [35.0, 39.0]
    assert burst.first_above(STARTS, values, 40.0) == pytest.approx(STARTS[31])
    values[[3, 30]] = [39.0, 35.0]
    assert burst.first_above(STARTS, values, 40.0) == pytest.approx(STARTS[31])
    assert burst.first_above(STARTS, np.full(STARTS.shape, 45.0), 40.0) == STARTS[0]


def test_first_above_refuses_a_last_reading_under_and_garbled_input():
    values = np.full(STARTS.shape, 50.0)
    values[-1] = 39.0
    with pytest.raises(ValueError, match="last reading"):
        burst.first_above(STARTS, values, 40.0)
    with pytest.raises(ValueError):
        burst.first_above(STARTS, values[:-1], 40.0)
