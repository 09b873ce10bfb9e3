#!/usr/bin/env python3
# =============================================================================
# burst.py : image and carrier after PD release, trimmed and nulled
# =============================================================================
import math
import os
import sys

# one BLAS thread, set before numpy loads
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))

import numpy as np  # noqa: E402
from common import TOP, Context, commit_label, dummy_nodesets  # noqa: E402

from roamix.measure import FLOOR_MARGIN_DB, output_tones, settling_error_dbc  # noqa: E402
from roamix.netlist import npn_devices  # noqa: E402
from roamix.trim import null_offsets  # noqa: E402
import trim  # noqa: E402

# PD release as in the wake-up bench: 50 ohm, 100 ps edge, timed from its middle
T_RELEASE     = 2.05e-9
PD_EDGE       = 0.1e-9
PD_SOURCE     = 50
T_BURST       = 60e-9
BB_PERIOD     = 1 / trim.F_BB
START_STEP    = 0.25e-9
LIMIT_DBC     = 40        # suppression after trim
TOLERANCE     = 1.0       # dB

# The image counts as settled when the ratios S / W of the window starts in
# the last 8 ns lie within 64.6 dBc of each other, which holds a reading at
# the limit to 0.5 dB. A decibel spread would not do, because an image near
# 65 dBc wanders by more than 0.5 dB at that error.
SETTLED       = 8e-9
SETTLED_ERROR = -LIMIT_DBC - FLOOR_MARGIN_DB

# -----------------------------------------------------------------------------
# Reading the burst
# -----------------------------------------------------------------------------

def window_tones(time, vout, starts):
    """(wanted, image, carrier) phasors of the one-period window from each start."""
    rows = []
    for start in starts:
        tones = output_tones(time, vout, trim.F_LO, trim.F_BB, start)
        rows.append((tones[(1, -1)], tones[(1, 1)], tones[(1, 0)]))
    return rows


def under_wanted_db(wanted, tone):
    if wanted == 0 or tone == 0:
        raise ValueError("a tone of the fit is zero")
    return 20 * math.log10(abs(wanted) / abs(tone))


def settled_ratio(starts, ratios, span=SETTLED, error_dbc=SETTLED_ERROR):
    """Mean image ratio S / W of the windows that start in the last span, checked for settling.

    The ratios there must lie within error_dbc of each other against the
    wanted tone, which holds a reading at the 40 dBc limit to 0.5 dB.
    """
    starts = np.asarray(starts, dtype=float)
    ratios = np.asarray(ratios, dtype=complex)
    if starts.shape != ratios.shape or starts.size == 0:
        raise ValueError("window starts and ratios differ in length or are empty")
    from_start = starts[-1] - span
    spread = settling_error_dbc(starts, ratios, from_start)
    if spread > error_dbc:
        raise ValueError(f"the ratios of the last {span * 1e9:g} ns spread {spread:.1f} dBc "
                         f"against the wanted tone, more than {error_dbc:g} dBc")
    return complex(ratios[starts >= from_start].mean())


def readings(starts, values_db):
    """Window starts and readings as arrays, checked for length and finite values."""
    starts = np.asarray(starts, dtype=float)
    values_db = np.asarray(values_db, dtype=float)
    if starts.shape != values_db.shape or starts.size == 0:
        raise ValueError("window starts and readings differ in length or are empty")
    if not np.all(np.isfinite(values_db)):
        raise ValueError("a reading is not finite")
    return starts, values_db


def after_last(starts, outside, what):
    """The window start after the last reading flagged in outside."""
    flagged = np.nonzero(outside)[0]
    if flagged.size == 0:
        return float(starts[0])
    if flagged[-1] == starts.size - 1:
        raise ValueError(f"the last reading lies {what}")
    return float(starts[flagged[-1] + 1])


def time_within(starts, values_db, final_db, tolerance_db=TOLERANCE):
    """Earliest window start from which every reading lies within tolerance_db of final_db."""
    starts, values_db = readings(starts, values_db)
    return after_last(starts, np.abs(values_db - final_db) > tolerance_db,
                      f"more than {tolerance_db:g} dB from {final_db:.2f}")


def first_above(starts, values_db, level_db):
    """Earliest window start from which every reading is level_db or more."""
    starts, values_db = readings(starts, values_db)
    return after_last(starts, values_db < level_db, f"under {level_db:g} dB")


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def burst_wave(context, bench, ph, gn, dci, dcq):
    """Run PD release with codes and offsets applied; return (time, vout)."""
    devices = npn_devices([context.netlist, TOP], bench.stimulus)
    release = T_RELEASE - PD_EDGE / 2
    pd = (f"Vpd   spd  0 pwl(0 {{vdd}} {release:g} {{vdd}} {release + PD_EDGE:g} 0)\n"
          f"Rpd   spd  pd {PD_SOURCE:g}")
    return bench.wave(trim.TRIM_VDD, trim.TRIM_TEMP, ph, gn, T_RELEASE + T_BURST + 50e-12,
                      dci, dcq, pd=pd, nodesets=dummy_nodesets(devices), kind="burst run")


