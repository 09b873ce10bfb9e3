# =============================================================================
# model.py : parameters of the Verilog-A model from block runs
# =============================================================================

import re

import numpy as np

from roamix.measure import tone_fit

RAPP_STEPS    = 60
RAPP_SMOOTH   = (0.5, 20.0)
RAPP_VSAT_MAX = 1e3

CODE_COUNT = 32
CODE_LINE  = re.compile(r"code\s+(\S+):\s+phase\s+(\S+)\s+deg,\s+gain\s+(\S+)\s+dB\s*$")


# -----------------------------------------------------------------------------
# LO at the quads
# -----------------------------------------------------------------------------

def harmonics(t, x, f, t_stop, periods, count):
    """Return (dc, phasors) of harmonics 1 to count of f over the last periods before t_stop."""
    if count < 1 or periods < 1:
        raise ValueError("count and periods must be at least 1")
    duration = periods / f
    return tone_fit(t, x, [k * f for k in range(1, count + 1)], t_stop - duration, duration)


def thevenin(voltage, current, resistance):
    """Open-circuit phasors of a source of the given resistance.

    voltage and current are the phasors at the loaded node and of the current
    flowing into the load, so the source gives voltage + resistance * current.
    """
    voltage = np.asarray(voltage, dtype=complex)
    current = np.asarray(current, dtype=complex)
    if voltage.shape != current.shape:
        raise ValueError("voltage and current phasors differ in number")
    if not resistance > 0:
        raise ValueError(f"source resistance {resistance} must be positive")
    return voltage + resistance * current


def source_expression(dc, phasors, f):
    """ngspice B-source expression: dc + sum of |a| cos(2 pi k f t + arg a)."""
    terms = [f"{dc:.6g}"]
    for k, value in enumerate(phasors, start=1):
        terms.append(f"{abs(value):.6g} * cos({2 * np.pi * k * f:.9g} * time "
                     f"+ {np.angle(value):.6f})")
    return " + ".join(terms)


# -----------------------------------------------------------------------------
# Modulator equations
# -----------------------------------------------------------------------------

def sidebands(c, k, phi):
    """Wanted and image phasors for a unit I/Q tone through the model's equations.

    The output is (I + c Q) cos(wt) + k Q sin(wt + phi) with I = cos(wbb t)
    and Q = sin(wbb t). The wanted tone lies at f_lo - f_bb.
    """
    rotated = k * np.exp(1j * phi)
    return (1 + 1j * c + rotated) / 2, (1 - 1j * c - rotated) / 2


def rapp(x, gain, vsat, smooth):
    """Output envelope of a Rapp stage for the input envelope x."""
    x = np.asarray(x, dtype=float)
    linear = gain * x
    return linear / (1 + (linear / vsat) ** (2 * smooth)) ** (1 / (2 * smooth))


