#!/usr/bin/env python3
# =============================================================================
# wakeup.py : power-down release and entry, envelope and HBT stress
# =============================================================================
import os
import sys

import numpy as np
from common import TOP, Context, dummy_nodesets, stimulus, thermal_nodesets

from roamix.measure import cycle_envelope, vce_max_conducting, wake_time
from roamix.netlist import npn_devices
from roamix.spice import read_raw

F_WANTED    = 5.25e9 - 120e6
IC_MIN      = 10e-6
MAX_STEP    = "3p"      # 2 ps read the same wake_ns and at most 1.5 mV more vce_max at tt

# PD timing
# Release is timed from the middle of its edge and the envelope ends where the
# entry edge starts. Entry comes 40 ns after release, so a wake-up of up to
# 30 ns is judged against a settled final level, and a slower one fails the
# settle check of the final span instead of reading short.
PD_EDGE     = 0.1e-9
T_RELEASE   = 2.05e-9
T_ENTRY     = 42.1e-9
T_STOP      = 48e-9
FINAL_SPAN  = 10e-9
FINAL_DRIFT = 0.1


def current(path):
    return f"@q.{path}.qnpn13g2[ic]"


def final_level(t_mid, amplitude, start, stop, max_drift_db=FINAL_DRIFT):
    """Mean envelope from start to stop, checked for a settled output.

    The means of the two halves of the span must agree within max_drift_db,
    otherwise the output is still moving and the run is too short to judge.
    """
    t_mid = np.asarray(t_mid, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if t_mid.shape != amplitude.shape:
        raise ValueError("envelope times and amplitudes differ in length")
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


def main():
    context = Context()
    macro = stimulus()
    devices = npn_devices([context.netlist, TOP], macro)
    nets = sorted({net for device in devices for net in (device.nodes[0], device.nodes[2])} - {"0"})

    saves = [f"save {' '.join(f'v({net})' for net in nets[i:i + 20])}"
             for i in range(0, len(nets), 20)]
    saves += [f"save {' '.join(current(device.path) for device in devices[i:i + 10])}"
              for i in range(0, len(devices), 10)]
    release = T_RELEASE - PD_EDGE / 2
    body = "\n".join([
        ".param fclk=10.5e9 fbb=120e6 abb=0.125 ph=16 gn=16",
        f"Vpd pd 0 pwl(0 {{vdd}} {release:g} {{vdd}} {release + PD_EDGE:g} 0 "
        f"{T_ENTRY:g} 0 {T_ENTRY + PD_EDGE:g} {{vdd}})",
        macro,
        thermal_nodesets(context.netlist, macro),
        *dummy_nodesets(devices),
        ".control",
        "save v(outp) v(outn)",
        *saves,
        f"tran 1p {T_STOP:g} 0 {MAX_STEP}",
        "set filetype=binary",
        "write wakeup.raw",
        ".endc",
    ])
    deck = context.deck("wakeup.sp", "roamix power-down release and entry, full-scale tone", body)
    context.run(deck, minutes=12)
    wave = read_raw(os.path.join(context.dir, "wakeup.raw"))
    missing = [name for name in [f"v({net})" for net in nets]
               + [current(device.path) for device in devices] if name not in wave]
    if missing:
        raise RuntimeError(f"{len(missing)} vectors not in wakeup.raw: {', '.join(missing[:4])}")
    time = wave["time"]

    # wake-up from the envelope of the wanted tone
    vout = wave["v(outp)"] - wave["v(outn)"]
    t_mid, amplitude = cycle_envelope(time, vout, F_WANTED, T_RELEASE, T_ENTRY)
    final = final_level(t_mid, amplitude, T_ENTRY - FINAL_SPAN, T_ENTRY)
    wake = wake_time(t_mid, amplitude, T_RELEASE, final=final, tol_db=1.0)

    # stress over the whole run
    def voltage(net):
        return np.zeros_like(time) if net == "0" else wave[f"v({net})"]

    traces = {device.path: (voltage(device.nodes[0]) - voltage(device.nodes[2]),
                            wave[current(device.path)])
              for device in devices}
    vce, worst, index = vce_max_conducting(traces, ic_min=IC_MIN)

    print(f"final wanted tone: {final * 1e3:.2f} mV peak differential")
    print(f"worst HBT: {worst} at {time[index] * 1e9:.3f} ns, "
          f"ic {traces[worst][1][index] * 1e6:.1f} uA, {len(devices)} HBTs checked")
    print(f"wake_ns = {wake * 1e9:.3f}")
    print(f"vce_max_v = {vce:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
