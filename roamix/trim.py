# =============================================================================
# trim.py
# I/Q imbalance estimate and trim code choice
# =============================================================================

import numbers
from dataclasses import dataclass

import numpy as np

CODE_COUNT = 32


@dataclass(frozen=True)
class TrimResult:
    g: float
    phi_deg: float
    phase_code: int
    gain_code: int
    at_end: bool


# -----------------------------------------------------------------------------
# Imbalance
# -----------------------------------------------------------------------------

def imbalance(W, S, theta_b):
    """Return (g, phi_rad), where (1 + g) exp(j phi) is the Q path over the I path.

    theta_b is the baseband phase at the mixers as phasor() reports it for
    I = cos(2 pi f_bb t + theta_b), so a baseband delay tau gives
    theta_b = -2 pi f_bb tau. With that sign r = (S / W) exp(-2j theta_b)
    and (1 + g) exp(j phi) = (1 - r) / (1 + r).
    """
    if W == 0:
        raise ValueError("wanted sideband W is zero")
    r = S / W * np.exp(-2j * theta_b)
    if r == -1:
        raise ValueError("S / W = -exp(2j theta_b) has no finite imbalance")
    ratio = (1 - r) / (1 + r)
    return float(abs(ratio) - 1), float(np.angle(ratio))


# -----------------------------------------------------------------------------
# Carrier null
# -----------------------------------------------------------------------------

def null_offsets(carrier, wanted, theta_b, amplitude, image=0.0):
    """Differential DC offsets (dci, dcq) in volts that null the carrier of one run.

    carrier, wanted and image are the output_tones() phasors at f_lo,
    f_lo - f_bb and f_lo + f_bb, theta_b is the baseband phase as
    imbalance() takes it and amplitude A the peak differential baseband (V).
    A DC level x (V) on the I input gives x G_I at f_lo and one on Q gives
    x G_Q. With I = cos and Q = sin, as in model_output(), the sidebands are
    W = A (G_I + j G_Q) / 2 exp(-j theta_b) and
    S = A (G_I - j G_Q) / 2 exp(j theta_b),
    so with the image at zero G_Q = -j G_I and the carrier is
    G_I (o_I - j o_Q). The image, where it is given, makes the solution
    exact for any imbalance. The result is (-o_I, -o_Q).

    theta_b must be the baseband phase against DC. A baseband phase that
    carries a polarity flip leaves the imbalance unchanged but doubles the
    carrier.
    """
    inputs = {"carrier": carrier, "wanted": wanted, "image": image, "theta_b": theta_b,
              "amplitude": amplitude}
    for name, value in inputs.items():
        if not isinstance(value, numbers.Number) or isinstance(value, bool):
            raise ValueError(f"{name} holds {value!r}, not a number")
        if not np.isfinite(value):
            raise ValueError(f"{name} ({value}) is not finite")
    for name in ("theta_b", "amplitude"):
        if not isinstance(inputs[name], numbers.Real):
            raise ValueError(f"{name} ({inputs[name]}) must be real")
    if not amplitude > 0:
        raise ValueError(f"baseband amplitude {amplitude} must be positive")
    if wanted == 0:
        raise ValueError("wanted sideband W is zero")
    if not abs(image) < abs(wanted):
        raise ValueError(f"the wanted sideband ({abs(wanted):.4g}) is not above "
                         f"the image ({abs(image):.4g})")

    theta_b, amplitude = float(theta_b), float(amplitude)
    lower = 2 * wanted * np.exp(1j * theta_b) / amplitude
    upper = 2 * image * np.exp(-1j * theta_b) / amplitude
    gain_i = (lower + upper) / 2
    gain_q = (lower - upper) / 2j
    matrix = np.array([[gain_i.real, gain_q.real], [gain_i.imag, gain_q.imag]])
    dci, dcq = np.linalg.solve(matrix, [-np.real(carrier), -np.imag(carrier)])
    return float(dci), float(dcq)


# -----------------------------------------------------------------------------
# Code choice
# -----------------------------------------------------------------------------

class CodesNeeded(ValueError):
    """A partial table cannot settle the choice until these codes are measured."""

    def __init__(self, phase, gain):
        self.phase = sorted(phase)
        self.gain = sorted(gain)
        super().__init__(f"measure phase codes {self.phase} and gain codes {self.gain} "
                         "before choosing")


