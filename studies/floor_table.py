#!/usr/bin/env python3
# =============================================================================
# floor_table.py : settling error and read starts from the floor runs
# =============================================================================
import csv
import glob
import os
import sys

# one BLAS thread, set before numpy loads
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402
from roamix.measure import earliest_read_start, floor_dbc, settling_error_dbc  # noqa: E402
import ssb_post  # noqa: E402
import trim  # noqa: E402
from floor import COLUMNS  # noqa: E402

# rows judged on each kind of run, and the limit that bounds its read start
LIMITS = {"untrimmed": [("function_typical, function_corners", 30.0)],
          "trimmed": [("suppression_trimmed", 40.0), ("suppression_trimmed_stretch", 45.0)],
          "end": [("suppression_ends", 35.0)]}

# the nulled carrier, read from the same end runs
CARRIER_LIMITS = {"end": [("carrier_nulled_ends", 35.0)]}

# the tone over the wanted tone that each set of limits reads
TONES = {"image": ("image_re", "image_im"), "carrier": ("carrier_re", "carrier_im")}
TABLE_STARTS_NS = (2, 3, 4, 5, 6, 7)

# rows held at typical alone; the others hold at every corner
TYPICAL_ROWS = {"function_typical", "suppression_trimmed", "suppression_trimmed_stretch"}

# the spread is taken over at least 4 ns of later window starts
MIN_WINDOWS = 17


def read_runs(folder, tone="image"):
    """Runs of every floor.csv under folder: {(condition, run, vdd, temp): (starts, ratios)}.

    A ratio is the tone (image or carrier) over the wanted tone.
    """
    real, imaginary = TONES[tone]
    paths = sorted(glob.glob(os.path.join(folder, "**", "floor.csv"), recursive=True))
    if not paths:
        raise ValueError(f"{folder}: no floor.csv below it")
    runs = {}
    for path in paths:
        condition = os.path.basename(os.path.dirname(path))
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = set(COLUMNS) - set(reader.fieldnames or [])
            if missing:
                raise ValueError(f"{path}: columns {sorted(missing)} missing")
            for number, row in enumerate(reader, start=2):
                try:
                    key = (condition, row["run"], float(row["vdd"]), float(row["temp"]))
                    start = float(row["start_ns"]) * 1e-9
                    wanted = complex(float(row["wanted_re"]), float(row["wanted_im"]))
                    image = complex(float(row[real]), float(row[imaginary]))
                except (TypeError, ValueError) as problem:
                    raise ValueError(f"{path}:{number}: {problem}") from None
                if key[1] not in LIMITS or wanted == 0:
                    raise ValueError(f"{path}:{number}: run {row['run']!r} or its wanted tone is not usable")
                starts, ratios = runs.setdefault(key, ([], []))
                starts.append(start)
                ratios.append(image / wanted)
    return {key: (np.array(starts), np.array(ratios)) for key, (starts, ratios) in runs.items()}


def reading(starts, ratios, start):
    index = int(np.argmin(np.abs(starts - start)))
    if abs(starts[index] - start) > 1e-12:
        raise ValueError(f"no window starts at {start * 1e9:.3f} ns")
    return -20 * np.log10(abs(ratios[index]))


