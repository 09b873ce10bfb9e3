#!/usr/bin/env python3
# =============================================================================
# spur_table.py : trim bench tones over corners and samples
# =============================================================================
"""Writes doc/spurs.rst from the command logs of the trim bench."""
import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

# one BLAS thread, set before numpy loads
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from trim import ENDS, TONES, TRIM_TEMP, TRIM_VDD, table_header  # noqa: E402

CONFIG = ROOT / "signoff" / "roamix.toml"
OUT    = ROOT / "doc" / "spurs.rst"
BENCH  = "trim"

# run groups in log order, with their names in the table
GROUPS = [("untrimmed", "untrimmed"),
          ("trimmed",   "trimmed, before null"),
          ("end",       "ends, after null")]
LOG_ORDER = ["untrimmed", "trimmed"] + ["end"] * len(ENDS)

SAMPLE_FOLDER = re.compile(r"(\w+)_sample_(\d+)")
FIXED_COLUMNS = 7


# -----------------------------------------------------------------------------
# Command logs
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    name: str
    vdd: float
    temp: float
    codes: tuple
    dci_mv: float
    dcq_mv: float
    tones: dict


def columns(line):
    return re.split(r"\s{2,}", line.strip())


def value_of(word, place):
    try:
        value = float(word)
    except ValueError:
        raise ValueError(f"{place}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{place}: {word!r} is not finite")
    return value


def parse_row(line, place):
    words = line.split()
    if len(words) != FIXED_COLUMNS + len(TONES):
        raise ValueError(f"{place}: {len(words)} fields, not {FIXED_COLUMNS + len(TONES)}: "
                         f"{line.strip()!r}")
    name, vdd, temp, phase, gain, dci, dcq, *levels = words
    if not (phase.isdigit() and gain.isdigit()):
        raise ValueError(f"{place}: codes {phase} {gain} are not whole numbers")
    return Run(name, value_of(vdd, place), value_of(temp, place), (int(phase), int(gain)),
               value_of(dci, place), value_of(dcq, place),
               {label: value_of(level, place) for (label, _), level in zip(TONES, levels)})


def read_log(path):
    """The runs of one trim bench log, untrimmed, trimmed and the ends, in log order."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: command log not found")
    lines = path.read_text(errors="replace").splitlines()

    header = table_header().rstrip()
    starts = [index for index, line in enumerate(lines) if line.rstrip() == header]
    if not starts:
        found = [line for line in lines if line.split()[:1] == ["run"]]
        if found:
            raise ValueError(f"{path}: table columns {columns(found[0])}, "
                             f"not {columns(header)}")
        raise ValueError(f"{path}: no tone table")
    if len(starts) > 1:
        raise ValueError(f"{path}: {len(starts)} tone tables")

    # The lines after the table also begin with "end", so a row is a line of
    # a run name and exactly the table's fields, and the runs found are then
    # checked against the bench's order.
    runs = []
    names = set(LOG_ORDER)
    for line_number, line in enumerate(lines[starts[0] + 1:], start=starts[0] + 2):
        words = line.split()
        if len(words) != FIXED_COLUMNS + len(TONES) or words[0] not in names:
            break
        if len(runs) == len(LOG_ORDER):
            raise ValueError(f"{path}:{line_number}: a run after the last end run")
        runs.append(parse_row(line, f"{path}:{line_number}"))
    check_runs(runs, path)
    return runs


def check_runs(runs, path):
    order = [run.name for run in runs]
    if order != LOG_ORDER:
        raise ValueError(f"{path}: runs {', '.join(order) or 'none'}, "
                         f"not {', '.join(LOG_ORDER)}")
    for run in runs[:2]:
        if (run.vdd, run.temp) != (TRIM_VDD, TRIM_TEMP):
            raise ValueError(f"{path}: {run.name} run at {run.vdd} V and {run.temp} C, "
                             f"not {TRIM_VDD} V and {TRIM_TEMP} C")
    ends = sorted((run.vdd, run.temp) for run in runs[2:])
    if ends != sorted(ENDS):
        raise ValueError(f"{path}: end runs at {ends}, not {sorted(ENDS)}")


def expected_samples(config):
    """{corner: samples} that the trim rows of a configuration's limits ask for."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    with open(ROOT / settings["include"], "rb") as handle:
        limits = tomllib.load(handle)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    expected = {}
    for spec in limits.get("spec", []):
        if spec["figure"].split(".")[0] != BENCH:
            continue
        if "samples" not in spec:
            raise ValueError(f"{config}: trim row {spec['name']} has no mismatch samples")
        for corner in spec.get("corners", corners):
            expected[corner] = max(expected.get(corner, 0), spec["samples"])
    if not expected:
        raise ValueError(f"{config}: no rows of the trim bench")
    return expected


