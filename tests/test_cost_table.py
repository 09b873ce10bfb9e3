# =============================================================================
# test_cost_table.py : run times of the bench folders
# =============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "studies"))

import cost_table  # noqa: E402


def run_folder(root, config, bench, run, start, stop):
    folder = root / config / "spec" / bench / run
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), ("run.log", stop)):
        (folder / name).write_text("x")
        os.utime(folder / name, (when, when))


def test_costs_known_answer(tmp_path):
    run_folder(tmp_path, "roamix", "trim", "tt_sample_1", 1000, 1500)
    run_folder(tmp_path, "roamix", "trim", "tt_sample_2", 1000, 1300)
    run_folder(tmp_path, "core", "divide", "tt_fin_1", 2000, 2020)
    costs = cost_table.bench_costs(str(tmp_path))
    assert costs[("roamix", "trim")] == (2, 800, 500)
    assert costs[("core", "divide")] == (1, 20, 20)
    lines = cost_table.table(costs, 100.0)
    assert lines[1].split()[:2] == ["roamix", "trim"]
    assert lines[1].split()[-2] == "8.0"
    assert lines[-1].split()[-1] == "8.2"


def test_costs_reject(tmp_path):
    with pytest.raises(ValueError, match="no bench runs"):
        cost_table.bench_costs(str(tmp_path))
    (tmp_path / "roamix" / "spec" / "ssb" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError, match="no files"):
        cost_table.bench_costs(str(tmp_path))
    with pytest.raises(ValueError, match="ssb run"):
        cost_table.table({("roamix", "ssb"): (1, 10.0, 10.0)}, 0)
