# =============================================================================
# test_trim.py
# Known-answer tests of the trim procedure and its bench helpers
# =============================================================================

import math

import numpy as np
import pytest

from roamix.measure import output_tones, phasor, sideband_suppression
from roamix.trim import (CodesNeeded, TrimResult, codes, gain_table, imbalance, model_output,
                         null_offsets, phase_table)

F_LO = 5.25e9
F_BB = 120e6
T0   = 2e-9
MID  = 16

# Linear DACs, 0.40 deg and 0.08 dB per code, (2 code - 31) units
UNITS       = 2 * np.arange(32) - 31
PHASE_TABLE = np.radians(0.20 * UNITS)
GAIN_TABLE  = 0.04 * UNITS


def uneven_time(t_stop, mean_step, seed):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.5, 1.5, int(1.2 * t_stop / mean_step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[: np.searchsorted(t, t_stop) + 1]


def baseband_phase(t, delay):
    i_path = np.cos(2 * np.pi * F_BB * (t - delay))
    return float(np.angle(phasor(t, i_path, F_BB, T0, 1 / F_BB)))


def db(g):
    return 20 * math.log10(1 + g)


# -----------------------------------------------------------------------------
# Signal model
# -----------------------------------------------------------------------------

def test_model_balanced_is_lower_sideband():
    t = np.linspace(0, 10e-9, 20001)
    out = model_output(t, F_LO, F_BB, 0.0, 0.0)
    assert np.max(np.abs(out - np.cos(2 * np.pi * (F_LO - F_BB) * t))) < 1e-9


def test_model_trims():
    t = np.array([0.3e-9, 1.7e-9])
    i_path, q_path = np.cos(2 * np.pi * F_BB * (t - 0.1e-9)), np.sin(2 * np.pi * F_BB * (t - 0.1e-9))
    carrier = 2 * np.pi * F_LO * t
    expected = ((i_path + 0.01 * q_path) * np.cos(carrier)
                + 2 * 1.05 * q_path * np.sin(carrier + 0.02))
    out = model_output(t, F_LO, F_BB, 0.05, 0.02, c=0.01, g_trim_db=20 * math.log10(2), delay=0.1e-9)
    assert out == pytest.approx(expected, abs=1e-12)


def test_model_offsets_pass_the_trim():
    t = np.array([0.3e-9, 1.7e-9])
    i_path = np.cos(2 * np.pi * F_BB * (t - 0.1e-9)) + 0.04
    q_path = np.sin(2 * np.pi * F_BB * (t - 0.1e-9)) - 0.03
    carrier = 2 * np.pi * F_LO * t
    expected = ((i_path + 0.01 * q_path) * np.cos(carrier)
                + 2 * 1.05 * q_path * np.sin(carrier + 0.02))
    out = model_output(t, F_LO, F_BB, 0.05, 0.02, c=0.01, g_trim_db=20 * math.log10(2),
                       delay=0.1e-9, offset_i=0.04, offset_q=-0.03)
    assert out == pytest.approx(expected, abs=1e-12)


# -----------------------------------------------------------------------------
# Imbalance
# -----------------------------------------------------------------------------

def test_imbalance_from_exact_phasors():
    g, phi, theta_c, theta_b = 0.05, math.radians(-2.3), 0.7, -0.4
    path = (1 + g) * np.exp(1j * phi)
    wanted = (1 + path) / 2 * np.exp(1j * (theta_c - theta_b))
    image = (1 - path) / 2 * np.exp(1j * (theta_c + theta_b))
    assert imbalance(wanted, image, theta_b) == pytest.approx((g, phi), abs=1e-12)


@pytest.mark.parametrize("g, phi_deg, delay", [(0.05, -2.3, 0.37e-9), (-0.05, 2.3, 1.1e-9)])
def test_imbalance_from_uneven_transient(g, phi_deg, delay):
    t = uneven_time(20e-9, 1.5e-12, seed=3)
    out = model_output(t, F_LO, F_BB, g, math.radians(phi_deg), delay=delay)
    _, wanted, image = sideband_suppression(t, out, F_LO, F_BB, T0)
    theta_b = baseband_phase(t, delay)
    assert theta_b == pytest.approx(-2 * math.pi * F_BB * delay, abs=1e-5)

    g_found, phi_found = imbalance(wanted, image, theta_b)
    assert db(g_found) == pytest.approx(db(g), abs=0.02)
    assert math.degrees(phi_found) == pytest.approx(phi_deg, abs=0.05)

    # the baseband phase with the opposite sign must give a clearly wrong answer
    _, phi_wrong = imbalance(wanted, image, -theta_b)
    assert abs(math.degrees(phi_wrong) - phi_deg) > 1.0


@pytest.mark.parametrize("wanted, image", [(0, 0.01), (0.5, -0.5)])
def test_imbalance_rejects(wanted, image):
    with pytest.raises(ValueError):
        imbalance(wanted, image, 0.0)


# -----------------------------------------------------------------------------
# Trim procedure
# -----------------------------------------------------------------------------

# Needs: case 1 -phi = +2.1 deg (code 21 gives 2.2) and -0.459 dB (code 10 gives
# -0.44), case 2 -1.9 deg (code 11 gives -1.8) and +0.422 dB (code 21 gives
# 0.44). Taking code 16 as zero moves each need by one unit across a code
# boundary, to the codes in the last column.
TRIM_CASES = [
    (0.055, -2.1, 0.37e-9, (21, 10), (20, 9)),
    (-0.047, 1.9, 1.1e-9, (11, 21), (10, 20)),
]


@pytest.mark.parametrize("g, phi_deg, delay, expected, mid_as_zero", TRIM_CASES)
def test_trim_procedure(g, phi_deg, delay, expected, mid_as_zero):
    t = uneven_time(20e-9, 1.5e-12, seed=7)
    phi = math.radians(phi_deg)
    theta_b = baseband_phase(t, delay)

    mid = model_output(t, F_LO, F_BB, g, phi, c=math.tan(PHASE_TABLE[MID]),
                       g_trim_db=GAIN_TABLE[MID], delay=delay)
    _, wanted, image = sideband_suppression(t, mid, F_LO, F_BB, T0)
    g_mid, phi_mid = imbalance(wanted, image, theta_b)
    result = codes(g_mid, phi_mid, PHASE_TABLE, GAIN_TABLE, measured_at=(MID, MID))

    assert isinstance(result, TrimResult)
    assert db(result.g) == pytest.approx(db(g), abs=0.02)
    assert result.phi_deg == pytest.approx(phi_deg, abs=0.05)
    assert (result.phase_code, result.gain_code) == expected
    assert not result.at_end

    ignored = codes(g_mid, phi_mid, PHASE_TABLE, GAIN_TABLE)
    assert (ignored.phase_code, ignored.gain_code) == mid_as_zero

    trimmed = model_output(t, F_LO, F_BB, g, phi, c=math.tan(PHASE_TABLE[result.phase_code]),
                           g_trim_db=GAIN_TABLE[result.gain_code], delay=delay)
    assert sideband_suppression(t, trimmed, F_LO, F_BB, T0)[0] >= 45.0


def test_codes_beyond_range_hit_ends():
    high = codes(-0.3, math.radians(-9.0), PHASE_TABLE, GAIN_TABLE)
    assert (high.phase_code, high.gain_code, high.at_end) == (31, 31, True)
    low = codes(0.3, math.radians(9.0), PHASE_TABLE, GAIN_TABLE)
    assert (low.phase_code, low.gain_code, low.at_end) == (0, 0, True)


def test_codes_follow_measured_table():
    # a measured gain table with an offset and a bent top end
    gain_table = GAIN_TABLE + 0.1
    gain_table[24:] = gain_table[23] + 0.02 * np.arange(1, 9)
    result = codes(10 ** (-0.8 / 20) - 1, math.radians(0.1), PHASE_TABLE, gain_table)
    assert (result.phase_code, result.gain_code) == (15, 28)


@pytest.mark.parametrize("phase_table, gain_table, measured_at, message", [
    (PHASE_TABLE[:31], GAIN_TABLE, None, "phase_table must hold 32"),
    (PHASE_TABLE, np.append(GAIN_TABLE[:31], np.nan), None, "gain_table must hold 32"),
    (PHASE_TABLE, GAIN_TABLE, (16, 32), "outside 0 to 31"),
    (PHASE_TABLE, GAIN_TABLE, (-1, 16), "outside 0 to 31"),
])
def test_codes_rejects(phase_table, gain_table, measured_at, message):
    with pytest.raises(ValueError, match=message):
        codes(0.01, 0.01, phase_table, gain_table, measured_at=measured_at)


# -----------------------------------------------------------------------------
# Partial tables
# -----------------------------------------------------------------------------

def partial(table, measured):
    return {code: float(table[code]) for code in measured}


def choose_partially(g, phi, phase_full, gain_full, measured_at=None, rounds=6):
    """Run the procedure as the trim bench does, measuring only what codes() asks for."""
    phase_codes, gain_codes = {0, 15, 16, 31}, {0, 15, 16, 31}
    for _ in range(rounds):
        try:
            result = codes(g, phi, partial(phase_full, phase_codes),
                           partial(gain_full, gain_codes), measured_at=measured_at)
            return result, phase_codes, gain_codes
        except CodesNeeded as needed:
            assert needed.phase or needed.gain
            phase_codes |= set(needed.phase)
            gain_codes |= set(needed.gain)
    raise AssertionError("no choice")


def test_partial_table_asks_around_the_prediction():
    # needs +2.1 deg (code 20.75) and -0.462 dB (code 9.72) on the linear tables
    with pytest.raises(CodesNeeded) as needed:
        codes(0.055, math.radians(-2.1), partial(PHASE_TABLE, (0, 15, 16, 31)),
              partial(GAIN_TABLE, (0, 15, 16, 31)))
    assert (needed.value.phase, needed.value.gain) == ([20, 21, 22], [9, 10, 11])


@pytest.mark.parametrize("bent", [False, True])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("g, phi_deg, delay, expected, mid_as_zero", TRIM_CASES)
def test_partial_table_matches_the_whole_table(g, phi_deg, delay, expected, mid_as_zero, sign,
                                               bent):
    # both signs of phase injection, and a gain table bent at its top end
    gain_full = GAIN_TABLE.copy()
    if bent:
        gain_full[24:] = gain_full[23] + 0.02 * np.arange(1, 9)
    phase_full = sign * PHASE_TABLE
    phi = sign * math.radians(phi_deg)
    whole = codes(g, phi, phase_full, gain_full, measured_at=(MID, MID))
    result, phase_codes, gain_codes = choose_partially(g, phi, phase_full, gain_full,
                                                       measured_at=(MID, MID))
    assert result == whole
    assert (result.phase_code, result.gain_code) == expected
    if not bent:
        assert len(phase_codes) == len(gain_codes) == 7


def test_partial_table_follows_a_bent_end():
    # a need on the bent top end lies four codes off the straight line
    gain_full = GAIN_TABLE.copy()
    gain_full[24:] = gain_full[23] + 0.02 * np.arange(1, 9)
    need = gain_full[27]
    result, _, gain_codes = choose_partially(10 ** (-need / 20) - 1, 0.0, PHASE_TABLE, gain_full)
    assert result.gain_code == 27
    assert {26, 27, 28} <= gain_codes


def test_need_beyond_the_measured_codes_asks_for_more():
    table = partial(PHASE_TABLE, (14, 15, 16, 17))
    with pytest.raises(CodesNeeded) as needed:
        codes(0.0, math.radians(-5.0), table, GAIN_TABLE)
    # 5.0 deg is code 28, so the choice must widen past 17 before it stands
    assert (needed.value.phase, needed.value.gain) == ([18], [])


def test_end_code_stands_with_its_one_neighbour():
    high = codes(0.0, math.radians(-9.0), partial(PHASE_TABLE, (15, 16, 30, 31)), GAIN_TABLE)
    assert (high.phase_code, high.at_end) == (31, True)
    with pytest.raises(CodesNeeded) as needed:
        codes(0.0, math.radians(-9.0), partial(PHASE_TABLE, (15, 16, 31)), GAIN_TABLE)
    assert needed.value.phase == [30]


@pytest.mark.parametrize("phase, gain, measured_at, message", [
    ({15: 0.0, 16: 0.1, 17: 0.05}, GAIN_TABLE, None, "not strictly monotone"),
    ({15: 0.0, 16: 0.1, 32: 0.2}, GAIN_TABLE, None, "not a code"),
    ({15: 0.0, 16.5: 0.1}, GAIN_TABLE, None, "not a code"),
    ({15: 0.0, 16: float("nan")}, GAIN_TABLE, None, "not finite"),
    ({15: 0.0, 16: "0.1"}, GAIN_TABLE, None, "not a number"),
    ({15: 0.0, 16: None}, GAIN_TABLE, None, "not a number"),
    ({}, GAIN_TABLE, None, "holds no code"),
    (partial(PHASE_TABLE, (0, 15, 31)), GAIN_TABLE, (16, 16), "not in the tables"),
])
def test_partial_table_rejects(phase, gain, measured_at, message):
    with pytest.raises(ValueError, match=message) as raised:
        codes(0.01, 0.01, phase, gain, measured_at=measured_at)
    assert not isinstance(raised.value, CodesNeeded)


# -----------------------------------------------------------------------------
# Carrier null
# -----------------------------------------------------------------------------

# 0.15 V peak differential, with unequal offsets so that a swap shows
AMPLITUDE      = 0.15
OFFSET_I       = 6.0e-3
OFFSET_Q       = -2.5e-3
OFFSET_TOL     = 1e-6
TRIM_DC_STEP   = 0.2e-3


def carrier_run(t, g, phi, delay, trim_codes, offsets=(0.0, 0.0), trim_dc_step=0.0):
    """output_tones() of the model at trim_codes with the planted offsets plus offsets (V).

    trim_dc_step moves each input's offset with its trim code, as the trim
    pairs' own DC does.
    """
    phase_code, gain_code = trim_codes
    offset_i = OFFSET_I + trim_dc_step * (phase_code - MID) + offsets[0]
    offset_q = OFFSET_Q + trim_dc_step * (gain_code - MID) + offsets[1]
    out = model_output(t, F_LO, F_BB, g, phi, c=math.tan(PHASE_TABLE[phase_code]),
                       g_trim_db=GAIN_TABLE[gain_code], delay=delay,
                       offset_i=offset_i / AMPLITUDE, offset_q=offset_q / AMPLITUDE)
    # the model holds no other tones
    return output_tones(t, out, F_LO, F_BB, T0, harmonics=(1,), offsets=(-1, 0, 1))


def carrier_dbc(tones):
    return 20 * math.log10(abs(tones[(1, -1)]) / abs(tones[(1, 0)]))


def solve(tones, theta_b, with_image=True):
    image = tones[(1, 1)] if with_image else 0.0
    return null_offsets(tones[(1, 0)], tones[(1, -1)], theta_b, AMPLITUDE, image=image)


@pytest.mark.parametrize("g, phi_deg, delay, trim_codes", [
    (0.055, -2.1, 0.37e-9, (21, 10)),
    (-0.047, 1.9, 1.1e-9, (11, 21)),
    (0.055, -2.1, 0.37e-9, (MID, MID)),
])
def test_null_offsets_from_known_offsets(g, phi_deg, delay, trim_codes):
    t = uneven_time(12e-9, 1.5e-12, seed=7)
    phi = math.radians(phi_deg)
    theta_b = baseband_phase(t, delay)
    tones = carrier_run(t, g, phi, delay, trim_codes)
    raw = carrier_dbc(tones)
    assert 20 < raw < 35

    offsets = solve(tones, theta_b)
    assert offsets == pytest.approx((-OFFSET_I, -OFFSET_Q), abs=OFFSET_TOL)
    assert carrier_dbc(carrier_run(t, g, phi, delay, trim_codes, offsets)) > 100


def test_null_offsets_without_image_hold_once_trimmed():
    # the residual image (57 dBc) leaves 0.15 % of the offsets
    t = uneven_time(12e-9, 1.5e-12, seed=7)
    g, phi, delay, trim_codes = 0.055, math.radians(-2.1), 0.37e-9, (21, 10)
    tones = carrier_run(t, g, phi, delay, trim_codes)
    offsets = solve(tones, baseband_phase(t, delay), with_image=False)
    assert offsets == pytest.approx((-OFFSET_I, -OFFSET_Q), rel=0.005)
    assert carrier_dbc(carrier_run(t, g, phi, delay, trim_codes, offsets)) > 70


MISTAKES = {
    "factor of 2": lambda dci, dcq: (2 * dci, 2 * dcq),
    "I and Q swapped": lambda dci, dcq: (dcq, dci),
    "sign": lambda dci, dcq: (-dci, -dcq),
}


@pytest.mark.parametrize("mistake", MISTAKES)
def test_null_offsets_check_catches(mistake):
    t = uneven_time(12e-9, 1.5e-12, seed=7)
    g, phi, delay, trim_codes = 0.055, math.radians(-2.1), 0.37e-9, (21, 10)
    tones = carrier_run(t, g, phi, delay, trim_codes)
    wrong = MISTAKES[mistake](*solve(tones, baseband_phase(t, delay)))
    assert wrong != pytest.approx((-OFFSET_I, -OFFSET_Q), abs=OFFSET_TOL)
    assert carrier_dbc(carrier_run(t, g, phi, delay, trim_codes, wrong)) < carrier_dbc(tones) + 3


@pytest.mark.parametrize("error, at_most_db", [(math.pi, -5.9), ("sign", 6)])
def test_null_offsets_need_the_baseband_phase_against_dc(error, at_most_db):
    # a polarity flip in theta_b doubles the carrier, a delay of the wrong sign leaves most of it
    t = uneven_time(12e-9, 1.5e-12, seed=7)
    g, phi, delay, trim_codes = 0.055, math.radians(-2.1), 0.37e-9, (21, 10)
    theta_b = baseband_phase(t, delay)
    wrong_phase = -theta_b if error == "sign" else theta_b + error
    tones = carrier_run(t, g, phi, delay, trim_codes)
    offsets = solve(tones, wrong_phase)
    nulled = carrier_dbc(carrier_run(t, g, phi, delay, trim_codes, offsets))
    assert nulled < carrier_dbc(tones) + at_most_db


def test_offsets_solved_at_mid_codes_miss_the_chosen_codes():
    # the trim pairs' DC moves 0.2 mV a code, and the untrimmed axes are phi/2 off
    t = uneven_time(12e-9, 1.5e-12, seed=7)
    g, phi, delay, trim_codes = 0.055, math.radians(-2.1), 0.37e-9, (21, 10)
    theta_b = baseband_phase(t, delay)
    untrimmed = carrier_run(t, g, phi, delay, (MID, MID), trim_dc_step=TRIM_DC_STEP)
    confirming = carrier_run(t, g, phi, delay, trim_codes, trim_dc_step=TRIM_DC_STEP)
    from_untrimmed = solve(untrimmed, theta_b, with_image=False)
    from_confirming = solve(confirming, theta_b)

    def nulled(offsets):
        return carrier_dbc(carrier_run(t, g, phi, delay, trim_codes, offsets,
                                       trim_dc_step=TRIM_DC_STEP))

    assert nulled(from_untrimmed) < carrier_dbc(confirming) + 20
    assert nulled(from_confirming) > 100
    assert from_confirming == pytest.approx((-OFFSET_I - TRIM_DC_STEP * 5,
                                             -OFFSET_Q + TRIM_DC_STEP * 6), abs=OFFSET_TOL)


@pytest.mark.parametrize("carrier, wanted, theta_b, amplitude, image, message", [
    (0.01, 0.0, 0.0, 0.15, 0.0, "wanted sideband W is zero"),
    (0.01, 0.5, 0.0, 0.15, 0.5j, "not above the image"),
    (complex("nan"), 0.5, 0.0, 0.15, 0.0, "carrier .* not finite"),
    (0.01, float("inf"), 0.0, 0.15, 0.0, "wanted .* not finite"),
    (0.01, 0.5, float("nan"), 0.15, 0.0, "theta_b .* not finite"),
    (0.01, 0.5, 0.0, float("nan"), 0.0, "amplitude .* not finite"),
    (0.01, 0.5, 0.0, 0.0, 0.0, "must be positive"),
    (0.01, 0.5, 0.0, -0.15, 0.0, "must be positive"),
    (0.01, 0.5, 0.3j, 0.15, 0.0, "theta_b .* must be real"),
    (None, 0.5, 0.0, 0.15, 0.0, "not a number"),
    (0.01, "0.5", 0.0, 0.15, 0.0, "not a number"),
    (0.01, 0.5, True, 0.15, 0.0, "not a number"),
])
def test_null_offsets_rejects(carrier, wanted, theta_b, amplitude, image, message):
    with pytest.raises(ValueError, match=message):
        null_offsets(carrier, wanted, theta_b, amplitude, image=image)


# -----------------------------------------------------------------------------
# Code-step tables
# -----------------------------------------------------------------------------

# replica transfers: I path 0.75 V/V behind 17 deg, phase injection tan(table)
MAIN     = 0.75 * np.exp(-0.3j)
INJECTED = MAIN * np.tan(PHASE_TABLE)


@pytest.mark.parametrize("leak", [0.0993, -0.0993])
def test_phase_table_takes_its_zero_from_mid_codes(leak):
    # tt seed 3 read +0.0955 and +0.1031 at codes 15 and 16: a 5.7 deg offset
    table = phase_table(INJECTED + MAIN * leak, MAIN)
    assert table == pytest.approx(PHASE_TABLE, abs=1e-12)
    assert np.degrees(table[16]) == pytest.approx(0.2, abs=1e-9)


def test_phase_table_keeps_the_sign_of_the_injection():
    table = phase_table(-INJECTED, MAIN)
    assert table == pytest.approx(-PHASE_TABLE, abs=1e-12)


def test_printed_phase_ignores_the_replica_leak():
    # true error 6 deg, measured at mid codes through the real DAC
    t = uneven_time(20e-9, 1.5e-12, seed=5)
    g, phi, delay = 0.02, math.radians(6.0), 0.37e-9
    mid = model_output(t, F_LO, F_BB, g, phi, c=math.tan(PHASE_TABLE[MID]),
                       g_trim_db=GAIN_TABLE[MID], delay=delay)
    _, wanted, image = sideband_suppression(t, mid, F_LO, F_BB, T0)
    g_mid, phi_mid = imbalance(wanted, image, baseband_phase(t, delay))
    table = phase_table(INJECTED + MAIN * 0.0993, MAIN)
    result = codes(g_mid, phi_mid, table, GAIN_TABLE, measured_at=(MID, MID))
    assert result.phi_deg == pytest.approx(6.0, abs=0.05)


def test_gain_table_against_mid_codes():
    q_path = 0.7 * 1.08 * 10 ** (GAIN_TABLE / 20) * np.exp(0.2j)
    table = gain_table(q_path)
    assert table == pytest.approx(GAIN_TABLE, abs=1e-4)
    assert table[0] < 0 < table[31]


@pytest.mark.parametrize("injected, main, message", [
    (INJECTED[:31], MAIN, "injected must hold 32"),
    (np.append(INJECTED[:31], np.nan), MAIN, "injected must hold 32"),
    (INJECTED, 0.0, "main transfer"),
])
def test_phase_table_rejects(injected, main, message):
    with pytest.raises(ValueError, match=message):
        phase_table(injected, main)


@pytest.mark.parametrize("q_path, message", [
    (np.ones(30), "q_path must hold 32"),
    (np.zeros(32), "codes 15 and 16 pass no Q signal"),
])
def test_gain_table_rejects(q_path, message):
    with pytest.raises(ValueError, match=message):
        gain_table(q_path)


def test_partial_transfers_give_partial_tables():
    q_path = 0.7 * 1.08 * 10 ** (GAIN_TABLE / 20) * np.exp(0.2j)
    measured = (0, 15, 16, 21, 31)
    phase = phase_table({code: INJECTED[code] + MAIN * 0.0993 for code in measured}, MAIN)
    gain = gain_table({code: q_path[code] for code in measured})
    assert sorted(phase) == sorted(gain) == list(measured)
    codes_in = list(measured)
    assert [phase[code] for code in measured] == pytest.approx(PHASE_TABLE[codes_in], abs=1e-12)
    assert [gain[code] for code in measured] == pytest.approx(GAIN_TABLE[codes_in], abs=1e-4)


@pytest.mark.parametrize("transfers, message", [
    ({0: 0.1, 16: 0.2, 31: 0.3}, "codes 15 and 16"),
    ({15: 0.1, 16: 0.2, 40: 0.3}, "not a code"),
    ({15: 0.1, 16: complex("nan")}, "not finite"),
    ({15: 0.1, 16: None}, "not a number"),
    ({15: 0.1, 16: "0.2"}, "not a number"),
])
def test_partial_transfers_reject(transfers, message):
    with pytest.raises(ValueError, match=message):
        phase_table(transfers, MAIN)
    with pytest.raises(ValueError, match=message):
        gain_table(transfers)
