#!/usr/bin/env python3
# =============================================================================
# wakeup.py : power-down release and entry, envelope and HBT stress
# =============================================================================
import os
import sys

# one BLAS thread, set before numpy loads
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402
from common import TOP, Context, dummy_nodesets, stimulus, thermal_nodesets  # noqa: E402

from roamix.measure import cycle_envelope, vce_max_conducting, wake_time  # noqa: E402
from roamix.netlist import npn_devices  # noqa: E402
from roamix.spice import read_raw  # noqa: E402

F_WANTED    = 5.25e9 - 120e6
IC_MIN      = 10e-6
MAX_STEP    = "3p"      # 2 ps read the same wake_ns and at most 1.5 mV more vce_max at tt

# PD timing
# Release is timed from the middle of its edge and the envelope ends where the
# entry edge starts. The short run judges a wake-up of up to 21.4 ns
# (slow_cold took 19.4 ns). A slower one fails its checks there and is run
# again with the late entry, which judges one of up to 54.7 ns, so a wake-up
# within the 50 ns limit never fails for want of run time or reads short.
# Both entries come 0.433 ns into a baseband period, because the Vce peak
# through entry at fast_hot and 85 C moves with that phase.
PD_EDGE     = 0.1e-9
PD_SOURCE   = 50        # ohm, CMOS driver
T_RELEASE   = 2.05e-9
BB_PERIOD   = 1 / 120e6
T_ENTRIES   = (4 * BB_PERIOD + 0.4333e-9, 8 * BB_PERIOD + 0.4333e-9)
ENTRY_SPAN  = 5e-9      # every HBT was off 3.9 ns after entry
ENTRY_QUIET = 0.5e-9

# settled final level
# The span is one baseband period, so its mean holds no ripple from the tones
# at multiples of fbb, and each half averages those at even multiples. The
# halves may differ by 0.02 dB per ns between their centres (0.1 dB on a
# 10 ns span).
FINAL_SPAN  = BB_PERIOD
FINAL_SLOPE = 0.02 / 1e-9   # dB/s
SETTLE_GAP  = 2e-9


def current(path):
    return f"@q.{path}.qnpn13g2[ic]"