def codes(g, phi, phase_table, gain_table, measured_at=None):
    """Choose the phase and gain trim codes that cancel g and phi.

    phase_table[k] (rad) and gain_table[k] (dB) are the corrections that
    code k applies, as measured by the code-step sweep. Phase code k is
    taken to add j tan(phase_table[k]) to (1 + g) exp(j phi), and gain code
    k to scale the Q path by gain_table[k] dB. The nearest table entries to
    the needed -phi and -20 log10((1 + g) cos phi) are chosen.

    A table is either 32 values, one per code, or a dict that holds only
    the measured codes. A partial table must be strictly monotone over its
    codes and is taken to be monotone between them, so its nearest code
    stands only when both of its neighbours are measured. Otherwise
    CodesNeeded lists the codes around the one that linear interpolation
    of the measured entries predicts, or once those are measured, the
    missing neighbours.

    If g and phi were measured with codes applied, pass them as
    measured_at = (phase_code, gain_code) so that those codes' own
    corrections are removed first. No code is zero (code 16 is one unit),
    so mid scale must be passed too. The result holds the imbalance
    without trim, and at_end is set when either code is 0 or 31.
    """
    phase_table = _table(phase_table, "phase_table")
    gain_table = _table(gain_table, "gain_table")
    path = (1 + g) * np.exp(1j * phi)
    if measured_at is not None:
        phase_code, gain_code = measured_at
        if not all(0 <= code < CODE_COUNT for code in (phase_code, gain_code)):
            raise ValueError(f"measured_at codes {measured_at} lie outside 0 to 31")
        if phase_code not in phase_table or gain_code not in gain_table:
            raise ValueError(f"measured_at codes {measured_at} are not in the tables")
        path = (path - 1j * np.tan(phase_table[phase_code])) / 10 ** (gain_table[gain_code] / 20)
    if not path.real > 0:
        raise ValueError(f"Q path {path:.4f} relative to I is beyond trim")

    g_raw = abs(path) - 1
    phi_raw = np.angle(path)
    phase_need = -phi_raw
    gain_need_db = -20 * np.log10((1 + g_raw) * np.cos(phi_raw))
    phase_code, phase_missing = _nearest(phase_table, phase_need)
    gain_code, gain_missing = _nearest(gain_table, gain_need_db)
    if phase_missing or gain_missing:
        raise CodesNeeded(phase_missing, gain_missing)
    ends = (0, CODE_COUNT - 1)
    return TrimResult(g=float(g_raw), phi_deg=float(np.degrees(phi_raw)),
                      phase_code=phase_code, gain_code=gain_code,
                      at_end=phase_code in ends or gain_code in ends)


def _nearest(table, need):
    """Nearest measured code to need, and the codes still missing to trust it."""
    measured = sorted(table)
    # ties go to the lower code, as argmin over a whole table does
    code = min(measured, key=lambda k: abs(table[k] - need))
    neighbours = {k for k in (code - 1, code + 1) if 0 <= k < CODE_COUNT}
    if neighbours <= set(table):
        return code, set()

    values = np.array([table[k] for k in measured])
    if values[-1] < values[0]:
        values, measured = values[::-1], measured[::-1]
    predicted = int(round(float(np.interp(need, values, measured))))
    around = {k for k in range(predicted - 1, predicted + 2) if 0 <= k < CODE_COUNT}
    return code, (around - set(table)) or (neighbours - set(table))


def _table(values, name):
    """{code: value} from a whole table of 32 or from a dict of measured codes."""
    if isinstance(values, dict):
        if not values:
            raise ValueError(f"{name} holds no code")
        _check_codes(values, name)
        table = {}
        for code, value in values.items():
            if not isinstance(value, numbers.Real) or isinstance(value, bool):
                raise ValueError(f"{name} code {code} holds {value!r}, not a number")
            table[int(code)] = float(value)
        if not np.all(np.isfinite(list(table.values()))):
            raise ValueError(f"{name} holds a value that is not finite")
        steps = np.diff([table[code] for code in sorted(table)])
        if len(table) < CODE_COUNT and not (np.all(steps > 0) or np.all(steps < 0)):
            raise ValueError(f"{name} is partial and not strictly monotone over its codes")
        return table
    values = np.asarray(values, dtype=float)
    if values.shape != (CODE_COUNT,) or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must hold {CODE_COUNT} finite values, one per code")
    return dict(enumerate(values.tolist()))