def rapp_fit(drives, outputs):
    """Return (gain, vsat, smooth) of the Rapp curve through three or more points.

    The smallest drive sets the start of the gain. The fit is a damped
    Gauss-Newton in the logarithms of the three parameters, bounded by a
    fixed number of steps. A curve that shows no compression gives a vsat at
    RAPP_VSAT_MAX; one that grows faster than linear raises.
    """
    drives = np.asarray(drives, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if drives.ndim != 1 or drives.shape != outputs.shape or drives.size < 3:
        raise ValueError("need three or more drive and output pairs")
    if not (np.all(np.isfinite(drives)) and np.all(np.isfinite(outputs))
            and np.all(drives > 0) and np.all(outputs > 0)):
        raise ValueError("drives and outputs must be finite and positive")
    order = np.argsort(drives)
    drives, outputs = drives[order], outputs[order]
    gains = outputs / drives
    if np.any(np.diff(gains) > 1e-6 * gains[0]):
        raise ValueError("gain rises with drive, which a Rapp curve cannot follow")

    def residual(p):
        gain, vsat, smooth = np.exp(p)
        return np.log(rapp(drives, gain, vsat, smooth) / outputs)

    # start: the small-signal gain a little above the smallest drive's
    start = np.log([gains[0] * 1.001, max(outputs[-1] * 1.5, 1e-12), 2.0])
    p = start
    lam = 1e-3
    cost = np.sum(residual(p) ** 2)
    for _ in range(RAPP_STEPS):
        r = residual(p)
        jac = np.empty((drives.size, 3))
        for i in range(3):
            shifted = p.copy()
            shifted[i] += 1e-6
            jac[:, i] = (residual(shifted) - r) / 1e-6
        step = np.linalg.solve(jac.T @ jac + lam * np.eye(3), -jac.T @ r)
        trial = _bounded(p + step)
        trial_cost = np.sum(residual(trial) ** 2)
        if trial_cost < cost:
            p, cost, lam = trial, trial_cost, lam / 3
        else:
            lam *= 4
    gain, vsat, smooth = np.exp(p)
    return float(gain), float(vsat), float(smooth)


def _bounded(p):
    low = np.log([1e-12, 1e-6, RAPP_SMOOTH[0]])
    high = np.log([1e12, RAPP_VSAT_MAX, RAPP_SMOOTH[1]])
    return np.clip(p, low, high)


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def op1db(output_dbm, input_db):
    """Output level (dBm) where the gain has fallen 1 dB below its small-signal value.

    input_db and output_dbm follow the drive upwards; the first point sets
    the small-signal gain. The crossing is interpolated linearly in the gain
    drop. A sweep that never compresses by 1 dB raises.
    """
    output_dbm = np.asarray(output_dbm, dtype=float)
    input_db = np.asarray(input_db, dtype=float)
    if output_dbm.ndim != 1 or output_dbm.shape != input_db.shape or output_dbm.size < 2:
        raise ValueError("need two or more input and output levels of equal number")
    if not (np.all(np.isfinite(output_dbm)) and np.all(np.isfinite(input_db))):
        raise ValueError("levels must be finite")
    if np.any(np.diff(input_db) <= 0):
        raise ValueError("input levels must rise")
    drop = (output_dbm[0] - input_db[0]) - (output_dbm - input_db)
    beyond = np.nonzero(drop >= 1)[0]
    if beyond.size == 0:
        raise ValueError(f"the gain falls by only {drop.max():.3f} dB over the sweep")
    i = beyond[0]
    share = (1 - drop[i - 1]) / (drop[i] - drop[i - 1])
    return float(output_dbm[i - 1] + share * (output_dbm[i] - output_dbm[i - 1]))


def read_parameters(text, names):
    """Model parameters from "model parameter NAME VALUE ..." lines of a model bench log."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[:2] == ["model", "parameter"]:
            if words[2] in found:
                raise ValueError(f"model parameter {words[2]} given twice")
            try:
                found[words[2]] = float(words[3])
            except ValueError:
                raise ValueError(f"unreadable model parameter line: {line!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("model parameters missing: " + ", ".join(missing))
    return {name: found[name] for name in names}


def read_code_tables(text):
    """(phase_deg, gain_db) arrays of all 32 codes from "code K: phase P deg, gain G dB" lines.

    These are the lines the trim-step bench prints for its replica. Every
    code must appear exactly once with finite values.
    """
    phase, gain = {}, {}
    for line in text.splitlines():
        if not line.startswith("code "):
            continue
        match = CODE_LINE.match(line.strip())
        if not match:
            raise ValueError(f"unreadable code line: {line!r}")
        try:
            code = int(match.group(1))
            values = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise ValueError(f"unreadable code line: {line!r}") from None
        if not 0 <= code < CODE_COUNT:
            raise ValueError(f"code {code} lies outside 0 to {CODE_COUNT - 1}")
        if code in phase:
            raise ValueError(f"code {code} given twice")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"code {code} holds a value that is not finite")
        phase[code], gain[code] = values
    missing = [code for code in range(CODE_COUNT) if code not in phase]
    if missing:
        raise ValueError("codes missing: " + " ".join(map(str, missing)))
    return (np.array([phase[code] for code in range(CODE_COUNT)]),
            np.array([gain[code] for code in range(CODE_COUNT)]))
