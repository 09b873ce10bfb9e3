# =============================================================================
# test_figures.py : spectrum, envelope and records of the figure script
# =============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "studies"))

from figures import (fitted_spectrum, header_value, log_value, netlist_kind,  # noqa: E402
                     quadrature_figure, read_record, relative_db, seed_summary,
                     spectrum_figure, wakeup_figure)

F_LO   = 5.25e9
F_BB   = 120e6
PERIOD = 1 / F_BB
T0     = 2e-9


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------

def ssb_run(folder, image_dbc, printed_dbc):
    """An ssb run folder whose output holds the wanted tone, the LO and an image."""
    folder.mkdir(parents=True)
    time = np.arange(0, T0 + PERIOD + 50e-12, 2e-12)
    wanted = 0.15
    vout = (wanted * np.cos(2 * np.pi * (F_LO - F_BB) * time)
            + wanted * 10 ** (-image_dbc / 20) * np.cos(2 * np.pi * (F_LO + F_BB) * time + 0.4)
            + 0.003 * np.cos(2 * np.pi * F_LO * time))
    (folder / "ssb_out.txt").write_text(
        "time vout\n" + "".join(f"{t:.6e} {v:.10e}\n" for t, v in zip(time, vout)))
    (folder / "post.log").write_text(f"suppression_dbc = {printed_dbc:.2f}\n")
    return folder


def test_spectrum_fit_known_answer(tmp_path):
    levels, tones, printed = fitted_spectrum(ssb_run(tmp_path / "tt", 42.0, 42.0))
    assert printed == 42.0
    assert (1, -1) in tones and (1, 1) in tones
    assert levels[(1, -1)] - levels[(1, 1)] == pytest.approx(42.0, abs=0.01)
    assert levels[(1, -1)] - levels[(1, 0)] == pytest.approx(33.98, abs=0.01)
    assert levels[(1, -1)] == pytest.approx(10 * math.log10(0.15 ** 2 / 200 / 1e-3), abs=0.01)


def test_spectrum_fit_against_the_printed_figure(tmp_path):
    # the mismatch sample's post.log is checked against its own wave, not the nominal's
    ssb_run(tmp_path / "spec" / "ssb" / "tt", 52.0, 52.0)
    ssb_run(tmp_path / "spec" / "ssb" / "tt_sample_1", 38.0, 52.0)
    with pytest.raises(RuntimeError, match="tt_sample_1: tone fit gives 38.00 dBc"):
        spectrum_figure(tmp_path, "commit 0", tmp_path / "spectrum.png")
    assert not (tmp_path / "spectrum.png").exists()


def test_missing_or_garbled_ssb_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spectrum_figure(tmp_path, "commit 0", tmp_path / "spectrum.png")

    folder = tmp_path / "spec" / "ssb" / "tt"
    folder.mkdir(parents=True)
    (folder / "ssb_out.txt").write_text("time vout\n0 0.1\n1e-12 nan\n")
    with pytest.raises(FileNotFoundError, match="tt_sample_1"):
        spectrum_figure(tmp_path, "commit 0", tmp_path / "spectrum.png")

    sample = tmp_path / "spec" / "ssb" / "tt_sample_1"
    sample.mkdir()
    (sample / "ssb_out.txt").write_text("time vout\n0 0.1\n1e-12 0.2\n")
    with pytest.raises(ValueError):
        spectrum_figure(tmp_path, "commit 0", tmp_path / "spectrum.png")
    assert not (tmp_path / "spectrum.png").exists()


# -----------------------------------------------------------------------------
# Envelope
# -----------------------------------------------------------------------------

def test_envelope_relative_to_final_level():
    t_mid = np.arange(0, 42e-9, 0.2e-9)
    amplitude = np.full(t_mid.size, 0.2)
    amplitude[10] = 0.1
    amplitude[20] = 0.4
    amplitude[0] = 0.0
    levels, final = relative_db(t_mid, amplitude, 32e-9, 42e-9)
    assert final == pytest.approx(0.2)
    assert levels[10] == pytest.approx(-6.02, abs=0.01)
    assert levels[20] == pytest.approx(6.02, abs=0.01)
    assert levels[0] == -np.inf


