#!/usr/bin/env python3
# =============================================================================
# compress.py : gain compression at -10 dBm output
# =============================================================================
import math
import os
import sys

# one BLAS thread, set before numpy loads
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

from common import Context, stimulus, thermal_nodesets  # noqa: E402

from roamix.measure import compression_db, dbm_from_peak, sideband_fit  # noqa: E402
from roamix.spice import read_wrdata  # noqa: E402

F_LO        = 5.25e9
F_BB        = 120e6
T_START     = 2e-9
T_STOP      = T_START + 1 / F_BB + 50e-12
TARGET_DBM  = -10.0
TOLERANCE   = 0.05
ABB_SMALL   = 0.01
ABB_MAX     = 0.35
SEARCH_RUNS = 6
MAX_STEP    = "3p"      # wanted tone within 0.01 dB of 2 ps in the typical floor runs

# first search drive: the small-signal drive plus the compression the level
# plan expects at -10 dBm (at most about 0.6 dB, at slow_cold)
EXPECTED_DB = 0.4


class Unreachable(Exception):
    pass


# -----------------------------------------------------------------------------
# Drive search
# -----------------------------------------------------------------------------

def compression_step(points, gain, target):
    """Drive change (dB) from the last point that puts the output on target.

    points holds (drive_dbv, level_dbm) of the runs so far. The compression
    c = gain + drive - level is taken to grow as 10 ** (growth * drive / 10),
    with growth 1 (a third-order term) from one point, or fitted through
    the last two where both compress. Where the model has no drive for the
    target, the step is the level error, as if compression stopped growing.
    """
    drive, level = points[-1]
    compression = gain + drive - level
    error = target - level
    if not compression > 0:
        return error
    growth = 1.0
    if len(points) > 1:
        before = gain + points[-2][0] - points[-2][1]
        if before > 0 and points[-2][0] != drive:
            fitted = 10 * math.log10(compression / before) / (drive - points[-2][0])
            if fitted > 0:
                growth = fitted

    def miss(step):
        return step - compression * (10 ** (growth * step / 10) - 1) - error

    # miss() rises to its peak and then falls, so the root below the peak is bisected
    peak = 10 / growth * math.log10(10 / (compression * growth * math.log(10)))
    low = min(error, 0.0) - compression - 1
    high = max(peak, 0.0) if error > 0 else 0.0
    if miss(high) < 0:
        return error
    for _ in range(60):
        middle = (low + high) / 2
        if miss(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def drive_search(level_at, gain, limit_dbv, target=TARGET_DBM, tolerance=TOLERANCE,
                 runs=SEARCH_RUNS, expected_db=EXPECTED_DB):
    """Return (drive_dbv, level_dbm, runs) with the level within tolerance of target.

    level_at(drive_dbv) runs the macro at that drive. The drive never
    exceeds limit_dbv, and a level still short of the target there raises
    Unreachable.
    """
    if not all(math.isfinite(value) for value in (gain, limit_dbv, target, expected_db)):
        raise ValueError("gain, drive limit, target and expected compression must be finite")
    drive = min(target - gain + expected_db, limit_dbv)
    points = []
    for _ in range(runs):
        level = level_at(drive)
        if not math.isfinite(level):
            raise ValueError(f"output level {level} at {drive:.3f} dBV")
        points.append((drive, level))
        if abs(level - target) <= tolerance:
            return drive, level, len(points)
        if drive >= limit_dbv and level < target:
            raise Unreachable(level)
        drive = min(drive + compression_step(points, gain, target), limit_dbv)
    raise ValueError(f"no drive within {tolerance} dB of {target} dBm in {runs} runs "
                     f"(last {points[-1][1]:.3f} dBm at {points[-1][0]:.3f} dBV)")


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

class Bench:
    def __init__(self, context):
        self.context = context
        self.macro = stimulus()
        self.nodesets = thermal_nodesets(context.netlist, self.macro)
        self.runs = []

    def output_dbm(self, abb):
        """Wanted sideband at the output, dBm into the 100 ohm load."""
        number = len(self.runs)
        body = "\n".join([
            f".param fclk=10.5e9 fbb=120e6 abb={abb:.6g} bbcm=1.3 dci=0 dcq=0 ph=16 gn=16",
            "Vpd pd 0 0",
            self.macro,
            self.nodesets,
            ".control",
            "save v(outp) v(outn)",
            f"tran 1p {T_STOP:g} 0 {MAX_STEP}",
            "let vout = v(outp) - v(outn)",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata compress_{number}.txt vout",
            ".endc",
        ])
        deck = self.context.deck(f"compress_{number}.sp",
                                 f"roamix wanted sideband at abb = {abb:.6g} V", body)
        self.context.run(deck, minutes=12)
        wave = read_wrdata(os.path.join(self.context.dir, f"compress_{number}.txt"), ["vout"])
        # one baseband period, fitted with the LO harmonics' tones
        _, wanted, _ = sideband_fit(wave["time"], wave["vout"], F_LO, F_BB, T_START)
        level = dbm_from_peak(abs(wanted))
        self.runs.append((abb, level))
        print(f"run {number}: abb {abb:.5f} V, output {level:.3f} dBm")
        return level


def main():
    context = Context()
    bench = Bench(context)

    small = bench.output_dbm(ABB_SMALL)
    gain = small - 20 * math.log10(ABB_SMALL)
    print(f"small-signal gain: {gain:.3f} dB (output dBm over 20 log10 abb)")

    try:
        drive, level, runs = drive_search(lambda dbv: bench.output_dbm(10 ** (dbv / 20)), gain,
                                          20 * math.log10(ABB_MAX))
    except Unreachable as short:
        print(f"FAIL: {TARGET_DBM:g} dBm is not reached even at abb = {ABB_MAX} V "
              f"(beyond full scale): output {short.args[0]:.3f} dBm")
        return 1
    except ValueError as problem:
        print(f"FAIL: no drive found for {TARGET_DBM:g} dBm: {problem}")
        return 1

    compression = compression_db(gain, drive, level)
    print(f"searched in {runs} runs from an expected compression of {EXPECTED_DB:g} dB")
    print(f"compression_db = {compression:.3f}")
    print(f"output_dbm = {level:.3f}")
    print(f"drive_v = {10 ** (drive / 20):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
