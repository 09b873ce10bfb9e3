# =============================================================================
# test_model.py : model parameters and record measurements
# =============================================================================
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "studies"))

import common  # noqa: E402
import records  # noqa: E402
from roamix.model import (harmonics, op1db, rapp, rapp_fit, read_code_tables,  # noqa: E402
                          read_parameters, sidebands, source_expression, thevenin)

F = 5.25e9


# -----------------------------------------------------------------------------
# LO at the quads
# -----------------------------------------------------------------------------

def test_harmonics_known_answer():
    t = np.linspace(0, 4e-9, 8001)
    x = 2.2 + 0.3 * np.cos(2 * np.pi * F * t + 0.4) + 0.05 * np.cos(2 * np.pi * 3 * F * t - 1.0)
    dc, phasors = harmonics(t, x, F, 4e-9, 10, 3)
    assert dc == pytest.approx(2.2, abs=1e-4)
    assert abs(phasors[0]) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(phasors[0]) == pytest.approx(0.4, abs=1e-3)
    assert abs(phasors[1]) < 1e-4
    assert phasors[2] == pytest.approx(0.05 * np.exp(-1j), abs=1e-4)


def test_harmonics_refuses_a_window_outside_the_data():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(ValueError):
        harmonics(t, np.cos(2 * np.pi * F * t), F, 1e-9, 10, 3)
    with pytest.raises(ValueError):
        harmonics(t, np.cos(2 * np.pi * F * t), F, 1e-9, 2, 0)


def test_thevenin_adds_the_drop_of_the_load_current():
    source = thevenin([0.2 + 0.1j, 0.05], [1e-3j, -2e-4], 250)
    assert source == pytest.approx([0.2 + 0.35j, 0.0])
    with pytest.raises(ValueError):
        thevenin([0.2], [1e-3, 2e-3], 250)
    with pytest.raises(ValueError):
        thevenin([0.2], [1e-3], 0)


def test_source_expression_evaluates_to_the_phasors():
    phasors = [0.4 * np.exp(0.3j), 0.02 * np.exp(-2.0j)]
    text = source_expression(2.1, phasors, F)
    t = np.linspace(0, 1e-9, 50)
    value = eval(text, {"cos": np.cos, "time": t})  # noqa: S307
    expected = (2.1 + 0.4 * np.cos(2 * np.pi * F * t + 0.3)
                + 0.02 * np.cos(2 * np.pi * 2 * F * t - 2.0))
    assert value == pytest.approx(expected, abs=1e-5)


# -----------------------------------------------------------------------------
# Modulator equations
# -----------------------------------------------------------------------------

def test_sidebands_of_a_balanced_modulator():
    wanted, image = sidebands(0.0, 1.0, 0.0)
    assert wanted == pytest.approx(1.0)
    assert image == pytest.approx(0.0)


def test_sidebands_of_a_phase_error_and_its_trim():
    phi = math.radians(1.0)
    wanted, image = sidebands(0.0, 1.0, phi)
    assert abs(image / wanted) == pytest.approx(math.tan(phi / 2), rel=1e-9)
    # c = -sin(phi) with the gain restored cancels it, the other sign doubles it
    _, trimmed = sidebands(-math.sin(phi), 1 / math.cos(phi), phi)
    _, wrong = sidebands(math.sin(phi), 1 / math.cos(phi), phi)
    assert abs(trimmed) < 0.01 * abs(image)
    assert abs(wrong) > 1.9 * abs(image)


def test_rapp_known_answer():
    assert rapp(0.01, 1.3, 0.5, 2.0) == pytest.approx(0.013, rel=1e-6)
    assert rapp(0.5 / 1.3, 1.3, 0.5, 2.0) == pytest.approx(0.5 / 2 ** 0.25, rel=1e-9)


def test_rapp_fit_recovers_its_parameters_in_either_order():
    drives = np.array([0.04, 0.15, 0.3])
    outputs = rapp(drives, 0.95, 0.4, 1.26)
    for order in (slice(None), slice(None, None, -1)):
        gain, vsat, smooth = rapp_fit(drives[order], outputs[order])
        assert gain == pytest.approx(0.95, rel=1e-4)
        assert vsat == pytest.approx(0.4, rel=1e-3)
        assert smooth == pytest.approx(1.26, rel=1e-3)


def test_rapp_fit_refuses_expansion_and_bad_points():
    with pytest.raises(ValueError):
        rapp_fit([0.04, 0.15, 0.3], [0.04, 0.16, 0.34])
    with pytest.raises(ValueError):
        rapp_fit([0.04, 0.15], [0.04, 0.15])
    with pytest.raises(ValueError):
        rapp_fit([0.04, 0.15, 0.3], [0.04, float("nan"), 0.3])
    with pytest.raises(ValueError):
        rapp_fit([0.04, 0.0, 0.3], [0.04, 0.1, 0.3])


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def test_op1db_known_answer():
    inputs = np.linspace(-30, 5, 36)
    outputs = inputs + 2 - 10 * np.log10(1 + 10 ** (inputs / 10))
    # the drop reaches 1 dB where 10^(x/10) = 10^0.1 - 1, at x = -5.87 dB
    expected = 10 * math.log10(10 ** 0.1 - 1) + 2 - 1
    assert op1db(outputs, inputs) == pytest.approx(expected, abs=0.02)


