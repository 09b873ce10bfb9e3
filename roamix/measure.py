# =============================================================================
# measure.py
# Tone, envelope, stress and compression measurements
# =============================================================================

import numpy as np

SETTLE_FINAL_FRACTION = 0.1
WINDOW_SLACK          = 1e-9
FIT_RCOND             = 0.01


# -----------------------------------------------------------------------------
# Tones
# -----------------------------------------------------------------------------

def phasor(t, x, freq, t0, duration):
    """Complex peak amplitude of the tone at exactly freq over [t0, t0 + duration].

    x = A cos(2 pi freq t + p) gives A exp(j p), with t the absolute time,
    so the phase does not depend on where the window starts. The integral
    is taken by the trapezoid rule on the simulator's own time points, and
    the window edges are placed by linear interpolation. A DC level is
    removed before the transform. The window should hold a whole number of
    periods of every other tone that must not leak in.
    """
    if freq <= 0 or duration <= 0:
        raise ValueError(f"freq ({freq}) and duration ({duration}) must be positive")
    times, values = _window(t, x, t0, duration)
    t0, t1 = times[0], times[-1]

    steps = np.diff(times)
    if steps.max() > 0.5 / freq:
        raise ValueError(f"time step {steps.max():.3e} s is over half a period of "
                         f"{freq:.6e} Hz in the window")
    # Remove DC first. A bias level does not cancel over 85.5 cycles of
    # f_lo - f_bb and would leak into S. The Hann weighting keeps the tones
    # themselves out of the DC estimate, which a plain mean would not.
    hann = 1 - np.cos(2 * np.pi * (times - t0) / (t1 - t0))
    level = _trapezoid(hann * values, steps) / _trapezoid(hann, steps)
    integrand = (values - level) * np.exp(-2j * np.pi * freq * times)
    return 2 * _trapezoid(integrand, steps) / (t1 - t0)


def _trapezoid(values, steps):
    return np.sum(steps * (values[1:] + values[:-1])) / 2


def sideband_suppression(t, x, f_lo, f_bb, t0, periods=2):
    """Return (suppression_dbc, W, S) of a single-sideband output.

    W is the wanted lower sideband at f_lo - f_bb and S the image at
    f_lo + f_bb, both measured over a whole number of baseband periods from
    t0. Two periods make every tone at f_lo + k f_bb orthogonal to the
    others and to their negative-frequency images when f_lo / f_bb is 43.75.
    """
    duration = periods / f_bb
    wanted = phasor(t, x, f_lo - f_bb, t0, duration)
    image = phasor(t, x, f_lo + f_bb, t0, duration)
    if wanted == 0:
        raise ValueError("no wanted sideband at f_lo - f_bb")
    with np.errstate(divide="ignore"):
        suppression = 20 * np.log10(abs(wanted) / abs(image))
    return float(suppression), wanted, image


def tone_fit(t, x, freqs, t0, duration):
    """Return (dc, phasors) of a joint least-squares fit of DC and every tone in freqs.

    Each phasor follows phasor(): A cos(2 pi f t + p) gives A exp(j p) with t
    the absolute time. A real tone carries its negative-frequency image, so
    fitting a cosine and a sine at each frequency separates the tones even
    where the window holds no whole number of their periods. Samples are
    weighted by the trapezoid rule on the simulator's own time points, with
    the window edges placed by linear interpolation. Every tone of the
    signal that is not in freqs still leaks in.
    """
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size == 0 or not np.all(np.isfinite(freqs) & (freqs > 0)):
        raise ValueError("freqs must be a non-empty list of positive frequencies")
    if np.unique(freqs).size != freqs.size:
        raise ValueError("freqs holds a frequency twice")
    times, values = _window(t, x, t0, duration)
    steps = np.diff(times)
    if steps.max() > 0.5 / freqs.max():
        raise ValueError(f"time step {steps.max():.3e} s is over half a period of "
                         f"{freqs.max():.6e} Hz in the window")

    weights = np.zeros(times.size)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    angle = 2 * np.pi * np.outer(times - times[0], freqs)
    basis = np.hstack([np.ones((times.size, 1)), np.cos(angle), np.sin(angle)])
    root = np.sqrt(weights)[:, None]
    # a singular value under 1 % of the largest: two tones too close for the window
    solution, _, rank, _ = np.linalg.lstsq(root * basis, root[:, 0] * values, rcond=FIT_RCOND)
    if rank < basis.shape[1]:
        raise ValueError(f"the tones cannot be told apart in {duration:.4e} s "
                         f"(rank {rank} of {basis.shape[1]})")

    cosine, sine = solution[1:freqs.size + 1], solution[freqs.size + 1:]
    phasors = (cosine - 1j * sine) * np.exp(-2j * np.pi * freqs * times[0])
    return float(solution[0]), phasors


