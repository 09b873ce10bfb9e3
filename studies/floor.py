#!/usr/bin/env python3
# =============================================================================
# floor.py : long trim runs read from every window start
# =============================================================================
import csv
import glob
import os
import re
import sys

# one BLAS thread, set before numpy loads
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))

import numpy as np  # noqa: E402
from common import Context  # noqa: E402

from roamix.measure import output_tones, sideband_fit  # noqa: E402
from roamix.spice import read_wrdata  # noqa: E402
from roamix.trim import null_offsets  # noqa: E402
import trim  # noqa: E402

T_LONG       = 20.2e-9
START_STEP   = 0.25e-9
FIRST_START  = 2e-9

COLUMNS = ["run", "vdd", "temp", "ph", "gn", "start_ns",
           "wanted_re", "wanted_im", "image_re", "image_im", "carrier_re", "carrier_im"]


def window_starts():
    last = T_LONG - 1 / trim.F_BB - 50e-12
    return FIRST_START + START_STEP * np.arange(int((last - FIRST_START) / START_STEP) + 1)


def read_windows(time, vout):
    """(start, wanted, image, carrier) of every one-period window from FIRST_START."""
    rows = []
    for start in window_starts():
        tones = output_tones(time, vout, trim.F_LO, trim.F_BB, start)
        rows.append((start, tones[(1, -1)], tones[(1, 1)], tones[(1, 0)]))
    return rows


TITLE = re.compile(r"^roamix trim run (\d+): ([\d.]+) V, (-?[\d.]+) C, codes (\d+) (\d+)$")


def run_kind(number):
    return {1: "untrimmed", 2: "trimmed"}.get(number, "end")


def write_csv(folder):
    """floor.csv from every trim run's wave in folder, read with the present fit."""
    records = []
    decks = sorted(glob.glob(os.path.join(folder, "trim_run*.sp")))
    if not decks:
        raise RuntimeError(f"{folder}: no trim runs")
    for deck in decks:
        with open(deck) as handle:
            title = TITLE.match(handle.readline().strip())
        if not title:
            raise RuntimeError(f"{deck}: title line not understood")
        number, vdd, temp, ph, gn = title.groups()
        data = read_wrdata(deck[:-3] + ".txt", ["vout"])
        rows = read_windows(data["time"], data["vout"])
        for start, wanted, image, carrier in rows:
            records.append([run_kind(int(number)), vdd, temp, ph, gn, f"{start * 1e9:.3f}",
                            wanted.real, wanted.imag, image.real, image.imag,
                            carrier.real, carrier.imag])
        first, last = rows[0], rows[-1]
        print(f"{run_kind(int(number))}: {vdd} V {temp} C codes {ph} {gn}, "
              f"{20 * np.log10(abs(first[1] / first[2])):.2f} dBc from {first[0] * 1e9:.2f} ns, "
              f"{20 * np.log10(abs(last[1] / last[2])):.2f} dBc from {last[0] * 1e9:.2f} ns")
    with open(os.path.join(folder, "floor.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(records)
    return len(records)


def main(argv):
    # a folder argument reads the waves of earlier runs again
    if len(argv) > 1:
        for folder in argv[1:]:
            write_csv(folder)
        return 0

    context = Context()
    step = os.environ.get("FLOOR_STEP", trim.MAX_STEP)
    bench = trim.Trim(context, step=step)
    print(f"maximum step {step}, runs to {T_LONG * 1e9:.1f} ns")

    # the procedure and the carrier null read as in the trim bench
    time, vout = bench.wave(trim.TRIM_VDD, trim.TRIM_TEMP, 16, 16, T_LONG)
    _, wanted, image = sideband_fit(time, vout, trim.F_LO, trim.F_BB, trim.READ_UNTRIMMED)
    result, _, _, theta_b = trim.run_procedure(context, wanted, image)
    ph, gn = result.phase_code, result.gain_code
    time, vout = bench.wave(trim.TRIM_VDD, trim.TRIM_TEMP, ph, gn, T_LONG)
    tones = output_tones(time, vout, trim.F_LO, trim.F_BB, trim.READ_TRIMMED)
    dci, dcq = null_offsets(tones[(1, 0)], tones[(1, -1)], theta_b, trim.BASEBAND_PEAK,
                            image=tones[(1, 1)])
    for vdd, temp in trim.ENDS:
        bench.wave(vdd, temp, ph, gn, T_LONG, dci, dcq)

    print(f"windows = {write_csv(context.dir)}")
    print(f"phase_code = {ph}")
    print(f"gain_code = {gn}")
    print(f"dci_mv = {dci * 1e3:.3f}")
    print(f"dcq_mv = {dcq * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
