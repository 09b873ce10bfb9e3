#!/usr/bin/env python3
# =============================================================================
# attribute.py : LO phase error of one mismatch sample, block by block
# =============================================================================
"""Reruns one sample of the divide bench with the HBT mismatch of a single
device group kept and every other drawn emitter area reset to 1.

Usage: attribute.py RUN_FOLDER OUT_FOLDER

RUN_FOLDER is one sample's folder left by `signoff sim ... divide`, holding
run.sp and cells.spice. Every run keeps the same draw, so the figures of the
groups add up to that of the whole sample, less the shared MOS and resistor
part, which the run with every HBT reset shows.
"""
import os
import re
import shutil
import subprocess
import sys

# one BLAS thread, set before numpy loads
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))

from common import write_spiceinit  # noqa: E402

from roamix.measure import quadrature  # noqa: E402
from roamix.netlist import KIT_CELLS, Netlist  # noqa: E402
from roamix.spice import read_wrdata  # noqa: E402

T_START = 4e-9
GROUPS = [
    ("every HBT", r"."),
    ("clock buffer (first cut only)", r"^xcore\.xdiv\.xqk"),
    ("clock followers", r"^xcore\.xdiv\.xqf"),
    ("latch A clock pair", r"^xcore\.xdiv\.xqac"),
    ("latch B clock pair", r"^xcore\.xdiv\.xqbc"),
    ("latch A data and hold pairs", r"^xcore\.xdiv\.xqa[dr]"),
    ("latch B data and hold pairs", r"^xcore\.xdiv\.xqb[dr]"),
    ("output followers", r"^xcore\.xdiv\.xqo"),
    ("LO buffers", r"^xcore\.xbuf"),
    ("bias", r"^xbias\."),
    ("mixer quads", r"^xq[iq]"),
    ("no HBT (MOS and resistors)", r"^$"),
]


def npn_paths(deck, cells):
    """Every npn13G2 instance of the deck, by its ngspice path."""
    netlist = Netlist()
    netlist.add_text(cells)
    deck = re.sub(r"(?ims)^\.subckt\b.*?^\.ends\b[^\n]*$", "", deck)
    netlist.add_text(re.sub(r"(?im)^\.include\b.*$", "", deck))
    paths = []
    for instance in netlist.top:
        if instance.cell in KIT_CELLS and instance.cell != "npn13g2":
            continue
        paths += [device.path for device in netlist.devices("npn13g2", top=instance.name)]
    return paths


def lag_error(folder, name):
    wave = read_wrdata(os.path.join(folder, name), ["lo_i", "lo_q"])
    _, lag = quadrature(wave["time"], wave["lo_i"], wave["lo_q"], T_START)
    return lag - 90


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    source, out = sys.argv[1:]
    os.makedirs(out, exist_ok=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(os.path.join(source, name), out)
    write_spiceinit(out)
    with open(os.path.join(out, "run.sp")) as handle:
        deck = handle.read()
    with open(os.path.join(out, "cells.spice")) as handle:
        paths = npn_paths(deck, handle.read())
    if not paths:
        raise RuntimeError(f"no npn13G2 instance found in {source}")

    print(f"{'group':32s} {'devices':>7s} {'error (deg)':>12s}")
    for label, pattern in GROUPS:
        keep = re.compile(pattern)
        kept = [path for path in paths if keep.search(path)]
        if not kept and pattern != "^$":
            print(f"{label:32s} {0:7d} {'none drawn':>12s}")
            continue
        resets = [f"alter @q.{path}.qnpn13g2[area] = 1" for path in paths if path not in kept]
        tag = re.sub(r"\W+", "_", label).strip("_")
        wave = f"lo_{tag}.txt"
        text = deck.replace(".control", ".control\n" + "\n".join(resets), 1)
        text = text.replace("divide_lo.txt", wave)
        with open(os.path.join(out, f"run_{tag}.sp"), "w") as handle:
            handle.write(text)
        with open(os.path.join(out, f"run_{tag}.log"), "w") as log:
            subprocess.run(["ngspice", "-b", f"run_{tag}.sp"], cwd=out, stdout=log,
                           stderr=subprocess.STDOUT, check=True, timeout=600)
        print(f"{label:32s} {len(kept):7d} {lag_error(out, wave):+12.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
