# =============================================================================
# test_mid_gain.py : single-channel runs of the mid-code gain study
# =============================================================================

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "studies"))

from mid_gain import channel_gain_db, single_channel  # noqa: E402

with open(os.path.join(ROOT, "benches", "macro.inc")) as handle:
    MACRO = handle.read()


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

def source(text, name):
    lines = [line for line in text.splitlines() if line.startswith(name + " ")]
    assert len(lines) == 1
    return lines[0]


def test_i_alone_keeps_the_cosine_and_every_dc_term():
    text = single_channel(MACRO, "i")
    assert "abb * min(time / 1n, 1) * cos(" in source(text, "Bbip")
    assert "abb * min(time / 1n, 1) * cos(" in source(text, "Bbin")
    for name in ("Bbqp", "Bbqn"):
        line = source(text, name)
        assert "abb" not in line
        assert "0 * min(time / 1n, 1) * sin(" in line
        assert "bbcm" in line and "dcq / 2" in line


def test_q_alone_keeps_the_sine():
    text = single_channel(MACRO, "q")
    assert "abb" not in source(text, "Bbip") and "abb" not in source(text, "Bbin")
    assert "abb * min(time / 1n, 1) * sin(" in source(text, "Bbqp")


def test_stimulus_without_the_tone_terms_fails():
    with pytest.raises(ValueError, match="exactly two pins"):
        single_channel(MACRO.replace("abb * min(time / 1n, 1) * sin(", "abq * sin("), "i")


def test_unknown_channel_fails():
    with pytest.raises(ValueError, match="neither"):
        single_channel(MACRO, "x")


# -----------------------------------------------------------------------------
# Gain ratio
# -----------------------------------------------------------------------------

def test_known_ratio():
    # Q gives 0.11 V in each sideband against 0.10 V from I, phases aside
    i_only = (0.10j, -0.10)
    q_only = (0.11, 0.11j)
    assert channel_gain_db(i_only, q_only) == pytest.approx(20 * math.log10(1.1), abs=1e-12)


def test_swapped_runs_flip_the_sign():
    i_only = (0.05, 0.05)
    q_only = (0.10, 0.10)
    assert channel_gain_db(i_only, q_only) == pytest.approx(6.0206, abs=1e-4)
    assert channel_gain_db(q_only, i_only) == pytest.approx(-6.0206, abs=1e-4)


def test_missing_sideband_fails():
    with pytest.raises(ValueError, match="wanted and image"):
        channel_gain_db((0.1,), (0.1, 0.1))


def test_silent_run_fails():
    with pytest.raises(ValueError, match="no finite output"):
        channel_gain_db((0.0, 0.0), (0.1, 0.1))


def test_nan_fails():
    with pytest.raises(ValueError, match="no finite output"):
        channel_gain_db((0.1, 0.1), (float("nan"), 0.1))
