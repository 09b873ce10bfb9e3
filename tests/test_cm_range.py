# =============================================================================
# test_cm_range.py : HBT groups and peaks of the common-mode study
# =============================================================================

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "studies"))

from cm_range import (OffsetContext, baseband_tails, group_peaks, hbt_group,  # noqa: E402
                      vbc_limit)
from roamix.netlist import Device  # noqa: E402


# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("path, nodes, group", [
    ("xdut.xpath.xmixi.xq1a", ("xdut.xpath.xmixi.qep", "bbip", "xdut.xpath.xmixi.bep"),
     "baseband pairs"),
    ("xdut.xpath.xmixq.xq4", ("xdut.xpath.sl_n", "xdut.loqn", "xdut.xpath.xmixq.qep"), "quads"),
    ("xdut.xpath.xmixq.xinj.xq3b", ("xdut.xpath.xmixq.qen", "xdut.xpath.xmixq.xinj.ap",
                                    "xdut.xpath.gtb"), "trim pairs"),
    ("xdut.xpath.xout.xq1", ("outn", "xdut.xpath.sl_p", "xdut.xpath.xout.eop"), "output pair"),
    ("xdut.xcore.xbufi.xqp1", ("xdut.loin", "xdut.xcore.xbufi.basep", "xdut.xcore.xbufi.tail"),
     "LO buffers"),
    ("xdut.xcore.x568", ("xdut.loin", "xdut.xcore.xbufi_basep", "xdut.xcore.xbufi_tail"),
     "LO buffers"),
    # schematic and flat extraction names of the same latch devices
    ("xdut.xcore.xdiv.xqadp1", ("xdut.xcore.xdiv.a_n", "xdut.xcore.xdiv.b_n",
                                "xdut.xcore.xdiv.a_d"), "latch data pairs"),
    ("xdut.xcore.x554", ("xdut.xcore.latch_ip", "xdut.xcore.latch_qp", "xdut.xcore.xdiv_a_d"),
     "latch data pairs"),
    ("xdut.xcore.x604", ("xdut.xcore.latch_qn", "xdut.xcore.latch_qp", "xdut.xcore.xdiv_b_r"),
     "latch hold pairs"),
    ("xdut.xcore.x590", ("xdut.xcore.xdiv_a_r", "xdut.xcore.xdiv_clkn", "xdut.xcore.xdiv_a_e"),
     "clock pairs"),
    ("xdut.xcore.x556", ("vcc", "xdut.xcore.xdiv_termn", "xdut.xcore.xdiv_clkn"),
     "followers and dummies"),
    ("xdut.xbias.xloop.xq1", ("xdut.xbias.xloop.na", "xdut.xbias.xloop.na", "0"), "bias"),
])
def test_group_of_each_kind(path, nodes, group):
    assert hbt_group(path, nodes) == group


def test_a_tail_name_alone_is_not_a_latch():
    assert hbt_group("xdut.xcore.x1", ("xdut.xcore.n1", "xdut.xcore.n2", "xdut.xcore.data_d")) \
        == "other"


def test_too_few_nets_fail():
    with pytest.raises(ValueError, match="3 nets|2 nets"):
        hbt_group("xdut.xpath.xout.xq1", ("outn", "xdut.xpath.sl_p"))


def mos(path, drain, gate):
    return Device(path, "sg13_hv_nmos", (drain, gate, "0", "0"), {})


def test_baseband_tails_are_the_mixer_nmos_on_nsig():
    devices = [mos("xdut.xpath.xmixi.xmt", "xdut.xpath.xmixi.bt", "xdut.nsig"),
               mos("xdut.xpath.xmixq.xmt", "xdut.xpath.xmixq.bt", "xdut.nsig"),
               mos("xdut.xpath.xmixi.xmb1", "xdut.xpath.xmixi.qep", "xdut.nlo"),
               mos("xdut.xpath.xout.xmt1", "xdut.xpath.xout.eop", "xdut.nsig")]
    assert baseband_tails(devices) == ["xdut.xpath.xmixi.bt", "xdut.xpath.xmixq.bt"]


def test_mixers_without_tails_fail():
    with pytest.raises(ValueError, match="no NMOS"):
        baseband_tails([mos("xdut.xpath.xout.xmt1", "xdut.xpath.xout.eop", "xdut.nsig")])


def test_latch_data_pairs_take_their_exception_hot_only():
    assert vbc_limit("latch data pairs", 85) == 0.35
    assert vbc_limit("latch data pairs", -20) == 0.3
    assert vbc_limit("latch hold pairs", 85) == 0.3
    assert vbc_limit("baseband pairs", 85) == 0.3


# -----------------------------------------------------------------------------
# Peaks
# -----------------------------------------------------------------------------

GROUPS = {"a": "quads", "b": "quads", "c": "baseband pairs"}


def test_known_peaks():
    values = {"a": [0.10, 0.25, 0.20], "b": [0.05, 0.15, 0.30], "c": [-0.4, 0.296, 0.2]}
    peaks = group_peaks(values, GROUPS)
    assert peaks == {"quads": (0.30, "b", 2), "baseband pairs": (0.296, "c", 1)}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_device_wins_in_either_order(order):
    traces = {"a": [0.0, 0.31, 0.1], "b": [0.29, 0.0, 0.1]}
    peaks = group_peaks({device: traces[device] for device in order}, GROUPS)
    assert peaks["quads"] == (0.31, "a", 1)


def test_negative_values_keep_their_sign():
    peaks = group_peaks({"c": [-0.5, -0.2, -0.3]}, GROUPS)
    assert peaks["baseband pairs"] == (-0.2, "c", 1)


def test_device_without_group_fails():
    with pytest.raises(ValueError, match="no group"):
        group_peaks({"a": [0.1], "z": [0.2]}, GROUPS)


def test_no_traces_fail():
    with pytest.raises(ValueError, match="no device"):
        group_peaks({}, GROUPS)


def test_unequal_lengths_fail():
    with pytest.raises(ValueError, match="samples"):
        group_peaks({"a": [0.1, 0.2], "b": [0.1]}, GROUPS)


def test_empty_trace_fails():
    with pytest.raises(ValueError, match="samples"):
        group_peaks({"a": []}, GROUPS)


def test_nan_fails():
    with pytest.raises(ValueError, match="non-finite"):
        group_peaks({"a": [0.1, np.nan]}, GROUPS)


# -----------------------------------------------------------------------------
# Stimulus line of the compression bench
# -----------------------------------------------------------------------------

class Recorder:
    dir = "."
    netlist = "cells.spice"

    def __init__(self):
        self.bodies = []

    def deck(self, name, title, body, **options):
        self.bodies.append(body)
        return name


def test_stimulus_line_moves_to_the_common_mode_and_offset():
    recorder = Recorder()
    context = OffsetContext(recorder, 1.35, 0.02)
    context.deck("run.sp", "title", ".param abb=0.1 bbcm=1.3 dci=0 dcq=0 ph=16 gn=16\nVpd pd 0 0")
    assert recorder.bodies == [".param abb=0.1 bbcm=1.35 dci=0.02 dcq=0.02 ph=16 gn=16\nVpd pd 0 0"]


def test_changed_stimulus_line_fails():
    context = OffsetContext(Recorder(), 1.25, 0.02)
    with pytest.raises(RuntimeError, match="exactly once"):
        context.deck("run.sp", "title", ".param abb=0.1 bbcm={cm} dci=0 dcq=0")