@pytest.mark.parametrize("case", ["nan", "negative", "lengths", "no_span", "silent"])
def test_garbled_envelope_is_refused(case):
    t_mid = np.arange(0, 42e-9, 0.2e-9)
    amplitude = np.full(t_mid.size, 0.2)
    start, stop = 32e-9, 42e-9
    if case == "nan":
        amplitude[5] = np.nan
    elif case == "negative":
        amplitude[5] = -0.1
    elif case == "lengths":
        amplitude = amplitude[:-1]
    elif case == "no_span":
        start, stop = 50e-9, 60e-9
    else:
        amplitude[:] = 0
    with pytest.raises(ValueError):
        relative_db(t_mid, amplitude, start, stop)


def test_missing_wakeup_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wakeup_figure(tmp_path, "commit 0", tmp_path / "wakeup.png")


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("errors, worst", [([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0),
                                           ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0)])
def test_seed_summary_keeps_the_sign_of_the_worst(errors, worst):
    rms, found = seed_summary(errors)
    assert found == worst
    assert rms == pytest.approx(math.sqrt(6.5))


@pytest.mark.parametrize("errors", [[], [1.0, np.nan]])
def test_seed_summary_refuses_bad_input(errors):
    with pytest.raises(ValueError):
        seed_summary(errors)


def test_missing_or_gapped_seed_runs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        quadrature_figure(tmp_path, "commit 0", tmp_path / "quadrature_seeds.png")

    for seed in (1, 2, 4):
        folder = tmp_path / "spec" / "divide" / f"tt_fin_10500000000.0_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("q_lag_deg = 90.5\n")
    with pytest.raises(ValueError, match="not 1 to 3"):
        quadrature_figure(tmp_path, "commit 0", tmp_path / "quadrature_seeds.png")


def test_netlist_kind_from_cells_banners(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench ssb\n* roamix_core, extracted by the project\n* roamix_core\n"
        ".subckt roamix_core a b\n.ends\n* roamix_bias\n.subckt roamix_bias a b\n.ends\n")
    assert netlist_kind(tmp_path) == "extracted core, other blocks schematic"

    (tmp_path / "cells.spice").write_text("* roamix_core\n* roamix_bias\n")
    assert netlist_kind(tmp_path) == "every block schematic"

    (tmp_path / "cells.spice").write_text(".subckt x a b\n.ends\n")
    with pytest.raises(ValueError):
        netlist_kind(tmp_path)
    with pytest.raises(FileNotFoundError):
        netlist_kind(tmp_path / "absent")


def test_log_value_missing_or_garbled(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("q_lag_deg = 90.412\n")
    assert log_value(log, "q_lag_deg") == pytest.approx(90.412)

    log.write_text("q_lag_deg = nan\n")
    with pytest.raises(ValueError):
        log_value(log, "q_lag_deg")
    log.write_text("ratio = 2\n")
    with pytest.raises(ValueError):
        log_value(log, "q_lag_deg")
    with pytest.raises(FileNotFoundError):
        log_value(tmp_path / "absent.log", "q_lag_deg")


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

RECORD = """# Output power sweep
# op1db tt: -5.70 dBm at abb 0.1375 V
# transistor check at tt, abb 0.1375 V: model -5.678 dBm, transistors -5.647 dBm
corner       abb_v  out_dbm  gain_db
tt          0.0050  -33.468    6.532
slow_cold   0.0050  -35.100    4.900
"""


def test_record_columns_and_header_known_answer(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text(RECORD)
    header, table = read_record(path, ["corner", "abb_v", "out_dbm", "gain_db"])
    assert list(table["corner"]) == ["tt", "slow_cold"]
    assert table["out_dbm"] == pytest.approx([-33.468, -35.1])
    assert header_value(header, r"op1db tt: (-?[0-9.]+) dBm") == -5.70
    assert header_value(header, r"transistors (-?[0-9.]+) dBm") == -5.647


def test_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_record(tmp_path / "none.txt", ["corner"])
    path = tmp_path / "power.txt"
    path.write_text(RECORD.replace("-35.100", "-35.1x"))
    with pytest.raises(ValueError):
        read_record(path, ["corner", "abb_v", "out_dbm", "gain_db"])
    path.write_text(RECORD.replace("    4.900", ""))
    with pytest.raises(ValueError):
        read_record(path, ["corner", "abb_v", "out_dbm", "gain_db"])
    path.write_text(RECORD)
    with pytest.raises(ValueError):
        read_record(path, ["corner", "abb_v", "gain_db", "out_dbm"])
    with pytest.raises(ValueError):
        header_value(["op1db tt: none"], r"op1db tt: (-?[0-9.]+) dBm")
