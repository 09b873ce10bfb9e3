# =============================================================================
# test_wakeup.py : settled final level of the wake-up envelope
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))

from roamix.netlist import Device  # noqa: E402
from common import dummy_nodesets  # noqa: E402
from wakeup import final_level  # noqa: E402

T_MID = np.arange(0, 60e-9, 0.2e-9)


def settling(tau):
    return 0.24 * (1 - np.exp(-T_MID / tau))


def test_settled_envelope_gives_its_level():
    amplitude = 0.24 * (1 + 0.02 * np.sin(2 * np.pi * 240e6 * T_MID))
    assert final_level(T_MID, amplitude, 50e-9, 60e-9) == pytest.approx(0.24, rel=0.01)


def test_level_is_not_halved_or_doubled():
    level = final_level(T_MID, settling(2e-9), 50e-9, 60e-9)
    assert 0.23 < level < 0.25


def test_rising_envelope_fails():
    # 20 ns time constant: 0.7 dB short at 50 ns, rising 0.15 dB over the span
    with pytest.raises(ValueError, match="still moves"):
        final_level(T_MID, settling(20e-9), 50e-9, 60e-9)


def test_falling_envelope_fails():
    with pytest.raises(ValueError, match="still moves"):
        final_level(T_MID, 0.24 * (1 + np.exp(-T_MID / 20e-9)), 50e-9, 60e-9)


def test_span_outside_the_envelope_fails():
    with pytest.raises(ValueError, match="too few"):
        final_level(T_MID, settling(2e-9), 70e-9, 80e-9)


def test_unequal_lengths_fail():
    with pytest.raises(ValueError, match="differ"):
        final_level(T_MID, settling(2e-9)[:-1], 50e-9, 60e-9)


def test_dead_output_fails():
    with pytest.raises(ValueError, match="no output"):
        final_level(T_MID, np.zeros_like(T_MID), 50e-9, 60e-9)


def test_nodeset_only_on_open_dummy_emitters():
    devices = [Device("xdut.xq1", "npn13g2", ("outn", "basep", "tail", "0"), {}),
               Device("xdut.xqd1", "npn13g2", ("vcc", "vcc", "dum1", "0"), {}),
               Device("xdut.xqd2", "npn13g2", ("vcc", "vcc", "tail", "0"), {}),
               Device("xdut.xqf", "npn13g2", ("vcc", "basep", "clk", "0"), {})]
    assert dummy_nodesets(devices) == [".nodeset v(dum1)={vdd-0.5}"]


def test_no_dummies_no_nodesets():
    assert dummy_nodesets([Device("xdut.xq1", "npn13g2", ("c", "b", "e", "0"), {})]) == []
