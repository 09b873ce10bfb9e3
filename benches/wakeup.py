#!/usr/bin/env python3
# =============================================================================
# wakeup.py : power-down release and entry, envelope and HBT stress
# =============================================================================
import os
import sys

import numpy as np
from common import TOP, Context, stimulus

from roamix.measure import cycle_envelope, vce_max_conducting, wake_time
from roamix.netlist import npn_devices
from roamix.spice import read_raw

F_WANTED   = 5.25e9 - 120e6
# release is timed from the middle of the PD edge, the envelope ends where
# the entry edge starts
T_RELEASE  = 5.05e-9
T_ENTRY    = 85e-9
T_STOP     = 100e-9
FINAL_SPAN = 10e-9
IC_MIN     = 10e-6


def current(path):
    return f"@q.{path}.qnpn13g2[ic]"


def main():
    context = Context()
    macro = stimulus()
    devices = npn_devices([context.netlist, TOP], macro)
    nets = sorted({net for device in devices for net in (device.nodes[0], device.nodes[2])} - {"0"})

    saves = [f"save {' '.join(f'v({net})' for net in nets[i:i + 20])}"
             for i in range(0, len(nets), 20)]
    saves += [f"save {' '.join(current(device.path) for device in devices[i:i + 10])}"
              for i in range(0, len(devices), 10)]
    # PD held high, released at 5 ns and asserted at 85 ns, with 100 ps edges
    body = "\n".join([
        ".param fclk=10.5e9 fbb=120e6 abb=0.125 ph=16 gn=16",
        "Vpd pd 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 85n 0 85.1n {vdd})",
        macro,
        ".control",
        "save v(outp) v(outn)",
        *saves,
        f"tran 1p {T_STOP:g} 0 2p",
        "set filetype=binary",
        "write wakeup.raw",
        ".endc",
    ])
    deck = context.deck("wakeup.sp", "roamix power-down release and entry, full-scale tone", body)
    context.run(deck, minutes=18)
    wave = read_raw(os.path.join(context.dir, "wakeup.raw"))
    missing = [name for name in [f"v({net})" for net in nets]
               + [current(device.path) for device in devices] if name not in wave]
    if missing:
        raise RuntimeError(f"{len(missing)} vectors not in wakeup.raw: {', '.join(missing[:4])}")
    time = wave["time"]

    # wake-up from the envelope of the wanted tone
    vout = wave["v(outp)"] - wave["v(outn)"]
    t_mid, amplitude = cycle_envelope(time, vout, F_WANTED, T_RELEASE, T_ENTRY)
    tail = (t_mid >= T_ENTRY - FINAL_SPAN) & (t_mid < T_ENTRY)
    final = amplitude[tail].mean()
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