def summary(runs, limit_table=LIMITS):
    lines = []
    for kind, limits in limit_table.items():
        chosen = {key: value for key, value in runs.items() if key[1] == kind}
        if not chosen:
            raise ValueError(f"no {kind} runs")
        starts = next(iter(chosen.values()))[0]
        lines.append(f"{kind} runs: {len(chosen)}")
        for start_ns in TABLE_STARTS_NS:
            errors = [(settling_error_dbc(s, r, start_ns * 1e-9, MIN_WINDOWS), key)
                      for key, (s, r) in chosen.items()]
            worst, key = max(errors)
            lines.append(f"  from {start_ns} ns: worst error {worst:7.2f} dBc ({key[0]}, "
                         f"{key[2]:g} V {key[3]:g} C), floor {floor_dbc(worst):5.1f} dBc")
        for row, limit in limits:
            try:
                start, worst = earliest_read_start(starts, [r for _, r in chosen.values()],
                                                   limit, MIN_WINDOWS)
                lines.append(f"  {row} ({limit:g} dBc): read from {start * 1e9:.2f} ns, "
                             f"worst error {worst:.2f} dBc, floor {floor_dbc(worst):.1f} dBc")
            except ValueError as problem:
                lines.append(f"  {row} ({limit:g} dBc): {problem}")
        for key, (s, r) in sorted(chosen.items()):
            lines.append(f"    {key[0]} {key[2]:g} V {key[3]:g} C: "
                         f"{reading(s, r, s[0]):.2f} dBc from {s[0] * 1e9:.2f} ns, "
                         f"{min(-20 * np.log10(abs(r))):.2f} to {max(-20 * np.log10(abs(r))):.2f} dBc "
                         f"over all starts, {reading(s, r, s[-1]):.2f} dBc from {s[-1] * 1e9:.2f} ns")
    return lines


def floors(runs, limit_table=LIMITS):
    """(row, read start, worst error, floor) of each row at its bench's read start."""
    starts = {"untrimmed": ssb_post.T_START, "trimmed": trim.READ_TRIMMED, "end": trim.READ_ENDS}
    table = []
    for kind, limits in limit_table.items():
        for rows, _ in limits:
            for row in rows.split(", "):
                chosen = [(s, r) for key, (s, r) in runs.items() if key[1] == kind
                          and (row not in TYPICAL_ROWS or key[0].startswith("tt_"))]
                if not chosen:
                    raise ValueError(f"no {kind} runs for {row}")
                worst = max(settling_error_dbc(s, r, starts[kind], MIN_WINDOWS)
                            for s, r in chosen)
                table.append((row, starts[kind], worst, floor_dbc(worst), len(chosen)))
    return table


def write_floors(runs, carrier_runs, path, source):
    lines = [f"# Generated by studies/floor_table.py from {source}. Do not edit.",
             "row,read_start_ns,error_dbc,floor_dbc,runs"]
    lines += [f"{row},{start * 1e9:.2f},{error:.2f},{floor:.1f},{count}"
              for row, start, error, floor, count
              in floors(runs) + floors(carrier_runs, CARRIER_LIMITS)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def compare(runs, reference, start):
    """Distance of each run's S / W from the reference run's at start, in dBc."""
    lines = []
    for key, (s, r) in sorted(reference.items()):
        if key not in runs:
            raise ValueError(f"{key} is not in both sets of runs")
        other_starts, other = runs[key]
        here = r[int(np.argmin(np.abs(s - start)))]
        there = other[int(np.argmin(np.abs(other_starts - start)))]
        with np.errstate(divide="ignore"):
            distance = 20 * np.log10(abs(here - there))
        lines.append(f"{key[0]} {key[1]} {key[2]:g} V {key[3]:g} C from {start * 1e9:.2f} ns: "
                     f"{-20 * np.log10(abs(here)):.2f} against {-20 * np.log10(abs(there)):.2f} dBc, "
                     f"distance {distance:.2f} dBc")
    return lines


def main(argv):
    if len(argv) == 2:
        print("\n".join(summary(read_runs(argv[1]))))
        return 0
    if len(argv) == 5 and argv[2] == "--write":
        runs = read_runs(argv[1])
        carrier_runs = read_runs(argv[1], tone="carrier")
        print("\n".join(summary(runs)))
        print("carrier, nulled at the ends:")
        print("\n".join(summary(carrier_runs, CARRIER_LIMITS)))
        write_floors(runs, carrier_runs, argv[3], argv[4])
        return 0
    if len(argv) == 5 and argv[1] == "compare":
        start = float(argv[4]) * 1e-9
        print("\n".join(compare(read_runs(argv[2]), read_runs(argv[3]), start)))
        return 0
    print("usage: floor_table.py FOLDER [--write FILE SOURCE]\n"
          "       floor_table.py compare FOLDER REFERENCE START_NS", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
