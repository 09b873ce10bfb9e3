# =============================================================================
# test_spice.py
# Tests of the ngspice runner and readers
# =============================================================================

import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from roamix.spice import Session, read_measures, read_raw, read_wrdata, run_ngspice

CASES = Path(__file__).parent / "cases"

RC_DECK = """rc step test
V1 in 0 PULSE(0 1 0 1p 1p 1 2)
R1 in out 1k
C1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 10p 4n
wrdata rc_out.txt v(out) i(v1)
meas tran vout_end FIND v(out) AT=4n
.endc
.end
"""


# -----------------------------------------------------------------------------
# read_wrdata
# -----------------------------------------------------------------------------

def test_wrdata_transient():
    data = read_wrdata(CASES / "rc_step.wrdata", ["v(out)", "I(V1)"])
    assert data["time"][-1] == pytest.approx(4e-9)
    assert data["v(out)"][4] == pytest.approx(1 - math.exp(-1), rel=1e-8)
    assert data["I(V1)"][0] == pytest.approx(-1e-3)
    assert set(data) == {"time", "v(out)", "I(V1)"}


def test_wrdata_complex_ac():
    data = read_wrdata(CASES / "rc_lowpass.wrdata", ["v(out)"])
    corner = data["v(out)"][2]
    assert data["frequency"][2] == pytest.approx(1 / (2 * math.pi * 1e-9))
    assert corner == pytest.approx(0.5 - 0.5j, abs=1e-8)


def write_case(tmp_path, text):
    path = tmp_path / "case.txt"
    path.write_text(text)
    return path


