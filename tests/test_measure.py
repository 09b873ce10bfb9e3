# =============================================================================
# test_measure.py
# Known-answer tests of the measurement functions
# =============================================================================

import math

import numpy as np
import pytest

from roamix.measure import (compression_db, cycle_envelope, dbm_from_peak, earliest_read_start,
                            floor_dbc, output_tones, phasor, quadrature,
                            rising_lag, settling_error_dbc, sideband_fit,
                            sideband_suppression, tone_fit, vce_max_conducting, wake_time)

F_LO = 5.25e9
F_BB = 120e6
T0   = 2e-9


def uneven_time(t_stop, mean_step, seed=1):
    """Time points with steps spread from half to one and a half times mean_step."""
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.5, 1.5, int(1.2 * t_stop / mean_step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[: np.searchsorted(t, t_stop) + 1]


def tone(t, amplitude, freq, phase):
    return amplitude * np.cos(2 * np.pi * freq * t + phase)


# -----------------------------------------------------------------------------
# Tones
# -----------------------------------------------------------------------------

def test_phasor_amplitude_and_phase():
    t = uneven_time(20e-9, 1.5e-12)
    x = (tone(t, 0.7, F_LO - F_BB, 0.4) + tone(t, 0.05, F_LO + F_BB, -1.0)
         + tone(t, 0.2, F_LO, 2.0) + tone(t, 0.1, F_LO - 3 * F_BB, 0.0) + 1.5)
    duration = 2 / F_BB
    assert phasor(t, x, F_LO - F_BB, T0, duration) == pytest.approx(0.7 * np.exp(0.4j), abs=1e-4)
    assert phasor(t, x, F_LO + F_BB, T0, duration) == pytest.approx(0.05 * np.exp(-1j), abs=1e-4)
    assert phasor(t, x, F_LO, T0 + 0.5e-9, duration) == pytest.approx(0.2 * np.exp(2j), abs=1e-4)


def test_phasor_of_sine_is_minus_j():
    t = np.linspace(0, 10e-9, 4001)
    value = phasor(t, np.sin(2 * np.pi * F_BB * t), F_BB, 1e-9, 1 / F_BB)
    assert value == pytest.approx(-1j, abs=1e-5)


@pytest.mark.parametrize("t0, duration, message", [
    (-1e-9, 5e-9, "outside the data"),
    (8e-9, 5e-9, "outside the data"),
])
def test_phasor_window_outside(t0, duration, message):
    t = np.linspace(0, 10e-9, 2001)
    with pytest.raises(ValueError, match=message):
        phasor(t, np.cos(2 * np.pi * 1e9 * t), 1e9, t0, duration)


def test_phasor_rejects_sparse_or_mismatched_data():
    t = np.arange(0, 10e-9, 0.6e-9)
    with pytest.raises(ValueError, match="over half a period"):
        phasor(t, np.cos(2 * np.pi * 1e9 * t), 1e9, 1e-9, 5e-9)
    with pytest.raises(ValueError, match="equal length"):
        phasor(t, t[:-1], 1e9, 1e-9, 5e-9)


def test_sideband_suppression_known_tones():
    t = uneven_time(20e-9, 1.5e-12)
    x = (tone(t, 0.5, F_LO - F_BB, 0.3) + tone(t, 0.005, F_LO + F_BB, -2.0)
         + tone(t, 0.02, F_LO, 1.0) + tone(t, 0.01, F_LO + 3 * F_BB, 0.5) + 1.2)
    suppression, wanted, image = sideband_suppression(t, x, F_LO, F_BB, T0)
    assert suppression == pytest.approx(40.0, abs=0.01)
    assert wanted == pytest.approx(0.5 * np.exp(0.3j), abs=1e-4)
    assert image == pytest.approx(0.005 * np.exp(-2j), abs=1e-4)

    swapped = tone(t, 0.005, F_LO - F_BB, 0.3) + tone(t, 0.5, F_LO + F_BB, -2.0)
    assert sideband_suppression(t, swapped, F_LO, F_BB, T0)[0] == pytest.approx(-40.0, abs=0.01)


def test_sideband_suppression_needs_two_periods():
    t = uneven_time(20e-9, 1.0e-12)
    x = tone(t, 1.0, F_LO - F_BB, 0.0) + tone(t, 1e-3, F_LO + F_BB, 0.0)
    two = sideband_suppression(t, x, F_LO, F_BB, T0, periods=2)[0]
    one = sideband_suppression(t, x, F_LO, F_BB, T0, periods=1)[0]
    assert two == pytest.approx(60.0, abs=0.05)
    assert abs(one - 60.0) > 1.0


def test_sideband_suppression_without_wanted_tone():
    t = np.linspace(0, 20e-9, 40001)
    with pytest.raises(ValueError, match="no wanted sideband"):
        sideband_suppression(t, np.zeros_like(t), F_LO, F_BB, T0)


# -----------------------------------------------------------------------------
# Envelope and wake-up
# -----------------------------------------------------------------------------

def test_cycle_envelope_step():
    freq = F_LO - F_BB
    t = uneven_time(20e-9, 2e-12)
    amplitude = np.where(t < 10e-9, 0.2, 0.5)
    t_mid, envelope = cycle_envelope(t, amplitude * np.cos(2 * np.pi * freq * t + 0.3),
                                     freq, 5e-9, 15.3e-9)
    period = 1 / freq
    assert t_mid.size == 52
    assert t_mid[0] == pytest.approx(5e-9 + period / 2)
    assert np.diff(t_mid) == pytest.approx(np.full(51, period))
    before = t_mid + period / 2 < 10e-9
    after = t_mid - period / 2 > 10e-9
    assert envelope[before] == pytest.approx(0.2, abs=2e-3)
    assert envelope[after] == pytest.approx(0.5, abs=2e-3)
    assert before.sum() + after.sum() == 51


def test_cycle_envelope_too_short():
    t = np.linspace(0, 10e-9, 10001)
    with pytest.raises(ValueError, match="no whole period"):
        cycle_envelope(t, np.cos(2 * np.pi * 1e9 * t), 1e9, 2e-9, 2.9e-9)


def test_wake_time_exponential_rise():
    t_mid = np.arange(0, 200e-9, 0.05e-9)
    release, tau = 20e-9, 8e-9
    rise = 0.3 * (1 - np.exp(-np.clip(t_mid - release, 0, None) / tau))
    expected = tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    result = wake_time(t_mid, rise, release)
    assert expected <= result < expected + 0.05e-9


@pytest.mark.parametrize("excursion", [0.7, 1.2])
def test_wake_time_takes_last_entry(excursion):
    t_mid = np.arange(0, 100e-9, 1e-9)
    amplitude = np.select([t_mid < 30e-9, t_mid < 35e-9, t_mid < 42e-9],
                          [0.0, 1.0, excursion], 1.05)
    assert wake_time(t_mid, amplitude, 20e-9, final=1.0) == pytest.approx(22e-9)


@pytest.mark.parametrize("t_mid, amplitude, release, final, message", [
    (np.arange(10) * 1e-9, np.linspace(0, 0.5, 10), 0.0, 1.0, "never settles"),
    (np.array([]), np.array([]), 0.0, None, "empty"),
    (np.arange(10) * 1e-9, np.ones(10), 20e-9, None, "ends before the release"),
    (np.arange(10) * 1e-9, np.zeros(10), 0.0, None, "not positive"),
    (np.arange(10) * 1e-9, np.ones(9), 0.0, None, "differ in length"),
    (np.arange(100) * 1e-9, np.clip(1 - np.exp((85 - np.arange(100)) / 2), 0, None),
     0.0, None, "too short"),
])
def test_wake_time_rejects(t_mid, amplitude, release, final, message):
    with pytest.raises(ValueError, match=message):
        wake_time(t_mid, amplitude, release, final=final)


# -----------------------------------------------------------------------------
# Device stress
# -----------------------------------------------------------------------------

# q1 has the highest Vce overall (1.6 at index 3) while off, which must be ignored
Q1 = (np.array([0.5, 1.20, 0.9, 1.6]), np.array([1e-3, 2e-3, 1e-3, 1e-6]))
Q2 = (np.array([0.4, 0.80, 1.3, 0.2]), np.array([1e-3, 1e-3, 5e-4, 1e-3]))
Q3 = (np.array([1.45, 0.1, 0.1, 0.1]), np.array([20e-6, 1e-3, 1e-3, 1e-3]))


def test_vce_max_worst_in_second_trace():
    assert vce_max_conducting({"q1": Q1, "q2": Q2}) == (1.3, "q2", 2)
    assert vce_max_conducting({"q2": Q2, "q1": Q1}) == (1.3, "q2", 2)


def test_vce_max_worst_in_first_trace():
    assert vce_max_conducting({"q3": Q3, "q2": Q2}) == (1.45, "q3", 0)
    assert vce_max_conducting({"q2": Q2, "q3": Q3}) == (1.45, "q3", 0)
    assert vce_max_conducting({"q2": Q2, "q3": Q3}, ic_min=50e-6) == (1.3, "q2", 2)


@pytest.mark.parametrize("traces, message", [
    ({}, "no device traces"),
    ({"q1": (np.ones(4), np.zeros(4))}, "no device conducts"),
    ({"q1": (np.ones(4), np.ones(3))}, "q1: vce and ic"),
    ({"q1": Q1, "q2": (np.ones(5), np.ones(5))}, "q2: vce and ic"),
    ({"q1": (np.array([1.0, np.nan]), np.ones(2))}, "non-finite"),
])
def test_vce_max_rejects(traces, message):
    with pytest.raises(ValueError, match=message):
        vce_max_conducting(traces)


# -----------------------------------------------------------------------------
# Compression
# -----------------------------------------------------------------------------

def test_dbm_from_peak():
    assert dbm_from_peak(math.sqrt(0.02)) == pytest.approx(-10.0, abs=1e-9)
    assert dbm_from_peak(1.0) == pytest.approx(10 * math.log10(5), abs=1e-9)
    assert dbm_from_peak(1.0, r_load=50) == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("vpk, r_load", [(0.0, 100), (-0.1, 100), (math.nan, 100), (0.1, 0)])
def test_dbm_from_peak_rejects(vpk, r_load):
    with pytest.raises(ValueError, match="must be positive"):
        dbm_from_peak(vpk, r_load)


def test_compression_db():
    assert compression_db(20.0, -30.0, -11.2) == pytest.approx(1.2)


# -----------------------------------------------------------------------------
# Carrier frequency and quadrature
# -----------------------------------------------------------------------------

def _carriers(lag_deg, f=5.25e9, points=4001):
    t = np.sort(np.random.default_rng(7).uniform(0, 4e-9, points))
    i = np.sin(2 * np.pi * f * t)
    q = np.sin(2 * np.pi * f * t - np.radians(lag_deg))
    return t, i, q


def test_quadrature_reads_frequency_and_lag():
    t, i, q = _carriers(87.0)
    f, lag = quadrature(t, i, q, 0.5e-9)
    assert f == pytest.approx(5.25e9, rel=1e-3)
    assert lag == pytest.approx(87.0, abs=0.3)


def test_quadrature_tells_lag_from_lead():
    t, i, q = _carriers(-92.0)
    _, lag = quadrature(t, i, q, 0.5e-9)
    assert lag == pytest.approx(268.0, abs=0.3)


def test_quadrature_half_frequency_is_not_missed():
    t, i, q = _carriers(90.0, f=2.625e9)
    f, _ = quadrature(t, i, q, 0.5e-9)
    assert f == pytest.approx(2.625e9, rel=1e-3)


def test_quadrature_fails_on_a_stuck_carrier():
    t = np.linspace(0, 4e-9, 1000)
    with pytest.raises(ValueError, match="too few"):
        quadrature(t, np.ones_like(t), np.sin(t * 1e9), 0.5e-9)


def test_quadrature_fails_on_mismatched_arrays():
    with pytest.raises(ValueError, match="same length"):
        quadrature(np.arange(10.0), np.arange(9.0), np.arange(10.0), 0)


def test_quadrature_ignores_a_duty_cycle_error():
    # limited carriers, q lags by 90 deg but its switching threshold is off
    t, i, q = _carriers(90.0, points=20001)
    i, q = np.tanh(4 * i), np.tanh(4 * (q + 0.2))
    _, lag = quadrature(t, i, q, 0.5e-9)
    assert lag == pytest.approx(90.0, abs=0.3)
    assert rising_lag(t, i, q, 0.5e-9) == pytest.approx(90.0 - np.degrees(np.arcsin(0.2)), abs=0.5)


def test_quadrature_reads_a_lag_on_unequal_carriers():
    t, i, q = _carriers(93.0, points=20001)
    _, lag = quadrature(t, 0.3 * i, np.tanh(3 * q), 0.5e-9)
    assert lag == pytest.approx(93.0, abs=0.3)


def test_rising_lag_fails_on_a_stuck_carrier():
    t = np.linspace(0, 4e-9, 1000)
    with pytest.raises(ValueError, match="too few"):
        rising_lag(t, np.sin(2 * np.pi * 5e9 * t), np.zeros_like(t), 0.5e-9)


# -----------------------------------------------------------------------------
# Joint tone fit
# -----------------------------------------------------------------------------

def modulator(t, image_dbc=-50.0, third_phase=2.0):
    """Wanted tone, an image, LO leak, DC, and the 3 f_lo and 7 f_lo products."""
    return (tone(t, 0.135, F_LO - F_BB, 0.3)
            + tone(t, 0.135 * 10 ** (image_dbc / 20), F_LO + F_BB, -2.0)
            + tone(t, 0.002, F_LO, 1.0) + tone(t, 0.001, F_LO - 3 * F_BB, 0.5)
            + tone(t, 0.135 * 10 ** (-11.5 / 20), 3 * F_LO + F_BB, third_phase)
            + tone(t, 0.135 * 10 ** (-16.9 / 20), 7 * F_LO + F_BB, -0.7) + 0.004)


def test_tone_fit_known_answer():
    t = uneven_time(12e-9, 1.5e-12)
    freqs = [F_LO - F_BB, F_LO + F_BB, 3 * F_LO + F_BB]
    x = tone(t, 0.6, freqs[0], 0.4) + tone(t, 0.02, freqs[1], -1.2) + tone(t, 0.3, freqs[2], 2.5) - 0.07
    dc, phasors = tone_fit(t, x, freqs, T0, 1 / F_BB)
    assert dc == pytest.approx(-0.07, abs=1e-6)
    assert phasors == pytest.approx([0.6 * np.exp(0.4j), 0.02 * np.exp(-1.2j),
                                     0.3 * np.exp(2.5j)], abs=1e-6)


def test_tone_fit_of_sine_is_minus_j():
    t = np.linspace(0, 10e-9, 4001)
    _, phasors = tone_fit(t, np.sin(2 * np.pi * 0.7e9 * t), [0.7e9], 1.3e-9, 2.1e-9)
    assert phasors[0] == pytest.approx(-1j, abs=1e-6)


@pytest.mark.parametrize("third_phase", np.linspace(0, 2 * np.pi, 8, endpoint=False))
def test_sideband_fit_ignores_the_third_lo_harmonic(third_phase):
    t = uneven_time(12e-9, 1.5e-12, seed=4)
    x = modulator(t, third_phase=third_phase)
    suppression, wanted, image = sideband_fit(t, x, F_LO, F_BB, T0)
    assert suppression == pytest.approx(50.0, abs=0.1)
    assert wanted == pytest.approx(0.135 * np.exp(0.3j), rel=1e-4)
    assert np.angle(image) == pytest.approx(-2.0, abs=0.01)


def test_one_period_transform_leaks_the_third_harmonic():
    # the hazard that the joint fit removes
    t = uneven_time(12e-9, 1.5e-12, seed=4)
    errors = [sideband_suppression(t, modulator(t, third_phase=phase), F_LO, F_BB, T0,
                                   periods=1)[0] - 50.0
              for phase in np.linspace(0, 2 * np.pi, 8, endpoint=False)]
    assert max(abs(error) for error in errors) > 2.0


def test_sideband_fit_agrees_with_two_periods():
    t = uneven_time(20e-9, 1.5e-12, seed=6)
    x = modulator(t, image_dbc=-43.0)
    one = sideband_fit(t, x, F_LO, F_BB, T0)
    two = sideband_suppression(t, x, F_LO, F_BB, T0, periods=2)
    assert one[0] == pytest.approx(43.0, abs=0.02)
    assert one[0] == pytest.approx(two[0], abs=0.1)

    swapped = tone(t, 0.001, F_LO - F_BB, 0.3) + tone(t, 0.1, F_LO + F_BB, -2.0)
    assert sideband_fit(t, swapped, F_LO, F_BB, T0)[0] == pytest.approx(-40.0, abs=0.01)


def with_even_harmonics(t, image_dbc=-52.0):
    """modulator() with the clock at 2 f_lo (-22 dBc) and 4 f_lo (-30 dBc), each with sidebands."""
    wanted = 0.135
    return (modulator(t, image_dbc=image_dbc)
            + tone(t, wanted * 10 ** (-22 / 20), 2 * F_LO, 0.9)
            + tone(t, wanted * 10 ** (-34 / 20), 2 * F_LO + F_BB, -1.4)
            + tone(t, wanted * 10 ** (-30 / 20), 4 * F_LO, 2.2)
            + tone(t, wanted * 10 ** (-40 / 20), 4 * F_LO - 2 * F_BB, 0.1))


def test_sideband_fit_holds_the_clock_and_fourth_harmonic():
    t = uneven_time(14e-9, 1.5e-12, seed=8)
    x = with_even_harmonics(t)
    starts = 2e-9 + np.linspace(0, 0.4e-9, 9)
    readings = [sideband_fit(t, x, F_LO, F_BB, start)[0] for start in starts]
    assert readings == pytest.approx([52.0] * len(starts), abs=0.02)
    tones = output_tones(t, x, F_LO, F_BB, 2e-9)
    assert abs(tones[(2, 0)]) == pytest.approx(0.135 * 10 ** (-22 / 20), rel=1e-3)
    assert np.angle(tones[(2, 0)]) == pytest.approx(0.9, abs=1e-3)
    assert abs(tones[(4, -2)]) == pytest.approx(0.135 * 10 ** (-40 / 20), rel=1e-2)
    assert abs(tones[(1, 0)]) == pytest.approx(0.002, rel=1e-3)


def test_fit_without_the_even_harmonics_reads_with_the_window_start():
    # the hazard that 2 f_lo and 4 f_lo in the fit remove
    t = uneven_time(14e-9, 1.5e-12, seed=8)
    x = with_even_harmonics(t)
    readings = [sideband_fit(t, x, F_LO, F_BB, start, harmonics=(1, 3, 7))[0]
                for start in 2e-9 + np.linspace(0, 0.4e-9, 9)]
    assert max(readings) - min(readings) > 1.0


@pytest.mark.parametrize("t, x, freqs, t0, duration, message", [
    (np.array([]), np.array([]), [1e9], 0.0, 1e-9, "at least 2"),
    (np.linspace(0, 10e-9, 2001), np.zeros(2000), [1e9], 1e-9, 5e-9, "equal length"),
    (np.linspace(0, 10e-9, 2001), np.full(2001, np.nan), [1e9], 1e-9, 5e-9, "not finite"),
    (np.linspace(0, 10e-9, 2001), np.zeros(2001), [1e9], 8e-9, 5e-9, "outside the data"),
    (np.arange(0, 10e-9, 0.6e-9), np.zeros(17), [1e9], 1e-9, 5e-9, "over half a period"),
    (np.linspace(0, 10e-9, 2001), np.zeros(2001), [1e9, 1e9], 1e-9, 5e-9, "twice"),
    (np.linspace(0, 10e-9, 2001), np.zeros(2001), [], 1e-9, 5e-9, "non-empty"),
    (np.linspace(0, 10e-9, 2001), np.zeros(2001), [-1e9], 1e-9, 5e-9, "positive"),
    (np.linspace(0, 10e-9, 2001), np.zeros(2001), [1e9, 1.01e9], 1e-9, 1e-9, "told apart"),
])
def test_tone_fit_rejects(t, x, freqs, t0, duration, message):
    with pytest.raises(ValueError, match=message):
        tone_fit(t, x, freqs, t0, duration)


def test_sideband_fit_rejects():
    t = uneven_time(12e-9, 1.5e-12)
    with pytest.raises(ValueError, match="no wanted sideband"):
        sideband_fit(t, np.zeros_like(t), F_LO, F_BB, T0)
    with pytest.raises(ValueError, match="wanted tone and the image"):
        sideband_fit(t, modulator(t), F_LO, F_BB, T0, offsets=[-1, 0])


# -----------------------------------------------------------------------------
# Settling floor
# -----------------------------------------------------------------------------

STARTS = np.arange(2e-9, 11e-9, 0.5e-9)


def settling_ratios(settle_at, early, final=0.003 * np.exp(0.5j)):
    """S / W of early before settle_at and of final from it on."""
    return np.where(STARTS < settle_at, early, final)


def test_settling_error_known_answer():
    final = 0.003 * np.exp(0.5j)
    early = final + 0.001 * np.exp(2.0j)
    ratios = settling_ratios(4.9e-9, early, final)
    assert settling_error_dbc(STARTS, ratios, 2e-9) == pytest.approx(-60.0, abs=1e-9)
    assert settling_error_dbc(STARTS, ratios, 4.9e-9) == -np.inf
    # the distance counts, not the magnitudes: equal magnitudes at opposite phases
    turned = settling_ratios(4.9e-9, -final, final)
    assert settling_error_dbc(STARTS, turned, 2e-9) == pytest.approx(20 * np.log10(0.006))


def test_floor_sign_and_margin():
    assert floor_dbc(-66.0) == pytest.approx(41.4)
    assert floor_dbc(-64.6) == pytest.approx(40.0)
    # an error 24.6 dB under a tone moves its reading by about 0.5 dB
    assert 20 * np.log10(1 + 10 ** (-24.6 / 20)) == pytest.approx(0.5, abs=0.01)


def test_earliest_read_start_takes_the_slowest_run_in_either_order():
    final = 0.003 * np.exp(0.5j)
    fast = settling_ratios(2.9e-9, final + 0.01, final)
    slow = settling_ratios(5.9e-9, final + 0.01, final)
    for runs in ([fast, slow], [slow, fast]):
        start, error = earliest_read_start(STARTS, runs, 40.0)
        assert start == pytest.approx(6e-9)
        assert error == -np.inf


def test_earliest_read_start_is_bounded_by_the_limit():
    final = 0.003 * np.exp(0.5j)
    # a residual of -62 dBc holds a 35 dBc row (bound -59.6) but not a 40 dBc row (-64.6)
    ratios = settling_ratios(5.9e-9, final + 0.01, final) + np.where(
        np.arange(STARTS.size) % 2, 10 ** (-62 / 20), 0)
    assert earliest_read_start(STARTS, [ratios], 35.0)[0] == pytest.approx(6e-9)
    with pytest.raises(ValueError, match="no read start"):
        earliest_read_start(STARTS, [ratios], 40.0)


@pytest.mark.parametrize("starts, ratios, read_start, message", [
    (STARTS, np.ones(STARTS.size - 1), 2e-9, "equal length"),
    (STARTS, np.full(STARTS.size, np.nan), 2e-9, "not finite"),
    (STARTS, np.ones(STARTS.size), 10.6e-9, "windows start"),
])
def test_settling_error_rejects(starts, ratios, read_start, message):
    with pytest.raises(ValueError, match=message):
        settling_error_dbc(starts, ratios, read_start)


def test_earliest_read_start_rejects_no_runs():
    with pytest.raises(ValueError, match="no runs"):
        earliest_read_start(STARTS, [], 40.0)
