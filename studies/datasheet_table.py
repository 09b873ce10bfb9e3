#!/usr/bin/env python3
# =============================================================================
# datasheet_table.py : electrical characteristics from sign-off values
# =============================================================================
"""Writes doc/electrical.rst from the spec/values.csv of whole signoff runs."""
import argparse
import csv
import math
import os
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HEADER = ["row", "where", "value", "unit", "netlist"]

EXTRACTED = "extracted"
EXTRACTED_CORE = "extracted core, other blocks schematic"
SCHEMATIC = "schematic"
MODEL = "model"
MODEL_SOURCE = "model against extracted core, other blocks schematic"
NOT_MEASURED = "not measured"

MEDIAN_NOTE = "Median of the row's mismatch samples at tt."
AT_NOTE = "The less favourable of the row's at points at tt."
FLOOR_NOTE = ("A reading above the settling floor of its read start is given as above "
              "that floor, the highest figure the reading holds to 0.5 dB.")
FLOOR_HEADER = ["row", "read_start_ns", "error_dbc", "floor_dbc", "runs"]


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

@dataclass
class Figure:
    corner: str
    at: str
    sample: int | None
    value: float
    where: str
    netlist: str


@dataclass
class Row:
    name: str
    about: str
    unit: str
    low: float | None
    high: float | None
    bench: str
    expected: int = 1
    figures: list = field(default_factory=list)


def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def read_limits(config_path, root):
    """Return (limits path, corner names, rows in file order) of a configuration."""
    config = read_toml(config_path)
    if "include" not in config:
        raise ValueError(f"{config_path}: no include of a limits file")
    limits_path = os.path.join(root, config["include"])
    limits = read_toml(limits_path)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise ValueError(f"{limits_path}: no corners")
    # the locked rows, then the configuration's own
    rows = []
    specs = [(limits_path, spec) for spec in limits.get("spec", [])]
    specs += [(config_path, spec) for spec in config.get("spec", [])]
    for source, spec in specs:
        for key in ("name", "figure"):
            if key not in spec:
                raise ValueError(f"{source}: a spec row has no {key}")
        if "min" not in spec and "max" not in spec:
            raise ValueError(f"{source}: row {spec['name']} has no limit")
        points = math.prod(len(value) if isinstance(value, list) else 1
                           for value in spec.get("at", {}).values())
        expected = len(spec.get("corners", corners)) * points * spec.get("samples", 1)
        rows.append(Row(name=spec["name"], about=spec.get("about", spec["name"]),
                        unit=spec.get("unit", ""), low=spec.get("min"), high=spec.get("max"),
                        bench=spec["figure"].split(".")[0], expected=expected))
    if not rows:
        raise ValueError(f"{limits_path}: no spec rows")
    return limits_path, corners, rows


def drawn_benches(config_path, root):
    """Names of the benches of a configuration that simulate one of its drawn cells."""
    config = read_toml(config_path)
    drawn = {cell["name"] for cell in config.get("cell", [])
             if cell.get("layout") or cell.get("extracted")}
    benches = set()
    for bench in config.get("bench", []):
        if "cell" in bench:
            cells = bench["cell"] if isinstance(bench["cell"], list) else [bench["cell"]]
            if drawn & set(cells):
                benches.add(bench["name"])
        elif "deck" in bench:
            text = deck_text(os.path.join(root, bench["deck"]))
            if any(re.search(rf"\b{re.escape(cell)}\b", text) for cell in drawn):
                benches.add(bench["name"])
    return benches


def deck_text(path):
    """A deck with the files it includes, comments removed."""
    lines = []
    with open(path) as handle:
        deck = handle.read().splitlines()
    for line in deck:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            included = os.path.join(os.path.dirname(path), match.group(1).strip("'\""))
            with open(included) as handle:
                lines += handle.read().splitlines()
        else:
            lines.append(line)
    return "\n".join(re.split(r"[$;]", line)[0] for line in lines
                     if not line.lstrip().startswith("*"))