def read_runs(folders, expected):
    """{corner: {sample: runs}} from the trim bench logs below sign-off output folders."""
    found = {}
    for folder in folders:
        bench = Path(folder) / "spec" / BENCH
        if not bench.is_dir():
            raise FileNotFoundError(f"{bench}: no trim bench runs")
        for entry in sorted(bench.iterdir()):
            if not entry.is_dir():
                continue
            match = SAMPLE_FOLDER.fullmatch(entry.name)
            if not match:
                raise ValueError(f"{entry}: not a run of one corner and sample")
            corner, sample = match.group(1), int(match.group(2))
            if sample in found.get(corner, {}):
                raise ValueError(f"{entry}: {corner} sample {sample} found twice")
            found.setdefault(corner, {})[sample] = read_log(entry / "command.log")

    if sorted(found) != sorted(expected):
        raise ValueError(f"trim runs at corners {sorted(found)}, not {sorted(expected)}")
    for corner, samples in expected.items():
        if sorted(found[corner]) != list(range(1, samples + 1)):
            raise ValueError(f"{corner}: samples {sorted(found[corner])}, not 1 to {samples}")
    return {corner: found[corner] for corner in expected}


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def summary(runs):
    """{(corner, group): (tones, dci, dcq)}.

    tones maps each tone label to (worst, best) in dB under the wanted tone,
    worst being the smallest, and dci and dcq are the largest magnitudes (mV).
    """
    table = {}
    for corner, samples in runs.items():
        for group, _ in GROUPS:
            chosen = [run for sample in samples.values() for run in sample if run.name == group]
            tones = {label: (min(run.tones[label] for run in chosen),
                             max(run.tones[label] for run in chosen)) for label, _ in TONES}
            table[(corner, group)] = (tones, max(abs(run.dci_mv) for run in chosen),
                                      max(abs(run.dcq_mv) for run in chosen))
    return table


def simple_table(rows):
    """An RST simple table of a header row and body rows."""
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in rows]
    return [rule, lines[0], rule] + lines[1:] + [rule]


def render(runs, label):
    samples = sorted({len(found) for found in runs.values()})
    counts = " or ".join(str(count) for count in samples)
    header = (["Corner", "Runs"] + [name.replace("+", " + ") for name, _ in TONES]
              + [r"\|dci\| (mV)", r"\|dcq\| (mV)"])
    rows = [header]
    for (corner, group), (tones, dci, dcq) in summary(runs).items():
        rows.append([corner, dict(GROUPS)[group]]
                    + [f"{tones[name][0]:.2f} to {tones[name][1]:.2f}" for name, _ in TONES]
                    + [f"{dci:.2f}", f"{dcq:.2f}"])
    text = [f".. Generated by studies/spur_table.py from {label}. Do not edit.", "",
            f"The table gives each tone of the trim bench in dB under the wanted tone, worst "
            f"to best over the {counts} mismatch samples of each corner, and the largest "
            f"carrier-null offsets.", ""]
    return "\n".join(text + simple_table(rows)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", metavar="FOLDER",
                        help="output folder of a whole sign-off or of signoff sim trim")
    parser.add_argument("--label", required=True,
                        help='source of the runs, e.g. "the CI run on commit 6a88391"')
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--expect", action="append", metavar="CORNER=SAMPLES",
                        help="corners and samples to find, in place of the trim rows' own")
    args = parser.parse_args(argv)

    if args.expect:
        expected = {}
        for entry in args.expect:
            corner, _, samples = entry.partition("=")
            if not samples.isdigit() or int(samples) < 1:
                parser.error(f"--expect {entry}: not CORNER=SAMPLES")
            expected[corner] = int(samples)
    else:
        expected = expected_samples(CONFIG)
    text = render(read_runs(args.folders, expected), args.label)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"{args.out}: {sum(expected.values())} samples at {', '.join(expected)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