HARMONICS = (0, 1, 2, 3, 4, 5, 6, 7, 8)
OFFSETS   = range(-4, 5)


def output_tones(t, x, f_lo, f_bb, t0, periods=1, harmonics=HARMONICS, offsets=OFFSETS):
    """Phasors of every tone at n f_lo + k f_bb in one joint fit, keyed (n, k).

    The fit holds DC and the tones for n in harmonics and k in offsets, with
    n = 0 giving the baseband tones k f_bb for k > 0. Over one baseband
    period every tone but those at 5 f_lo lies a non-integer number of cycles
    from the image, so a plain transform would leak it there. 2 f_lo (the
    clock) and 4 f_lo reach -20 dBc with mismatch. Leaving out the baseband,
    5 f_lo, 6 f_lo and 8 f_lo tones widened the spread of the image over the
    window starts of long runs by 2 to 4 dB.
    """
    offsets = list(offsets)
    if 1 not in harmonics or not {-1, 1} <= set(offsets):
        raise ValueError("the fit must hold the wanted tone and the image")
    tones = [(n, k) for n in harmonics for k in offsets if n > 0 or k > 0]
    if any(n * f_lo + k * f_bb <= 0 for n, k in tones):
        raise ValueError("a tone of the fit lies at zero or negative frequency")
    _, phasors = tone_fit(t, x, [n * f_lo + k * f_bb for n, k in tones], t0, periods / f_bb)
    return {tone: complex(value) for tone, value in zip(tones, phasors)}


def sideband_fit(t, x, f_lo, f_bb, t0, periods=1, harmonics=HARMONICS, offsets=OFFSETS):
    """Return (suppression_dbc, W, S) as sideband_suppression() does, from output_tones()."""
    tones = output_tones(t, x, f_lo, f_bb, t0, periods, harmonics, offsets)
    wanted, image = tones[(1, -1)], tones[(1, 1)]
    if wanted == 0:
        raise ValueError("no wanted sideband at f_lo - f_bb")
    with np.errstate(divide="ignore"):
        suppression = 20 * np.log10(abs(wanted) / abs(image))
    return float(suppression), wanted, image


# -----------------------------------------------------------------------------
# Settling floor of a suppression reading
# -----------------------------------------------------------------------------

# An error vector this far under a tone moves its reading by at most 0.5 dB.
FLOOR_MARGIN_DB = 24.6


def settling_error_dbc(starts, ratios, read_start, min_windows=2):
    """Spread of S / W over the windows from read_start on, in dB against the wanted tone.

    The spread is the largest distance between two of those ratios, so a
    reading from read_start lies within it of every later one. At least
    min_windows windows must start at or after read_start.
    """
    starts = np.asarray(starts, dtype=float)
    ratios = np.asarray(ratios, dtype=complex)
    if starts.ndim != 1 or starts.shape != ratios.shape:
        raise ValueError("starts and ratios must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(ratios))):
        raise ValueError("starts or ratios hold a value that is not finite")
    later = ratios[starts >= read_start]
    if later.size < max(2, min_windows):
        raise ValueError(f"{later.size} windows start at or after {read_start:.4e} s, "
                         f"{max(2, min_windows)} needed")
    spread = np.abs(later[:, None] - later[None, :]).max()
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(spread))


def floor_dbc(error_dbc):
    """Highest suppression that an error of error_dbc leaves good to 0.5 dB."""
    return -error_dbc - FLOOR_MARGIN_DB


