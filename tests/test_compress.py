# =============================================================================
# test_compress.py : drive search of the compression bench
# =============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))

from compress import (ABB_MAX, TARGET_DBM, TOLERANCE, Unreachable,  # noqa: E402
                      compression_step, drive_search)

from roamix.measure import compression_db, dbm_from_peak  # noqa: E402

GAIN  = 12.5
LIMIT = 20 * math.log10(ABB_MAX)


def power_law(compression_at_target, growth):
    """Output dBm of an amplifier whose compression grows as 10 ** (growth * drive / 10)."""
    at_target = TARGET_DBM - GAIN + compression_at_target

    def level(drive):
        return GAIN + drive - compression_at_target * 10 ** (growth * (drive - at_target) / 10)
    return level


def rapp(compression, smoothness=2.0):
    """Output dBm of a Rapp amplifier that compresses by compression dB at -10 dBm."""
    out_peak = math.sqrt(2 * 100 * 1e-3 * 10 ** (TARGET_DBM / 10))
    ratio = (10 ** (compression * smoothness / 10) - 1) ** (1 / (2 * smoothness))
    saturation = out_peak * 10 ** (compression / 20) / ratio

    def level(drive):
        linear = 10 ** ((drive + GAIN) / 20) * out_peak / 10 ** (TARGET_DBM / 20)
        peak = linear / (1 + (linear / saturation) ** (2 * smoothness)) ** (1 / (2 * smoothness))
        return dbm_from_peak(peak)
    return level


def differential_pair(compression):
    """Output dBm of a tanh stage that compresses by compression dB at -10 dBm, from its fundamental."""
    out_peak = math.sqrt(2 * 100 * 1e-3 * 10 ** (TARGET_DBM / 10))

    def fundamental(linear, knee):
        points = 256
        return 2 / points * sum(knee * math.tanh(linear / knee * math.cos(2 * math.pi * k / points))
                                * math.cos(2 * math.pi * k / points) for k in range(points))

    # knee that gives the compression at the target, by bisection
    linear_at_target = out_peak * 10 ** (compression / 20)
    low, high = 0.01 * out_peak, 100 * out_peak
    for _ in range(80):
        knee = math.sqrt(low * high)
        if fundamental(linear_at_target, knee) < out_peak:
            low = knee
        else:
            high = knee

    def level(drive):
        linear = 10 ** ((drive + GAIN) / 20) * out_peak / 10 ** (TARGET_DBM / 20)
        return dbm_from_peak(fundamental(linear, knee))
    return level


def counted(level):
    drives = []

    def level_at(drive):
        drives.append(drive)
        return level(drive)
    return level_at, drives


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_third_order_compression_is_met_in_one_step():
    level_at, drives = counted(power_law(0.6, 1.0))
    drive, level, runs = drive_search(level_at, GAIN, LIMIT, tolerance=1e-6, expected_db=0.0)
    assert runs == 2
    assert level == pytest.approx(TARGET_DBM, abs=1e-6)
    assert compression_db(GAIN, drive, level) == pytest.approx(0.6, abs=1e-6)


def test_faster_growth_is_fitted_from_two_runs():
    level_at, drives = counted(power_law(0.6, 1.6))
    drive, level, runs = drive_search(level_at, GAIN, LIMIT, tolerance=1e-6, expected_db=0.0)
    assert runs == 3
    assert level == pytest.approx(TARGET_DBM, abs=1e-6)


@pytest.mark.parametrize("compression", [0.15, 0.26, 0.61, 1.2])
def test_expected_compression_lands_in_one_run(compression):
    level_at, _ = counted(rapp(compression))
    drive, level, runs = drive_search(level_at, GAIN, LIMIT, expected_db=compression)
    assert runs == 1
    assert compression_db(GAIN, drive, level) == pytest.approx(compression, abs=1e-6)


# a Rapp stage of smoothness 2 compresses as a fifth-order term, faster than the model
@pytest.mark.parametrize("amplifier, compression, most", [
    (rapp, 0.15, 2), (rapp, 0.26, 2), (rapp, 0.61, 2), (rapp, 1.2, 3),
    (differential_pair, 0.15, 2), (differential_pair, 0.26, 2),
    (differential_pair, 0.61, 2), (differential_pair, 1.2, 2),
])
def test_missed_guess_costs_one_run(amplifier, compression, most):
    level_at, drives = counted(amplifier(compression))
    drive, level, runs = drive_search(level_at, GAIN, LIMIT, expected_db=0.4)
    assert runs <= most
    assert abs(level - TARGET_DBM) <= TOLERANCE
    # within the tolerance the compression moves by far less than a factor of 2
    assert compression_db(GAIN, drive, level) == pytest.approx(compression, abs=0.03)


def test_step_goes_back_after_an_overshoot():
    level = power_law(0.3, 1.0)
    first = TARGET_DBM - GAIN + 1.0
    step = compression_step([(first, level(first))], GAIN, TARGET_DBM)
    assert step < 0
    assert level(first + step) == pytest.approx(TARGET_DBM, abs=1e-6)


def test_expanding_stage_takes_the_level_error():
    def level(drive):
        return GAIN + drive + 0.2
    drive, found, runs = drive_search(level, GAIN, LIMIT, expected_db=0.4)
    assert runs == 2
    assert compression_db(GAIN, drive, found) == pytest.approx(-0.2, abs=1e-9)


# -----------------------------------------------------------------------------
# Limits and bad input
# -----------------------------------------------------------------------------

def limiter(drive):
    return min(GAIN + drive, TARGET_DBM - 2)


def test_level_short_at_the_drive_limit_is_unreachable():
    limit = TARGET_DBM - GAIN + 1.0
    level_at, drives = counted(limiter)
    with pytest.raises(Unreachable):
        drive_search(level_at, GAIN, limit, expected_db=0.4)
    assert max(drives) <= limit
    assert drives[-1] == limit


def test_saturated_stage_fails():
    level_at, drives = counted(limiter)
    with pytest.raises((Unreachable, ValueError)):
        drive_search(level_at, GAIN, LIMIT, expected_db=0.4)
    assert max(drives) <= LIMIT


def test_level_that_never_settles_runs_out():
    answers = iter([TARGET_DBM + 0.2, TARGET_DBM - 0.2] * 10)
    with pytest.raises(ValueError, match="in 6 runs"):
        drive_search(lambda drive: next(answers), GAIN, LIMIT)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_garbled_level_raises(bad):
    with pytest.raises(ValueError, match="output level"):
        drive_search(lambda drive: bad, GAIN, LIMIT)


def test_garbled_gain_raises():
    with pytest.raises(ValueError, match="finite"):
        drive_search(rapp(0.3), math.nan, LIMIT)