def test_op1db_refuses_a_sweep_without_compression_or_garbled():
    inputs = np.linspace(-30, -10, 5)
    with pytest.raises(ValueError):
        op1db(inputs + 2, inputs)
    with pytest.raises(ValueError):
        op1db([0.0], [0.0])
    with pytest.raises(ValueError):
        op1db([1.0, float("nan")], [0.0, 1.0])
    with pytest.raises(ValueError):
        op1db([1.0, 2.0], [1.0, 0.0])


LOG = """model parameter gain                  0.9479   from path_1..3
model parameter vsat                0.402321   from path_1..3
gain_error_db = 0.005
"""


def test_read_parameters_known_answer():
    assert read_parameters(LOG, ["gain", "vsat"]) == {"gain": 0.9479, "vsat": 0.402321}


def test_read_parameters_refuses_missing_repeated_or_garbled():
    with pytest.raises(ValueError):
        read_parameters(LOG, ["gain", "smooth"])
    with pytest.raises(ValueError):
        read_parameters(LOG + LOG, ["gain"])
    with pytest.raises(ValueError):
        read_parameters("model parameter gain 0.9x from path\n", ["gain"])


def code_lines(phase_step, gain_step, skip=None):
    lines = ["phase_step_deg = 0.4225"]
    for code in range(32):
        if code != skip:
            lines.append(f"code {code:2d}: phase {phase_step * (code - 15.5):+7.3f} deg, "
                         f"gain {gain_step * (code - 15.5):+7.4f} dB")
    return "\n".join(lines) + "\n"


def test_read_code_tables_known_answer():
    phase, gain = read_code_tables(code_lines(0.42, -0.08))
    assert phase[0] == pytest.approx(-6.51, abs=1e-3)
    assert phase[31] == pytest.approx(6.51, abs=1e-3)
    assert gain[0] == pytest.approx(1.24, abs=1e-4)
    assert gain[16] == pytest.approx(-0.04, abs=1e-4)


def test_read_code_tables_of_a_replica_run():
    with open(os.path.join(ROOT, "tests", "cases", "trimstep_codes.log")) as handle:
        phase, gain = read_code_tables(handle.read())
    assert phase[0] == pytest.approx(-6.742) and phase[31] == pytest.approx(6.723)
    assert gain[0] == pytest.approx(-1.4132) and gain[31] == pytest.approx(1.2036)
    assert np.all(np.diff(phase) > 0) and np.all(np.diff(gain) > 0)


def test_read_code_tables_refuses_missing_repeated_or_garbled():
    with pytest.raises(ValueError):
        read_code_tables(code_lines(0.42, 0.08, skip=7))
    with pytest.raises(ValueError):
        read_code_tables(code_lines(0.42, 0.08) + "code  3: phase +1.000 deg, gain +0.1000 dB\n")
    with pytest.raises(ValueError):
        read_code_tables(code_lines(0.42, 0.08, skip=5) + "code  5: phase +1.0x deg, gain 0 dB\n")
    with pytest.raises(ValueError):
        read_code_tables(code_lines(0.42, 0.08, skip=5) + "code  5: phase nan deg, gain 0 dB\n")
    with pytest.raises(ValueError):
        read_code_tables(code_lines(0.42, 0.08) + "code 32: phase +1.000 deg, gain +0.1000 dB\n")


def write_replica(runs, sample, text):
    folder = runs / "trimstep" / "spec" / "trimstep" / f"tt_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_replica_tables_in_sample_order(tmp_path):
    write_replica(tmp_path, 2, code_lines(0.40, 0.07))
    write_replica(tmp_path, 1, code_lines(0.44, 0.09))
    tables = records.replica_tables(str(tmp_path))
    assert [sample for sample, _, _ in tables] == [1, 2]
    assert tables[0][1][31] == pytest.approx(math.radians(0.44 * 15.5), abs=1e-5)
    assert tables[1][2][31] == pytest.approx(0.07 * 15.5, abs=1e-4)


def test_replica_tables_need_two_whole_samples(tmp_path):
    write_replica(tmp_path, 1, code_lines(0.44, 0.09))
    with pytest.raises(RuntimeError):
        records.replica_tables(str(tmp_path))
    write_replica(tmp_path, 2, code_lines(0.44, 0.09, skip=31))
    with pytest.raises(ValueError):
        records.replica_tables(str(tmp_path))


# -----------------------------------------------------------------------------
# Model decks
# -----------------------------------------------------------------------------

def test_model_stimulus_puts_the_model_in_place_of_the_macro():
    text = common.model_stimulus()
    assert "Ndut " in text and "roamix_va" in text
    assert "Xdut " not in text and ".ic" not in text and ".nodeset" not in text


def test_model_deck_needs_the_compiled_model(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "OSDI", str(tmp_path / "missing.osdi"))
    with pytest.raises(RuntimeError):
        common.model_deck(str(tmp_path), "m", {"gain": 1.0}, 2.5, 0.075, 16, 16, 10e-9)