def earliest_read_start(starts, runs, limit_dbc, min_windows=2):
    """Earliest window start whose settling error keeps limit_dbc good to 0.5 dB in every run.

    runs holds one array of S / W ratios per run, each read at starts.
    Returns (read_start, worst_error_dbc) with the worst run's error there.
    """
    if not runs:
        raise ValueError("no runs given")
    starts = np.asarray(starts, dtype=float)
    bound = -(limit_dbc + FLOOR_MARGIN_DB)
    for start in np.sort(starts):
        if np.count_nonzero(starts >= start) < max(2, min_windows):
            break
        worst = max(settling_error_dbc(starts, ratios, start, min_windows) for ratios in runs)
        if worst <= bound:
            return float(start), worst
    raise ValueError(f"no read start keeps the settling error under {bound:.1f} dBc "
                     f"with {min_windows} windows after it")


def _window(t, x, t0, duration):
    """Samples from t0 to t0 + duration with both edges interpolated."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 2:
        raise ValueError("t and x must be 1-D arrays of equal length, at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError("t or x holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase")
    if duration <= 0:
        raise ValueError(f"duration ({duration}) must be positive")
    t1 = t0 + duration
    slack = WINDOW_SLACK * duration
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise ValueError(f"window {t0:.6e} to {t1:.6e} s lies outside the data "
                         f"({t[0]:.6e} to {t[-1]:.6e} s)")
    t0, t1 = max(t0, t[0]), min(t1, t[-1])
    first, last = np.searchsorted(t, [t0, t1], side="right")
    inside = slice(first, last)
    if last > first and t[last - 1] == t1:
        inside = slice(first, last - 1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    return times, values


# -----------------------------------------------------------------------------
# Envelope and wake-up
# -----------------------------------------------------------------------------

def cycle_envelope(t, x, freq, t_start, t_stop):
    """Amplitude of the tone at freq in each whole period from t_start to t_stop.

    Each amplitude is the DFT magnitude over one period (see phasor), and
    t_mid is the middle of that period. A part period at the end is dropped.
    """
    period = 1.0 / freq
    count = int(np.floor((t_stop - t_start) / period * (1 + WINDOW_SLACK)))
    if count < 1:
        raise ValueError(f"{t_start:.6e} to {t_stop:.6e} s holds no whole period "
                         f"of {freq:.6e} Hz")
    starts = t_start + period * np.arange(count)
    amplitude = np.array([abs(phasor(t, x, freq, start, period)) for start in starts])
    return starts + period / 2, amplitude


def wake_time(t_mid, amplitude, t_release, final=None, tol_db=1.0):
    """Time after t_release at which the envelope enters and stays within tol_db of final.

    final defaults to the mean of the last 10 % of the envelope. The
    result is taken at the first point of the last run within limits, so
    it can be late by up to one envelope step.
    """
    t_mid = np.asarray(t_mid, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if t_mid.size == 0 or t_mid.shape != amplitude.shape:
        raise ValueError("the envelope is empty or its arrays differ in length")
    tail = 0
    if final is None:
        tail = max(1, int(round(SETTLE_FINAL_FRACTION * amplitude.size)))
        final = amplitude[-tail:].mean()
    if not final > 0:
        raise ValueError(f"final amplitude {final} is not positive")

    after = t_mid >= t_release
    if not after.any():
        raise ValueError(f"the envelope ends before the release at {t_release:.6e} s")
    with np.errstate(divide="ignore"):
        deviation = np.abs(20 * np.log10(amplitude[after] / final))
    outside = np.flatnonzero(deviation > tol_db)
    if outside.size and outside[-1] == deviation.size - 1:
        raise ValueError(f"the envelope never settles within {tol_db} dB of {final:.4e}")
    settled = outside[-1] + 1 if outside.size else 0
    if outside.size and settled >= deviation.size - tail:
        raise ValueError("the envelope settles only within the last 10 % used for "
                         "its final value, so the run is too short")
    return float(t_mid[after][settled] - t_release)


# -----------------------------------------------------------------------------
# Device stress
# -----------------------------------------------------------------------------

def vce_max_conducting(traces, ic_min=10e-6):
    """Return (max_vce, name, index) over every sample where ic > ic_min.

    traces maps a device name to (vce, ic) arrays on shared time points.
    """
    if not traces:
        raise ValueError("no device traces given")
    length = None
    worst = None
    for name, (vce, ic) in traces.items():
        vce = np.asarray(vce, dtype=float)
        ic = np.asarray(ic, dtype=float)
        if length is None:
            length = vce.size
        if vce.shape != (length,) or ic.shape != (length,):
            raise ValueError(f"{name}: vce and ic must both hold {length} samples, "
                             f"found {vce.size} and {ic.size}")
        if not (np.all(np.isfinite(vce)) and np.all(np.isfinite(ic))):
            raise ValueError(f"{name}: non-finite vce or ic")
        conducting = np.flatnonzero(ic > ic_min)
        if conducting.size == 0:
            continue
        index = int(conducting[np.argmax(vce[conducting])])
        if worst is None or vce[index] > worst[0]:
            worst = (float(vce[index]), name, index)
    if worst is None:
        raise ValueError(f"no device conducts more than {ic_min:.3e} A")
    return worst


# -----------------------------------------------------------------------------
# Compression
# -----------------------------------------------------------------------------

def compression_db(small_signal_gain_db, input_dbm, output_dbm):
    return small_signal_gain_db - (output_dbm - input_dbm)


def dbm_from_peak(vpk, r_load=100.0):
    """Power in dBm of a sine with differential peak voltage vpk across r_load."""
    if not (np.isfinite(vpk) and vpk > 0 and r_load > 0):
        raise ValueError(f"peak voltage {vpk} V and load {r_load} ohm must be positive")
    return float(10 * np.log10(vpk ** 2 / (2 * r_load) / 1e-3))


# -----------------------------------------------------------------------------
# Carrier frequency and quadrature
# -----------------------------------------------------------------------------

def rising_crossings(t, x, t_start):
    """Times after t_start at which x rises through zero, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.size < 2:
        raise ValueError("time and signal must be arrays of the same length, at least 2")
    keep = t >= t_start
    t, x = t[keep], x[keep]
    where = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    return t[where] - x[where] * (t[where + 1] - t[where]) / (x[where + 1] - x[where])