def read_values(path, rows, corners):
    """Attach every figure of a values.csv to its row; a garbled line raises."""
    by_name = {row.name: row for row in rows}
    seen = set()
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise ValueError(f"{path}: header {header} is not {','.join(HEADER)}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(HEADER):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
            name, where, text, unit, netlist = (item.strip() for item in fields)
            if name not in by_name:
                raise ValueError(f"{path}:{number}: no row {name!r} in the limits")
            if (name, where) in seen:
                raise ValueError(f"{path}:{number}: {name} at {where!r} given twice")
            seen.add((name, where))
            row = by_name[name]
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: value {text!r} is not finite")
            if unit != row.unit:
                raise ValueError(f"{path}:{number}: unit {unit!r}, the limits say {row.unit!r}")
            if not netlist:
                raise ValueError(f"{path}:{number}: no netlist")
            corner, at, sample = parse_where(where, corners, f"{path}:{number}")
            row.figures.append(Figure(corner, at, sample, value, where, netlist))

    # a row is measured in full or not at all, so a worst is never taken over part of a run
    for row in rows:
        if row.figures and len(row.figures) != row.expected:
            raise ValueError(f"{path}: row {row.name} has {len(row.figures)} figures, "
                             f"its corners, at points and samples make {row.expected}")


def parse_where(where, corners, place):
    words = where.split()
    if not words or words[0] not in corners:
        raise ValueError(f"{place}: where {where!r} names no corner of the limits")
    sample = None
    if len(words) >= 3 and words[-2] == "sample":
        if not words[-1].isdigit():
            raise ValueError(f"{place}: sample {words[-1]!r} is not a number")
        sample = int(words[-1])
        words = words[:-2]
    if any("=" not in word for word in words[1:]):
        raise ValueError(f"{place}: where {where!r} is garbled")
    return words[0], " ".join(words[1:]), sample


# -----------------------------------------------------------------------------
# Typical and worst figures
# -----------------------------------------------------------------------------

def read_floors(path):
    """{row: floor} of a floors file written by studies/floor_table.py."""
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != FLOOR_HEADER:
        raise ValueError(f"{path}: header {reader.fieldnames} is not {FLOOR_HEADER}")
    floors = {}
    for number, entry in enumerate(reader, start=2):
        try:
            value = float(entry["floor_dbc"])
        except (TypeError, ValueError):
            raise ValueError(f"{path}: row {number} has no floor: {entry}") from None
        if not math.isfinite(value) or entry["row"] in floors:
            raise ValueError(f"{path}: row {number} ({entry['row']}) is not a new finite floor")
        floors[entry["row"]] = value
    if not floors:
        raise ValueError(f"{path}: no floors")
    return floors


def margin(row, value):
    """Distance to the nearer limit, negative outside."""
    margins = []
    if row.low is not None:
        margins.append(value - row.low)
    if row.high is not None:
        margins.append(row.high - value)
    return min(margins)


def worst(row):
    """The figure with the least margin; the first of equals."""
    if not row.figures:
        return None
    return min(row.figures, key=lambda figure: margin(row, figure.value))


def typical(row):
    """Return (value, notes) at tt, or (None, []) when the row has no tt figure.

    Samples at one at point give their median, and several at points give
    the one with the least margin.
    """
    points = {}
    for figure in row.figures:
        if figure.corner == "tt":
            points.setdefault(figure.at, []).append(figure)
    if not points:
        return None, []
    notes = []
    values = []
    for figures in points.values():
        if any(figure.sample is not None for figure in figures):
            notes = [MEDIAN_NOTE]
            values.append(statistics.median(figure.value for figure in figures))
        else:
            if len(figures) != 1:
                raise ValueError(f"row {row.name}: {len(figures)} figures at one tt point")
            values.append(figures[0].value)
    if len(values) > 1:
        notes.append(AT_NOTE)
    return min(values, key=lambda value: margin(row, value)), notes


def source(row, figure, drawn):
    # signoff marks a row "schematic" whenever any block of it is one, so a
    # bench that simulates a drawn cell is taken to have run its extraction,
    # as a whole signoff run does
    if row.bench == MODEL:
        return MODEL_SOURCE
    if figure is not None and figure.netlist == "layout":
        return EXTRACTED
    if row.bench in drawn:
        return EXTRACTED_CORE
    return SCHEMATIC


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def number(value):
    return f"{value:.6g}"


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{number(row.low)} to {number(row.high)}"
    if row.low is not None:
        return f"at least {number(row.low)}"
    return f"at most {number(row.high)}"


def shown(row, value, floors, notes):
    """The cell of a value, or 'above' its row's floor where it reads higher."""
    floor = floors.get(row.name)
    if floor is None or row.low is None or value <= floor:
        return number(value)
    if FLOOR_NOTE not in notes:
        notes.append(FLOOR_NOTE)
    return f"above {floor:.1f} [#{footnote_label(FLOOR_NOTE)}]_"


def table_rows(configs, root, floors=None):
    """One line of cells for each specification row of every configuration."""
    floors = floors or {}
    lines = []
    names = set()
    notes = []
    for config_path, values_path in configs:
        limits_path, corners, rows = read_limits(config_path, root)
        read_values(values_path, rows, corners)
        drawn = drawn_benches(config_path, root)
        label = os.path.splitext(os.path.basename(config_path))[0]
        for row in rows:
            name = row.name if row.name not in names else f"{row.name} ({label})"
            names.add(row.name)
            least = worst(row)
            value, row_notes = typical(row)
            marks = ""
            for note in row_notes:
                if note not in notes:
                    notes.append(note)
                marks += f" [#{footnote_label(note)}]_"
            if least is None:
                typical_cell, worst_cell, where_cell = NOT_MEASURED, NOT_MEASURED, ""
            else:
                typical_cell = ("not run at tt" if value is None
                                else shown(row, value, floors, notes) + marks)
                worst_cell = shown(row, least.value, floors, notes)
                if margin(row, least.value) < 0:
                    worst_cell += " (not met)"
                where_cell = least.where
            lines.append([name, row.about, limit_text(row), typical_cell, worst_cell,
                          where_cell, row.unit, source(row, least, drawn)])
    return lines, notes


def footnote_label(note):
    return {MEDIAN_NOTE: "median", AT_NOTE: "atpoints", FLOOR_NOTE: "floor"}[note]


def values_name(values_path, config):
    """values_path from the root of the clone that made it, or its bare name.

    The clone root is the nearest folder above values_path that holds config,
    a path relative to the project root, so no machine's own folders reach
    the generated file.
    """
    folder = os.path.dirname(os.path.abspath(values_path))
    while True:
        if os.path.isfile(os.path.join(folder, config)):
            return os.path.relpath(os.path.abspath(values_path), folder)
        parent = os.path.dirname(folder)
        if parent == folder:
            return os.path.basename(values_path)
        folder = parent


def render(configs, run, root, floors=None, floors_label=None):
    lines, notes = table_rows(configs, root, floors)
    inputs = []
    for config_path, values_path in configs:
        limits_path, _, _ = read_limits(config_path, root)
        config = os.path.relpath(config_path, root)
        inputs.append(f"{values_name(values_path, config)} ({config}, "
                      f"limits {os.path.relpath(limits_path, root)})")
    if floors_label:
        inputs.append(f"settling floors {floors_label}")
    text = [f".. Generated by studies/datasheet_table.py from the {run}: "
            + "; ".join(inputs) + ". Do not edit.", ""]
    text += [".. list-table::", "   :header-rows: 1", "   :widths: 14 26 10 9 9 14 6 12", ""]
    header = ["Row", "Parameter", "Limit", "Typical", "Worst", "Worst at", "Unit", "Source"]
    for cells in [header] + lines:
        for index, cell in enumerate(cells):
            lead = "   * - " if index == 0 else "     - "
            text.append((lead + cell).rstrip())
    for note in (MEDIAN_NOTE, AT_NOTE, FLOOR_NOTE):
        if note in notes:
            text += ["", f".. [#{footnote_label(note)}] {note}"]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--values", nargs=2, action="append", required=True,
                        metavar=("CONFIG", "VALUES"),
                        help="a signoff configuration and the spec/values.csv of its whole run")
    parser.add_argument("--run", required=True, help='e.g. "CI run of .ci/run on commit 6a88391"')
    parser.add_argument("--floors", default=os.path.join(ROOT, "doc", "floors.csv"),
                        help="settling floors of the suppression rows (studies/floor_table.py)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "electrical.rst"))
    parser.add_argument("--root", default=ROOT)
    args = parser.parse_args(argv)
    configs = [(os.path.join(args.root, config), values) for config, values in args.values]
    text = render(configs, args.run, args.root, read_floors(args.floors),
                  os.path.relpath(args.floors, args.root))
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