def main():
    context = Context()
    bench = trim.Trim(context)
    untrimmed = bench.reading("untrimmed", trim.TRIM_VDD, trim.TRIM_TEMP, 16, 16,
                              trim.READ_UNTRIMMED)
    result, _, _, theta_b = trim.run_procedure(context, untrimmed.wanted, untrimmed.tones[(1, 1)])
    ph, gn = result.phase_code, result.gain_code
    trimmed = bench.reading("trimmed", trim.TRIM_VDD, trim.TRIM_TEMP, ph, gn, trim.READ_TRIMMED)
    dci, dcq = null_offsets(trimmed.tones[(1, 0)], trimmed.wanted, theta_b, trim.BASEBAND_PEAK,
                            image=trimmed.tones[(1, 1)])

    time, vout = burst_wave(context, bench, ph, gn, dci, dcq)
    last = T_RELEASE + T_BURST - BB_PERIOD
    periods = T_RELEASE + BB_PERIOD * np.arange(int(T_BURST / BB_PERIOD))
    starts = T_RELEASE + START_STEP * np.arange(int((last - T_RELEASE) / START_STEP + 1e-6) + 1)
    sliding = window_tones(time, vout, starts)
    image_db = [under_wanted_db(wanted, image) for wanted, image, _ in sliding]
    carrier_db = [under_wanted_db(wanted, carrier) for wanted, _, carrier in sliding]
    # The nulled carrier lies near the settling floor of a one-period fit, so
    # its last readings are given as a range and not checked for settling.
    image_final = -20 * math.log10(abs(settled_ratio(starts, [image / wanted for wanted, image, _
                                                              in sliding])))
    carrier_last = np.asarray(carrier_db)[starts >= starts[-1] - SETTLED]
    image_ns = (time_within(starts, image_db, image_final) - T_RELEASE) * 1e9
    limit_ns = (first_above(starts, image_db, LIMIT_DBC) - T_RELEASE) * 1e9

    lines = [f"codes {ph} {gn}, offsets dci {dci * 1e3:.3f} mV and dcq {dcq * 1e3:.3f} mV from "
             f"the confirming run (image {trimmed.dbc((1, 1)):.2f} dBc, carrier "
             f"{trimmed.dbc((1, 0)):.2f} dBc before the null, read from "
             f"{trim.READ_TRIMMED * 1e9:g} ns)",
             f"over the last {SETTLED * 1e9:g} ns of window starts: image settled at "
             f"{image_final:.2f} dBc, carrier {carrier_last.min():.2f} to "
             f"{carrier_last.max():.2f} dBc",
             f"image within {TOLERANCE:g} dB of settled from a window start {image_ns:.2f} ns "
             f"after release, and {LIMIT_DBC:g} dB or more under the wanted tone from "
             f"{limit_ns:.2f} ns",
             "period  from_ns  wanted_mv  image_dbc  carrier_dbc"]
    for number, (wanted, image, carrier) in enumerate(window_tones(time, vout, periods)):
        lines.append(f"{number + 1:6d}  {(periods[number] - T_RELEASE) * 1e9:7.2f}  "
                     f"{abs(wanted) * 1e3:9.2f}  {under_wanted_db(wanted, image):9.2f}  "
                     f"{under_wanted_db(wanted, carrier):11.2f}")
    lines.append("start_ns  image_dbc  carrier_dbc")
    lines += [f"{(start - T_RELEASE) * 1e9:8.2f}  {image:9.2f}  {carrier:11.2f}"
              for start, image, carrier in zip(starts, image_db, carrier_db)]
    with open(os.path.join(context.dir, "burst_record.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines[:4 + len(periods)]))
    print(f"image_settle_ns = {image_ns:.2f}")
    print(f"image_limit_ns = {limit_ns:.2f}")
    return 0


def record(runs, output):
    """doc/records/burst.txt from the burst records under runs, with their heading."""
    folders = sorted(root for root, _, files in os.walk(runs) if "burst_record.txt" in files)
    if not folders:
        raise RuntimeError(f"{runs}: no burst record")
    lines = ["# Image and carrier after PD release, trimmed and nulled, tt",
             "# command: make burst",
             f"# made by studies/burst.py on transistors (core extracted, other blocks "
             f"schematic), {commit_label()}",
             f"# PD released through {PD_SOURCE} ohm with a {PD_EDGE * 1e12:g} ps edge at "
             f"{T_RELEASE * 1e9:g} ns, 0.15 V peak differential I/Q tone at 120 MHz running "
             f"through power-down, reltol {trim.RELTOL:g} and a {trim.MAX_STEP}s step as in the "
             "trim bench, one-period tone fits"]
    for folder in folders:
        lines.append(f"# run {os.path.relpath(folder, runs)}")
        with open(os.path.join(folder, "burst_record.txt")) as handle:
            lines += handle.read().rstrip().splitlines()
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) == 3:
        sys.exit(record(sys.argv[1], sys.argv[2]))
    sys.exit(main())
