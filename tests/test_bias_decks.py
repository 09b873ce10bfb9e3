# =============================================================================
# test_bias_decks.py : lineloop and pdcurrent measurements on known circuits
# =============================================================================

import cmath
import math
from pathlib import Path
from string import Template

import pytest

from roamix.spice import read_measures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def bench_tail(name, start):
    """The bench deck from its first line that begins with start."""
    text = (ROOT / "benches" / name).read_text()
    index = text.find("\n" + start)
    assert index >= 0, f"{name} has no line starting {start!r}"
    return text[index + 1:]


def run_case(tmp_path, case, fields, tail):
    deck = Template((CASES / case).read_text()).substitute(fields) + tail
    (tmp_path / "case.sp").write_text(deck)
    return run_ngspice("case.sp", tmp_path, timeout_s=120)


# -----------------------------------------------------------------------------
# lineloop: two-pole loops of known margin
# -----------------------------------------------------------------------------

def two_pole_margin(gain, pole):
    """Phase margin of gain / ((1 + jf/1 MHz)(1 + jf/pole)), by bisection."""
    def loop(f):
        return gain / ((1 + 1j * f / 1e6) * (1 + 1j * f / pole))
    low, high = 1e3, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low)))


def run_lineloop(tmp_path, nlo, nsig):
    fields = {"nlo_gain": nlo[0], "nlo_pole": nlo[1], "nsig_gain": nsig[0], "nsig_pole": nsig[1]}
    return run_case(tmp_path, "lineloop_loops.sp", fields, bench_tail("lineloop.sp", ".control"))


NAMES = ["nlo_margin_deg", "nsig_margin_deg", "phase_margin_deg", "nlo_dc_gain_db"]


@pytest.mark.parametrize("nlo, nsig", [
    ((100, 3e8), (100, 1e8)),
    ((100, 1e8), (100, 3e8)),
])
def test_lineloop_margins_and_worse(tmp_path, nlo, nsig):
    values = read_measures(run_lineloop(tmp_path, nlo, nsig), NAMES)
    assert values["nlo_margin_deg"] == pytest.approx(two_pole_margin(*nlo), abs=0.5)
    assert values["nsig_margin_deg"] == pytest.approx(two_pole_margin(*nsig), abs=0.5)
    assert values["phase_margin_deg"] == min(values["nlo_margin_deg"], values["nsig_margin_deg"])
    assert values["nlo_dc_gain_db"] == pytest.approx(40, abs=0.1)


@pytest.mark.parametrize("nlo, nsig, positive", [
    ((100, 3e8), (-100, 3e8), "nsig"),
    ((-100, 3e8), (100, 3e8), "nlo"),
])
def test_lineloop_positive_feedback_reads_no_margin(tmp_path, nlo, nsig, positive):
    log = run_lineloop(tmp_path, nlo, nsig)
    values = read_measures(log, NAMES)
    assert f"{positive} loop phase at DC" in log
    assert values[f"{positive}_margin_deg"] == 0
    assert values["phase_margin_deg"] == 0


def test_lineloop_without_a_crossing_fails(tmp_path):
    with pytest.raises(RuntimeError):
        log = run_lineloop(tmp_path, (100, 3e8), (0.5, 3e8))
        read_measures(log, ["phase_margin_deg"])


# -----------------------------------------------------------------------------
# pdcurrent: settled and drifting supply loads
# -----------------------------------------------------------------------------

def run_pdcurrent(tmp_path, mean, drift, ripple):
    fields = {"mean": mean, "drift": drift, "ripple": ripple}
    return run_case(tmp_path, "pdcurrent_load.sp", fields, bench_tail("pdcurrent.sp", "* window edges"))


# A window one picosecond off whole periods misreads by 4e-4 of the ripple.
@pytest.mark.parametrize("ripple", [0, 7e-6, 50e-6])
def test_pdcurrent_settled_load(tmp_path, ripple):
    values = read_measures(run_pdcurrent(tmp_path, 0.3e-6, 0, ripple),
                           ["idd_ua", "idd_early_ua", "idd_late_ua"])
    tolerance = 0.0015 + 1e-4 * ripple * 1e6
    assert values["idd_ua"] == pytest.approx(0.3, abs=tolerance)
    assert values["idd_early_ua"] == pytest.approx(0.3, abs=tolerance)


@pytest.mark.parametrize("drift", [0.02, -0.02])
def test_pdcurrent_drifting_load_gives_no_figure(tmp_path, drift):
    log = run_pdcurrent(tmp_path, 0.3e-6, drift, 7e-6)
    values = read_measures(log, ["idd_early_ua", "idd_late_ua"])
    assert (values["idd_late_ua"] > values["idd_early_ua"]) == (drift > 0)
    assert "still moving" in log
    with pytest.raises(ValueError, match="not found"):
        read_measures(log, ["idd_ua"])


def test_pdcurrent_slow_drift_within_the_window_agreement(tmp_path):
    values = read_measures(run_pdcurrent(tmp_path, 0.3e-6, 0.002, 7e-6), ["idd_ua"])
    assert values["idd_ua"] == pytest.approx(0.3 * (1 + 0.002 * 6.67), rel=0.005)


def test_pdcurrent_without_window_source_fails(tmp_path):
    tail = bench_tail("pdcurrent.sp", "* window edges").replace("Vwin ", "* Vwin ")
    deck = Template((CASES / "pdcurrent_load.sp").read_text()).substitute(
        mean=0.3e-6, drift=0, ripple=7e-6) + tail
    (tmp_path / "case.sp").write_text(deck)
    with pytest.raises(RuntimeError):
        run_ngspice("case.sp", tmp_path, timeout_s=120)