HEADER = " time  v(a)  v(b)\n"


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"),
    (HEADER, "no data rows"),
    ("0 1 2\n1e-9 1 2\n", "no header"),
    (HEADER + "0 1 2\n1e-9 1\n", "2 columns"),
    (HEADER + "0 1 2\n1e-9 1 x\n", "not a finite number"),
    (HEADER + "0 1 2\n1e-9 1 nan\n", "not a finite number"),
    (HEADER + "0 1 2\n2e-9 1 2\n1e-9 1 2\n", "does not increase at data row 3"),
    (HEADER + "0 1 2\n0 1 2\n", "does not increase"),
    (HEADER + "0 1 2\n1e-9 1 2\n", "'v(c)' not in header"),
])
def test_wrdata_rejects(tmp_path, text, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        read_wrdata(write_case(tmp_path, text), ["v(a)", "v(c)"])


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


# -----------------------------------------------------------------------------
# read_measures
# -----------------------------------------------------------------------------

LOG = """
Circuit: quadrature error bench
No. of Data Rows : 414
vmax                =  9.499668e-01 at=  4.000000e-09
vce_max = 1.234000e+00
quad_error_deg = -0.5
"""


def test_measures_found():
    values = read_measures(LOG, ["vmax", "VCE_MAX", "quad_error_deg"])
    assert values == {"vmax": 0.9499668, "VCE_MAX": 1.234, "quad_error_deg": -0.5}


def test_measures_repeated_same_value():
    assert read_measures(LOG + "vce_max = 1.234\n", ["vce_max"]) == {"vce_max": 1.234}


@pytest.mark.parametrize("extra, name, message", [
    ("", "idd_ma", "not found"),
    ("", "error", "not found"),
    ("idd_ma = failed\n", "idd_ma", "'failed', not a finite"),
    ("idd_ma = nan\n", "idd_ma", "not a finite"),
    ("idd_ma =\n", "idd_ma", "not a finite"),
    ("vce_max = 1.5\n", "vce_max", "conflicting"),
])
def test_measures_rejects(extra, name, message):
    with pytest.raises(ValueError, match=message):
        read_measures(LOG + extra, [name])


# -----------------------------------------------------------------------------
# run_ngspice
# -----------------------------------------------------------------------------

def test_ngspice_rc_run(tmp_path):
    (tmp_path / "rc.cir").write_text(RC_DECK)
    log = run_ngspice("rc.cir", tmp_path, timeout_s=120)
    assert (tmp_path / "rc.log").read_text() == log
    assert read_measures(log, ["vout_end"])["vout_end"] == pytest.approx(1 - math.exp(-4), rel=2e-3)

    data = read_wrdata(tmp_path / "rc_out.txt", ["v(out)", "i(v1)"])
    expected = 1 - np.exp(-data["time"] / 1e-9)
    assert np.max(np.abs(data["v(out)"] - expected)) < 2e-3
    assert data["i(v1)"][-1] == pytest.approx(-(1 - expected[-1]) / 1e3, rel=0.02)


def test_ngspice_missing_library(tmp_path):
    (tmp_path / "bad.cir").write_text(RC_DECK.replace("R1 ", ".lib nokit.lib tt\nR1 "))
    with pytest.raises(RuntimeError, match="nokit"):
        run_ngspice("bad.cir", tmp_path, timeout_s=120)
    assert "nokit" in (tmp_path / "bad.log").read_text()


def test_ngspice_timestep_too_small(tmp_path):
    deck = ("runaway test\nC1 x 0 1p\nB1 0 x I = 1e-3*exp(v(x)*40)\n.ic v(x)=0\n"
            ".control\ntran 1p 10n uic\n.endc\n.end\n")
    (tmp_path / "runaway.cir").write_text(deck)
    with pytest.raises(RuntimeError, match="Timestep too small"):
        run_ngspice("runaway.cir", tmp_path, timeout_s=120)


def test_ngspice_time_out(tmp_path):
    (tmp_path / "long.cir").write_text(RC_DECK.replace("tran 10p 4n", "tran 1f 10u 0 1f"))
    with pytest.raises(RuntimeError, match="no finish within 1 s"):
        run_ngspice("long.cir", tmp_path, timeout_s=1)


def test_ngspice_missing_deck(tmp_path):
    with pytest.raises(ValueError, match="deck not found"):
        run_ngspice("absent.cir", tmp_path, timeout_s=10)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put a stand-in ngspice first on PATH that prints a given log and exit status."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "any.cir").write_text("stand-in\n.end\n")

    def install(log_text, status):
        script = bin_dir / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'LOG'\n{log_text}\nLOG\nexit {status}\n")
        script.chmod(0o755)
    return install


@pytest.mark.parametrize("log_text, status, message", [
    ("No. of Data Rows : 10", 1, "exit status 1"),
    ("Error: no such vector v(x)", 0, "Error: no such vector"),
    ("ERROR: fatal error in ngspice, exit(1)", 0, "ERROR: fatal"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-11", 0, "Timestep too small"),
    ("tran simulation(s) aborted", 0, r"simulation\(s\) aborted"),
])
def test_ngspice_log_failures(tmp_path, fake_ngspice, log_text, status, message):
    fake_ngspice(log_text, status)
    with pytest.raises(RuntimeError, match=message) as caught:
        run_ngspice("any.cir", tmp_path, timeout_s=30)
    assert log_text.splitlines()[0] in str(caught.value)


def test_ngspice_clean_log_with_error_names(tmp_path, fake_ngspice):
    fake_ngspice("Circuit: quadrature Error bench\nquad_error_deg = 1.2", 0)
    log = run_ngspice("any.cir", tmp_path, timeout_s=30)
    assert read_measures(log, ["quad_error_deg"]) == {"quad_error_deg": 1.2}


# -----------------------------------------------------------------------------
# Interactive session
# -----------------------------------------------------------------------------

SESSION_DECK = """session test
.param vv=1
V1 a 0 {vv}
R1 a b 1k
R2 b 0 3k
.end
"""


def test_session_keeps_the_circuit_across_commands(tmp_path):
    (tmp_path / "rc.sp").write_text(SESSION_DECK)
    session = Session("rc.sp", tmp_path)
    try:
        first = session.measures("op\nlet vb = v(b)\necho \"vb = $&vb\"", ["vb"])
        session.command("alterparam vv=2\nreset")
        second = session.measures("op\nlet vb = v(b)\necho \"vb = $&vb\"", ["vb"])
    finally:
        session.close()
    assert first["vb"] == pytest.approx(0.75, rel=1e-6)
    assert second["vb"] == pytest.approx(1.5, rel=1e-6)
    assert "vb = 0.75" in (tmp_path / "session.log").read_text()


def test_session_fails_on_an_error(tmp_path):
    (tmp_path / "rc.sp").write_text(SESSION_DECK)
    session = Session("rc.sp", tmp_path)
    with pytest.raises(RuntimeError, match="no such vector|Error"):
        session.command("op\nmeas op x find v(nonode)")
    session.close()


def test_session_fails_on_a_missing_deck(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        Session("none.sp", tmp_path)


def test_session_reads_long_output_to_its_marker(tmp_path):
    # A long listing arrives in large pieces; the marker must still be seen.
    (tmp_path / "rc.sp").write_text(SESSION_DECK)
    session = Session("rc.sp", tmp_path)
    try:
        lines = session.command("tran 1u 2m\nprint v(b)", timeout_s=30)
        again = session.measures("let x = 3\necho \"x = $&x\"", ["x"], timeout_s=30)
    finally:
        session.close()
    assert sum(1 for line in lines if line.strip()[:1].isdigit()) > 1000
    assert again["x"] == 3


# -----------------------------------------------------------------------------
# Binary raw files
# -----------------------------------------------------------------------------

RAW_DECK = """raw test
V1 a 0 pwl(0 0 1u 1)
R1 a b 1k
R2 b 0 3k
.control
tran 10n 1u
set filetype=binary
write rc.raw v(a) v(b)
.endc
.end
"""


def _raw(tmp_path):
    (tmp_path / "raw.sp").write_text(RAW_DECK)
    run_ngspice("raw.sp", tmp_path, timeout_s=60)
    return tmp_path / "rc.raw"


def test_read_raw_gives_the_divider_ramp(tmp_path):
    wave = read_raw(_raw(tmp_path))
    assert np.all(np.diff(wave["time"]) > 0)
    assert wave["v(b)"][-1] == pytest.approx(0.75, rel=1e-6)
    assert np.allclose(wave["v(b)"], 0.75 * wave["v(a)"], atol=1e-9)


def test_read_raw_fails_on_a_cut_file(tmp_path):
    path = _raw(tmp_path)
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(ValueError, match="bytes of data"):
        read_raw(path)


def test_read_raw_fails_on_a_text_file(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("Title: x\nNo. Variables: 1\nValues:\n0 1\n")
    with pytest.raises(ValueError, match="not a binary raw file"):
        read_raw(path)
