# =============================================================================
# test_floor_table.py : reading the floor runs and comparing two steps
# =============================================================================
import csv
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "studies"))

import floor_table  # noqa: E402

STARTS_NS = np.arange(2.0, 12.0, 0.25)


def write_runs(folder, condition, runs, columns=floor_table.COLUMNS, carrier=None):
    """One floor.csv with the given {(run, vdd, temp): ratio(start_ns)} runs.

    carrier, where given, is the carrier's ratio(start_ns) for every run.
    """
    path = folder / condition / "floor.csv"
    path.parent.mkdir(parents=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for (run, vdd, temp), ratio in runs.items():
            for start in STARTS_NS:
                image = 0.1 * ratio(start)
                tone = 0.1 * carrier(start) if carrier else 0j
                row = dict(run=run, vdd=vdd, temp=temp, ph=16, gn=16, start_ns=f"{start:.3f}",
                           wanted_re=0.1, wanted_im=0.0, image_re=image.real,
                           image_im=image.imag, carrier_re=tone.real, carrier_im=tone.imag)
                writer.writerow([row[column] for column in columns])
    return path


def settled(start_ns, level=1e-3, settle_ns=5.0, early=1e-2):
    return level + (early if start_ns < settle_ns else 0) + 0j


def test_read_runs_known_answer(tmp_path):
    write_runs(tmp_path, "tt_sample_1", {("trimmed", 2.5, 27): settled})
    runs = floor_table.read_runs(tmp_path)
    (key, (starts, ratios)), = runs.items()
    assert key == ("tt_sample_1", "trimmed", 2.5, 27.0)
    assert starts[0] == pytest.approx(2e-9)
    assert ratios[0] == pytest.approx(11e-3)
    assert ratios[-1] == pytest.approx(1e-3)


def test_summary_takes_the_later_settling_run(tmp_path):
    late = lambda start: settled(start, settle_ns=7.0)  # noqa: E731
    write_runs(tmp_path, "tt_sample_1", {("untrimmed", 2.5, 27): settled,
                                         ("trimmed", 2.5, 27): settled, ("end", 2.375, 85): late})
    write_runs(tmp_path, "tt_sample_2", {("untrimmed", 2.5, 27): settled,
                                         ("trimmed", 2.5, 27): late, ("end", 2.375, 85): settled})
    text = "\n".join(floor_table.summary(floor_table.read_runs(tmp_path)))
    assert "suppression_trimmed (40 dBc): read from 7.00 ns" in text
    assert "suppression_ends (35 dBc): read from 7.00 ns" in text
    assert "function_typical, function_corners (30 dBc): read from 5.00 ns" in text


def test_compare_distance(tmp_path):
    write_runs(tmp_path / "a", "tt_sample_1", {("end", 2.375, 85): settled})
    write_runs(tmp_path / "b", "tt_sample_1",
               {("end", 2.375, 85): lambda start: settled(start) + 1e-4})
    line, = floor_table.compare(floor_table.read_runs(tmp_path / "a"),
                                floor_table.read_runs(tmp_path / "b"), 6e-9)
    assert "distance -80.00 dBc" in line


def test_read_runs_rejects(tmp_path):
    with pytest.raises(ValueError, match="no floor.csv"):
        floor_table.read_runs(tmp_path)
    write_runs(tmp_path / "short", "tt_sample_1", {("end", 2.375, 85): settled},
               columns=floor_table.COLUMNS[:-2])
    with pytest.raises(ValueError, match="missing"):
        floor_table.read_runs(tmp_path / "short")
    path = write_runs(tmp_path / "garbled", "tt_sample_1", {("end", 2.375, 85): settled})
    path.write_text(path.read_text().replace("0.1,0.0", "0.1,oops", 1))
    with pytest.raises(ValueError, match="floor.csv:2"):
        floor_table.read_runs(tmp_path / "garbled")
    write_runs(tmp_path / "unknown", "tt_sample_1", {("ends", 2.375, 85): settled})
    with pytest.raises(ValueError, match="not usable"):
        floor_table.read_runs(tmp_path / "unknown")


def test_floors_use_the_rows_own_corners(tmp_path):
    late = lambda start: settled(start, settle_ns=7.0)  # noqa: E731
    write_runs(tmp_path, "tt_sample_1", {("untrimmed", 2.5, 27): settled,
                                         ("trimmed", 2.5, 27): settled, ("end", 2.375, 85): settled})
    write_runs(tmp_path, "fast_hot_sample_1", {("untrimmed", 2.5, 27): late,
                                               ("trimmed", 2.5, 27): late, ("end", 2.375, 85): late})
    table = {row: (start, error, floor) for row, start, error, floor, _
             in floor_table.floors(floor_table.read_runs(tmp_path))}
    # at 6 ns the typical runs have settled and the fast_hot ones still carry -40 dBc
    assert table["suppression_trimmed"][1] == -np.inf
    assert table["suppression_ends"][1] == pytest.approx(-40.0, abs=1e-6)
    assert table["suppression_ends"][2] == pytest.approx(15.4, abs=1e-6)
    assert table["function_corners"][1] == pytest.approx(-40.0, abs=1e-6)


def test_carrier_floor_reads_the_carrier_and_not_the_image(tmp_path):
    # the image settles by 5 ns and the carrier only by 7 ns, so at the
    # 4.5 ns end start the carrier row carries -40 dBc of error and the
    # image row the same, while from a settled image the carrier's differs
    late = lambda start: settled(start, settle_ns=7.0)  # noqa: E731
    write_runs(tmp_path, "tt_sample_1", {("end", 2.375, 85): settled}, carrier=late)
    image = floor_table.read_runs(tmp_path)
    carrier = floor_table.read_runs(tmp_path, tone="carrier")
    (_, (_, image_ratios)), = image.items()
    (_, (_, carrier_ratios)), = carrier.items()
    assert image_ratios[-1] == pytest.approx(1e-3)
    assert carrier_ratios[-1] == pytest.approx(1e-3)
    assert carrier_ratios[STARTS_NS.tolist().index(6.0)] == pytest.approx(11e-3)
    assert image_ratios[STARTS_NS.tolist().index(6.0)] == pytest.approx(1e-3)
    (row, start, error, floor, runs), = floor_table.floors(carrier, floor_table.CARRIER_LIMITS)
    assert (row, runs) == ("carrier_nulled_ends", 1)
    assert start == pytest.approx(4.5e-9)
    assert error == pytest.approx(-40.0, abs=1e-6)
    assert floor == pytest.approx(15.4, abs=1e-6)


def test_write_floors_holds_the_carrier_row(tmp_path):
    write_runs(tmp_path, "tt_sample_1", {("untrimmed", 2.5, 27): settled,
                                         ("trimmed", 2.5, 27): settled, ("end", 2.375, 85): settled},
               carrier=settled)
    out = tmp_path / "floors.csv"
    floor_table.write_floors(floor_table.read_runs(tmp_path),
                             floor_table.read_runs(tmp_path, tone="carrier"), out, "test runs")
    rows = out.read_text().splitlines()
    assert rows[0] == "# Generated by studies/floor_table.py from test runs. Do not edit."
    assert [line.split(",")[0] for line in rows[2:]] == [
        "function_typical", "function_corners", "suppression_trimmed",
        "suppression_trimmed_stretch", "suppression_ends", "carrier_nulled_ends"]
