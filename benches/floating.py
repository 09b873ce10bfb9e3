#!/usr/bin/env python3
# =============================================================================
# floating.py : DC path from every HBT base in power-down
# =============================================================================
import math
import os
import re
import sys

# one BLAS thread, set before numpy loads
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

from common import TOP, Context, stimulus  # noqa: E402

from roamix.netlist import npn_devices  # noqa: E402

# Every node gets this to ground, so a base with no path of its own reads it
# (1e4 Mohm) instead of stopping the operating point on a singular matrix.
# It lowers a 10 Mohm reading by 0.1 %. Above 1e12 it falls under the pivot
# tolerance, and a floating HBT then fails the operating point.
RSHUNT_OHM   = 1e10
PIN_DRIVERS  = {"vlop", "vlon", "rlop", "rlon", "bbip", "bbin", "bbqp", "bbqn",
                "rbip", "rbin", "rbqp", "rbqn"}
IMPEDANCE    = re.compile(r"^output_impedance_at_v\(([^)]+)\)\s*=\s*(\S+)", re.MULTILINE)


def open_pins(text):
    """The stimulus less its LO and baseband sources, so those pins float.

    Its .nodeset goes too: ngspice 45 crashes in .tf after one, and in
    power-down the bias loop has only its off state to find.
    """
    kept, dropped = [], set()
    for line in text.splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if name == ".nodeset":
            continue
        if name in PIN_DRIVERS:
            dropped.add(name)
        else:
            kept.append(line)
    if dropped != PIN_DRIVERS:
        raise RuntimeError("stimulus lacks " + ", ".join(sorted(PIN_DRIVERS - dropped)))
    return "\n".join(kept)


def main():
    context = Context()
    stimulus_text = open_pins(stimulus())
    devices = npn_devices([context.netlist, TOP], stimulus_text)
    bases = sorted({device.nodes[1] for device in devices} - {"0", "vcc"})

    body = f"""
.param fclk=10.5e9 fbb=120e6 abb=0 bbcm=1.3 dci=0 dcq=0 ph=16 gn=16
.option rshunt={RSHUNT_OHM:g}
Vpd pd 0 {{vdd}}
{stimulus_text}

.control
foreach node {' '.join(bases)}
  reset
  tf v($node) vcc
  print all
end
.endc
"""
    deck = context.deck("floating.sp", "roamix HBT base paths in power-down, pins open", body)
    log = context.run(deck, minutes=6)

    paths = {}
    for node, text in IMPEDANCE.findall(log):
        node = node.lower()
        if node in paths:
            raise RuntimeError(f"base {node} measured twice")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        # A singular or undefined result counts as no path at all.
        paths[node] = value if math.isfinite(value) and value > 0 else RSHUNT_OHM
    missing = [node for node in bases if node not in paths]
    if missing:
        raise RuntimeError(f"no .tf result for {len(missing)} bases: {', '.join(missing[:5])}")

    worst = max(bases, key=lambda node: paths[node])
    print(f"bases checked: {len(bases)} nodes of {len(devices)} HBTs")
    shunted = [node for node in bases if paths[node] >= 0.5 * RSHUNT_OHM]
    if shunted:
        print(f"bases with no DC path: {', '.join(shunted)}")
    if len(shunted) == len(bases):
        print("every base reads the shunt, so the operating point is not valid")
    print(f"worst base: {worst} at {paths[worst] / 1e6:.4g} Mohm")
    print(f"base_path_mohm = {paths[worst] / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