def quadrature(t, i, q, t_start):
    """Return (frequency, q_lag_deg) of two carriers.

    The frequency is the inverse of the mean period between the rising zero
    crossings of i after t_start. q_lag_deg is how far the fundamental of q
    follows that of i (0 to 360 degrees), from the phasors of both over the
    whole periods that follow the first crossing. A mixer quad sees the
    phase of the fundamental, and a duty-cycle error of one carrier moves
    its rising crossings without moving that phase.
    """
    ti, _, period = _carrier_crossings(t, i, q, t_start)
    span = (ti.size - 1) * period
    lead_i = phasor(t, i, 1 / period, ti[0], span)
    lead_q = phasor(t, q, 1 / period, ti[0], span)
    if lead_i == 0 or lead_q == 0:
        raise ValueError("a carrier has no fundamental")
    return 1 / period, float(np.degrees(np.angle(lead_i / lead_q)) % 360)


def _carrier_crossings(t, i, q, t_start):
    """Rising crossings of both carriers after t_start, and the mean period of i."""
    ti = rising_crossings(t, i, t_start)
    tq = rising_crossings(t, q, t_start)
    if ti.size < 3 or tq.size < 2:
        raise ValueError(f"too few carrier crossings after {t_start:g} s "
                         f"({ti.size} on i, {tq.size} on q)")
    return ti, tq, float(np.mean(np.diff(ti)))


def rising_lag(t, i, q, t_start):
    """How far q's rising crossings follow i's, in degrees of the mean period.

    This edge reading counts duty-cycle error as phase, so it is printed
    beside the quadrature figure, not in its place.
    """
    ti, tq, period = _carrier_crossings(t, i, q, t_start)
    lags = [((tq[tq >= crossing][0] - crossing) % period) / period * 360
            for crossing in ti if np.any(tq >= crossing)]
    if not lags:
        raise ValueError("no q crossing follows an i crossing")
    return float(np.mean(lags))