def final_level(t_mid, amplitude, start, stop, max_drift_db=None):
    """Mean envelope from start to stop, checked for a settled output.

    The means of the two halves of the span must agree within max_drift_db
    (by default FINAL_SLOPE over half the span), otherwise the output is
    still moving and the run is too short to judge.
    """
    t_mid = np.asarray(t_mid, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if t_mid.shape != amplitude.shape:
        raise ValueError("envelope times and amplitudes differ in length")
    if max_drift_db is None:
        max_drift_db = FINAL_SLOPE * (stop - start) / 2
    middle = (start + stop) / 2
    first = amplitude[(t_mid >= start) & (t_mid < middle)]
    second = amplitude[(t_mid >= middle) & (t_mid < stop)]
    if first.size < 2 or second.size < 2:
        raise ValueError(f"too few envelope points from {start:.4e} to {stop:.4e} s")
    if not (first.mean() > 0 and second.mean() > 0):
        raise ValueError("no output in the final span")
    drift = 20 * np.log10(second.mean() / first.mean())
    if abs(drift) > max_drift_db:
        raise ValueError(f"output still moves by {drift:+.3f} dB over the final span")
    return float(np.concatenate((first, second)).mean())


def judge(t_mid, amplitude, release, entry):
    """Return (wake time, final level) of an envelope whose PD entry starts at entry.

    The final level is the mean of the last FINAL_SPAN before entry. A
    wake-up that ends less than SETTLE_GAP before that span cannot be told
    from a slow tail, so it raises as an unsettled one does.
    """
    start = entry - FINAL_SPAN
    final = final_level(t_mid, amplitude, start, entry)
    wake = wake_time(t_mid, amplitude, release, final=final, tol_db=1.0)
    if release + wake > start - SETTLE_GAP:
        raise ValueError(f"the wake-up of {wake * 1e9:.3f} ns ends less than "
                         f"{SETTLE_GAP * 1e9:g} ns before the final span")
    return wake, final


def first_judged(simulate, entries=T_ENTRIES):
    """(run, wake, final) from the first entry time whose run can judge the wake-up.

    simulate(entry) runs with PD entry at that time and returns an object
    with t_mid and amplitude. The last entry's failure raises.
    """
    for number, entry in enumerate(entries):
        run = simulate(entry)
        try:
            wake, final = judge(run.t_mid, run.amplitude, T_RELEASE, entry)
        except ValueError as reason:
            if number == len(entries) - 1:
                raise
            print(f"entry at {entry * 1e9:.2f} ns is too early to judge this wake-up: {reason}")
            continue
        return run, wake, final


def entry_finished(traces, time, ic_min=IC_MIN, quiet=ENTRY_QUIET):
    """Raise when any HBT conducts in the last quiet seconds of the run."""
    last = np.asarray(time) >= time[-1] - quiet
    busy = [path for path, (_, ic) in traces.items() if np.any(np.asarray(ic)[last] > ic_min)]
    if busy:
        raise ValueError(f"{len(busy)} HBTs still conduct at the end of the run "
                         f"({', '.join(busy[:3])}): PD entry is not over")


class Run:
    def __init__(self, context, devices, nets, macro, entry):
        self.entry = entry
        name = "wakeup" if entry == T_ENTRIES[0] else "wakeup_late"
        saves = [f"save {' '.join(f'v({net})' for net in nets[i:i + 20])}"
                 for i in range(0, len(nets), 20)]
        saves += [f"save {' '.join(current(device.path) for device in devices[i:i + 10])}"
                  for i in range(0, len(devices), 10)]
        release = T_RELEASE - PD_EDGE / 2
        body = "\n".join([
            ".param fclk=10.5e9 fbb=120e6 abb=0.125 bbcm=1.3 dci=0 dcq=0 ph=16 gn=16",
            f"Vpd spd 0 pwl(0 {{vdd}} {release:g} {{vdd}} {release + PD_EDGE:g} 0 "
            f"{self.entry:g} 0 {self.entry + PD_EDGE:g} {{vdd}})",
            f"Rpd spd pd {PD_SOURCE:g}",
            macro,
            thermal_nodesets(context.netlist, macro),
            *dummy_nodesets(devices),
            ".control",
            "save v(outp) v(outn)",
            *saves,
            f"tran 1p {self.entry + ENTRY_SPAN:g} 0 {MAX_STEP}",
            "set filetype=binary",
            f"write {name}.raw",
            ".endc",
        ])
        deck = context.deck(f"{name}.sp", "roamix power-down release and entry, full-scale tone",
                            body)
        context.run(deck, minutes=30 * entry / T_ENTRIES[0])
        self.wave = read_raw(os.path.join(context.dir, f"{name}.raw"))
        missing = [vector for vector in [f"v({net})" for net in nets]
                   + [current(device.path) for device in devices] if vector not in self.wave]
        if missing:
            raise RuntimeError(f"{len(missing)} vectors not in {name}.raw: {', '.join(missing[:4])}")
        self.time = self.wave["time"]
        vout = self.wave["v(outp)"] - self.wave["v(outn)"]
        self.t_mid, self.amplitude = cycle_envelope(self.time, vout, F_WANTED, T_RELEASE,
                                                    self.entry)


def main():
    context = Context()
    macro = stimulus()
    devices = npn_devices([context.netlist, TOP], macro)
    nets = sorted({net for device in devices for net in (device.nodes[0], device.nodes[2])} - {"0"})

    # wake-up from the envelope of the wanted tone
    run, wake, final = first_judged(lambda entry: Run(context, devices, nets, macro, entry))

    # stress over the whole run
    def voltage(net):
        return np.zeros_like(run.time) if net == "0" else run.wave[f"v({net})"]

    traces = {device.path: (voltage(device.nodes[0]) - voltage(device.nodes[2]),
                            run.wave[current(device.path)])
              for device in devices}
    entry_finished(traces, run.time)
    vce, worst, index = vce_max_conducting(traces, ic_min=IC_MIN)

    print(f"PD entry at {run.entry * 1e9:.2f} ns, final level from "
          f"{(run.entry - FINAL_SPAN) * 1e9:.2f} ns")
    print(f"final wanted tone: {final * 1e3:.2f} mV peak differential")
    print(f"worst HBT: {worst} at {run.time[index] * 1e9:.3f} ns, "
          f"ic {traces[worst][1][index] * 1e6:.1f} uA, {len(devices)} HBTs checked")
    print(f"wake_ns = {wake * 1e9:.3f}")
    print(f"vce_max_v = {vce:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
