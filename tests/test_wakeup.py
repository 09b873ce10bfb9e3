# =============================================================================
# test_wakeup.py : wake-up envelope, entry times and the end of PD entry
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))

from roamix.netlist import Device  # noqa: E402
from common import dummy_nodesets  # noqa: E402
import wakeup  # noqa: E402
from wakeup import entry_finished, final_level, first_judged, judge  # noqa: E402

T_MID = np.arange(0, 60e-9, 0.2e-9)
RELEASE = wakeup.T_RELEASE
# a first-order rise reaches 1 dB under its final level after ln(1 / (1 - 10^-0.05)) tau
TAU_TO_1DB = np.log(1 / (1 - 10 ** (-1 / 20)))


def settling(tau):
    return 0.24 * (1 - np.exp(-T_MID / tau))


def wake_envelope(delay, tau, entry):
    """Envelope of one carrier period each, zero until delay after release, then a first-order rise."""
    t_mid = np.arange(RELEASE, entry, 1 / wakeup.F_WANTED) + 0.5 / wakeup.F_WANTED
    since = np.clip(t_mid - RELEASE - delay, 0, None)
    return t_mid, 0.2 * (1 - np.exp(-since / tau))


class FakeRun:
    def __init__(self, delay, tau, entry):
        self.entry = entry
        self.t_mid, self.amplitude = wake_envelope(delay, tau, entry)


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


# -----------------------------------------------------------------------------
# Wake-up and entry times
# -----------------------------------------------------------------------------

def test_wake_time_is_delay_plus_rise():
    entry = wakeup.T_ENTRIES[0]
    t_mid, amplitude = wake_envelope(12e-9, 1e-9, entry)
    wake, final = judge(t_mid, amplitude, RELEASE, entry)
    assert wake == pytest.approx(12e-9 + TAU_TO_1DB * 1e-9, abs=0.2e-9)
    assert final == pytest.approx(0.2, rel=1e-3)


def test_wake_up_too_slow_for_the_entry_fails():
    entry = wakeup.T_ENTRIES[0]
    # settled to 0.01 dB within the final span, but only 1 ns before it
    late = entry - RELEASE - wakeup.FINAL_SPAN - 1e-9 - TAU_TO_1DB * 0.3e-9
    t_mid, amplitude = wake_envelope(late, 0.3e-9, entry)
    with pytest.raises(ValueError, match="before the final span"):
        judge(t_mid, amplitude, RELEASE, entry)


def test_wake_up_inside_the_final_span_fails():
    entry = wakeup.T_ENTRIES[0]
    t_mid, amplitude = wake_envelope(entry - RELEASE - 6e-9, 1e-9, entry)
    with pytest.raises(ValueError, match="still moves"):
        judge(t_mid, amplitude, RELEASE, entry)


def test_no_wake_up_fails():
    entry = wakeup.T_ENTRIES[0]
    t_mid, _ = wake_envelope(0, 1e-9, entry)
    with pytest.raises(ValueError, match="no output"):
        judge(t_mid, np.zeros_like(t_mid), RELEASE, entry)


def test_late_entry_judges_up_to_the_limit():
    assert wakeup.T_ENTRIES[-1] - RELEASE - wakeup.FINAL_SPAN - wakeup.SETTLE_GAP >= 50e-9
    assert list(wakeup.T_ENTRIES) == sorted(wakeup.T_ENTRIES)


def test_entries_share_one_baseband_phase():
    phases = [entry % wakeup.BB_PERIOD for entry in wakeup.T_ENTRIES]
    assert phases == pytest.approx([42.1e-9 % wakeup.BB_PERIOD] * len(phases), abs=1e-12)


def test_fast_wake_up_takes_the_short_run_only():
    asked = []

    def simulate(entry):
        asked.append(entry)
        return FakeRun(15e-9, 1e-9, entry)

    run, wake, _ = first_judged(simulate)
    assert asked == [wakeup.T_ENTRIES[0]]
    assert wake == pytest.approx(15e-9 + TAU_TO_1DB * 1e-9, abs=0.2e-9)


def test_slow_wake_up_is_run_again_with_the_late_entry():
    asked = []

    def simulate(entry):
        asked.append(entry)
        return FakeRun(35e-9, 2e-9, entry)

    run, wake, _ = first_judged(simulate)
    assert asked == list(wakeup.T_ENTRIES)
    assert run.entry == wakeup.T_ENTRIES[-1]
    assert wake == pytest.approx(35e-9 + TAU_TO_1DB * 2e-9, abs=0.2e-9)


def test_wake_up_too_slow_for_every_entry_fails():
    with pytest.raises(ValueError):
        first_judged(lambda entry: FakeRun(56e-9, 2e-9, entry))


# -----------------------------------------------------------------------------
# End of PD entry
# -----------------------------------------------------------------------------

def entry_traces(off_at):
    time = np.linspace(0, 10e-9, 1001)
    ic = np.where(time < off_at, 1e-3, 1e-9)
    quiet = np.full_like(time, 1e-9)
    return time, ic, quiet


def test_entry_over_before_the_end_passes():
    time, ic, quiet = entry_traces(9e-9)
    entry_finished({"q1": (time, ic), "q2": (time, quiet)}, time)
    entry_finished({"q2": (time, quiet), "q1": (time, ic)}, time)


def test_hbt_still_on_at_the_end_fails():
    time, ic, quiet = entry_traces(9.8e-9)
    for traces in ({"q1": (time, ic), "q2": (time, quiet)},
                   {"q2": (time, quiet), "q1": (time, ic)}):
        with pytest.raises(ValueError, match="q1"):
            entry_finished(traces, time)