def _check_codes(codes_in, name):
    bad = [code for code in codes_in if not isinstance(code, (int, np.integer))
           or isinstance(code, bool) or not 0 <= code < CODE_COUNT]
    if bad:
        raise ValueError(f"{name} code {bad[0]!r} is not a code from 0 to 31")


# -----------------------------------------------------------------------------
# Code-step tables
# -----------------------------------------------------------------------------

def phase_table(injected, main):
    """Phase code table (rad) from the replica's transfers to the output.

    injected[k] is mixer I's transfer from the Q baseband at phase code k,
    with mixer Q's quad held balanced, and main is its transfer from the I
    baseband. The replica's own mismatch leaks some Q baseband even so.
    Codes 15 and 16 inject -1 and +1 units, so the mean of their ratios is
    that leak, and it is taken out before the arctangent. A dict of the
    measured codes gives a dict, and must hold codes 15 and 16.
    """
    measured, injected, whole = _transfers(injected, "injected")
    if not (np.isfinite(main) and main != 0):
        raise ValueError(f"main transfer {main} must be finite and non-zero")
    ratio = np.real(injected / main)
    zero = (ratio[measured.index(15)] + ratio[measured.index(16)]) / 2
    table = np.arctan(ratio - zero)
    return table if whole else dict(zip(measured, table.tolist()))


def gain_table(q_path):
    """Gain code table (dB): the Q path at each gain code against the mean of codes 15 and 16."""
    measured, q_path, whole = _transfers(q_path, "q_path")
    reference = (q_path[measured.index(15)] + q_path[measured.index(16)]) / 2
    if reference == 0:
        raise ValueError("codes 15 and 16 pass no Q signal")
    table = 20 * np.log10(np.abs(q_path / reference))
    return table if whole else dict(zip(measured, table.tolist()))


def _transfers(values, name):
    """(codes, transfers, whole) from 32 transfers or from a dict of measured codes."""
    if not isinstance(values, dict):
        values = np.asarray(values, dtype=complex)
        if values.shape != (CODE_COUNT,) or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} must hold {CODE_COUNT} finite transfers, one per code")
        return list(range(CODE_COUNT)), values, True

    _check_codes(values, name)
    if not {15, 16} <= set(values):
        raise ValueError(f"{name} must hold codes 15 and 16, which set its zero")
    measured = sorted(int(code) for code in values)
    bad = [values[code] for code in measured if not isinstance(values[code], numbers.Number)
           or isinstance(values[code], bool)]
    if bad:
        raise ValueError(f"{name} holds {bad[0]!r}, not a number")
    transfers = np.array([complex(values[code]) for code in measured])
    if not np.all(np.isfinite(transfers)):
        raise ValueError(f"{name} holds a transfer that is not finite")
    return measured, transfers, False


# -----------------------------------------------------------------------------
# Signal model
# -----------------------------------------------------------------------------

def model_output(t, f_lo, f_bb, g, phi, c=0.0, g_trim_db=0.0, delay=0.0, offset_i=0.0,
                 offset_q=0.0):
    """Modulator output (I + c Q) cos(w t) + k (1 + g) Q sin(w t + phi).

    I = cos(w_bb (t - delay)) + offset_i, Q = sin(w_bb (t - delay)) + offset_q
    and k = 10^(g_trim_db / 20). The offsets are DC at the baseband inputs
    in units of the baseband amplitude, so the trim takes them as it takes
    the tone. The injection c is taken ahead of the gain trim, so it is not
    scaled by k.
    """
    t = np.asarray(t, dtype=float)
    baseband = 2 * np.pi * f_bb * (t - delay)
    carrier = 2 * np.pi * f_lo * t
    i_path = np.cos(baseband) + offset_i
    q_path = np.sin(baseband) + offset_q
    gain = 10 ** (g_trim_db / 20) * (1 + g)
    return (i_path + c * q_path) * np.cos(carrier) + gain * q_path * np.sin(carrier + phi)
