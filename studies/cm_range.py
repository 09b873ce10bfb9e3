#!/usr/bin/env python3
# =============================================================================
# cm_range.py : compression and HBT levels at one baseband common mode
# =============================================================================
import math
import os
import re
import sys

# one BLAS thread, set before numpy loads
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))

import numpy as np  # noqa: E402
from common import TOP, Context, stimulus, thermal_nodesets  # noqa: E402

from roamix.measure import compression_db, vce_max_conducting  # noqa: E402
from roamix.netlist import Netlist, npn_devices  # noqa: E402
from roamix.spice import read_raw  # noqa: E402
import compress  # noqa: E402

F_BB        = 120e6
FULL_SCALE  = 0.25      # V peak differential, nulling offset included
OFFSET      = 0.02      # V differential on each channel, the largest nulling offset
TEMPS       = (-20, 85)
READ_START  = 4e-9
READ_STOP   = READ_START + 1 / F_BB
MAX_STEP    = "3p"
IC_MIN      = 10e-6

# Vbc rule: every switching HBT under 0.3 V, the latch data pairs under 0.35 V at 85 C
VBC_LIMIT   = 0.3
VBC_LATCH   = 0.35
SWITCHING   = ("baseband pairs", "quads", "LO buffers", "latch data pairs",
               "latch hold pairs", "clock pairs", "trim pairs", "output pair")

LO_NETS       = {"loip", "loin", "loqp", "loqn"}
BASEBAND_NETS = {"bbip", "bbin", "bbqp", "bbqn"}
OUTPUT_NETS   = {"outp", "outn"}

# latch tails on the schematic (xdiv.a_d) and on the flat extraction (xdiv_a_d)
LATCH_TAIL    = re.compile(r"(^|[._])[ab]_([dre])$")
LATCH_GROUPS  = {"d": "latch data pairs", "r": "latch hold pairs", "e": "clock pairs"}


# -----------------------------------------------------------------------------
# HBT groups and their peaks
# -----------------------------------------------------------------------------

def leaf(net):
    """A net's own name without its instance path (xdut.loip gives loip)."""
    return net.rsplit(".", 1)[-1]


def hbt_group(path, nodes):
    """Group of one npn13G2 from its instance path and its (c, b, e) nets.

    The core's devices are told by their nets, because an extracted core
    renumbers them. Signal-path devices that are neither quads, baseband
    pairs nor output pair are the trim pairs.
    """
    if len(nodes) < 3:
        raise ValueError(f"{path}: {len(nodes)} nets, expected collector, base and emitter")
    collector, base, emitter = nodes[:3]
    if leaf(base) in LO_NETS:
        return "quads"
    if leaf(collector) in LO_NETS:
        return "LO buffers"
    if leaf(base) in BASEBAND_NETS:
        return "baseband pairs"
    if leaf(collector) in OUTPUT_NETS:
        return "output pair"
    if path.startswith("xdut.xpath."):
        return "trim pairs"
    tail = LATCH_TAIL.search(emitter)
    if tail:
        return LATCH_GROUPS[tail.group(2)]
    if collector == "vcc":
        return "followers and dummies"
    if path.startswith("xdut.xbias."):
        return "bias"
    return "other"


def group_peaks(values, groups):
    """Largest value of each group: {group: (value, device, index)}.

    values maps a device to its trace, every trace on the same time points,
    and groups maps each device to its group.
    """
    if not values:
        raise ValueError("no device traces given")
    length = None
    peaks = {}
    for device, trace in values.items():
        if device not in groups:
            raise ValueError(f"{device}: no group")
        trace = np.asarray(trace, dtype=float)
        if length is None:
            length = trace.size
        if trace.ndim != 1 or trace.size != length or length == 0:
            raise ValueError(f"{device}: {trace.size} samples where the first trace has {length}")
        if not np.all(np.isfinite(trace)):
            raise ValueError(f"{device}: non-finite value")
        index = int(np.argmax(trace))
        group = groups[device]
        if group not in peaks or trace[index] > peaks[group][0]:
            peaks[group] = (float(trace[index]), device, index)
    return peaks


def baseband_tails(mos_devices):
    """Drain nets of the baseband tails: the mixers' NMOS on the nsig line."""
    drains = sorted({device.nodes[0] for device in mos_devices
                     if device.path.startswith("xdut.xpath.xmix")
                     and leaf(device.nodes[1]) == "nsig"})
    if not drains:
        raise ValueError("no NMOS on nsig in the mixers")
    return drains


def vbc_limit(group, temp):
    return VBC_LATCH if group == "latch data pairs" and temp >= 85 else VBC_LIMIT


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

class OffsetContext:
    """The run's context with every deck moved to this common mode and offset.

    The compression bench writes its own stimulus line, so that line is
    rewritten here and the bench's drive search runs unchanged.
    """

    NOMINAL = "bbcm=1.3 dci=0 dcq=0"

    def __init__(self, context, bbcm, offset):
        self.context = context
        self.dir = context.dir
        self.netlist = context.netlist
        self.stimulus = f"bbcm={bbcm:g} dci={offset:g} dcq={offset:g}"

    def deck(self, name, title, body, **options):
        if body.count(self.NOMINAL) != 1:
            raise RuntimeError(f"{name}: the bench's stimulus line no longer holds "
                               f"'{self.NOMINAL}' exactly once")
        return self.context.deck(name, title, body.replace(self.NOMINAL, self.stimulus),
                                 **options)

    def run(self, name, minutes):
        return self.context.run(name, minutes)


def compression(context, bbcm, offset):
    """(compression_db, output_dbm, drive_v) as the compression bench reads them."""
    bench = compress.Bench(OffsetContext(context, bbcm, offset))
    small = bench.output_dbm(compress.ABB_SMALL)
    gain = small - 20 * math.log10(compress.ABB_SMALL)
    drive, level, _ = compress.drive_search(lambda dbv: bench.output_dbm(10 ** (dbv / 20)),
                                            gain, 20 * math.log10(compress.ABB_MAX))
    return compression_db(gain, drive, level), level, 10 ** (drive / 20)


def current(path):
    return f"@q.{path}.qnpn13g2[ic]"


def level_run(context, devices, nets, macro, nodesets, bbcm, offset, temp):
    """Full-scale run at the corner's supply and temp; return the raw waveforms."""
    abb = (FULL_SCALE - offset) / 2
    saves = [f"save {' '.join(f'v({net})' for net in nets[i:i + 20])}"
             for i in range(0, len(nets), 20)]
    saves += [f"save {' '.join(current(device.path) for device in devices[i:i + 10])}"
              for i in range(0, len(devices), 10)]
    name = f"levels_{temp:g}C"
    body = "\n".join([
        f".param fclk=10.5e9 fbb=120e6 abb={abb:g} bbcm={bbcm:g} dci={offset:g} dcq={offset:g} "
        "ph=16 gn=16",
        "Vpd pd 0 0",
        macro,
        nodesets,
        ".control",
        *saves,
        f"tran 1p {READ_STOP + 50e-12:.5g} 0 {MAX_STEP}",
        "set filetype=binary",
        f"write {name}.raw",
        ".endc",
    ])
    title = f"roamix levels at {bbcm:g} V common mode, {temp:g} C, full scale with offsets"
    deck = context.deck(f"{name}.sp", title, body,
                        header=context.header_at(context.vdd, temp))
    context.run(deck, minutes=20)
    wave = read_raw(os.path.join(context.dir, f"{name}.raw"))
    missing = [vector for vector in [f"v({net})" for net in nets]
               + [current(device.path) for device in devices] if vector not in wave]
    if missing:
        raise RuntimeError(f"{len(missing)} vectors not in {name}.raw: {', '.join(missing[:4])}")
    return wave


def levels(wave, devices, groups, tails):
    """Peaks of one run over one baseband period from READ_START."""
    time = wave["time"]
    window = (time >= READ_START) & (time <= READ_STOP)
    if np.count_nonzero(window) < 100:
        raise RuntimeError(f"only {np.count_nonzero(window)} time points in the read window")

    def voltage(net):
        return np.zeros(np.count_nonzero(window)) if net == "0" else wave[f"v({net})"][window]

    vbc = {device.path: voltage(device.nodes[1]) - voltage(device.nodes[0]) for device in devices}
    traces = {device.path: (voltage(device.nodes[0]) - voltage(device.nodes[2]),
                            wave[current(device.path)][window]) for device in devices}
    baseband = {path: trace for path, trace in traces.items() if groups[path] == "baseband pairs"}

    # lowest baseband tail node and trim DAC output
    def lowest(nets):
        if not nets:
            raise RuntimeError("no net to read a lowest level from")
        return min(float(np.min(voltage(net))) for net in nets)

    outputs = {device.nodes[2] for device in devices if groups[device.path] == "trim pairs"}

    return {
        "vbc": group_peaks(vbc, groups),
        "vce": vce_max_conducting(traces, ic_min=IC_MIN),
        "vce_baseband": vce_max_conducting(baseband, ic_min=IC_MIN),
        "tail_low": lowest(tails),
        "dac_low": lowest(outputs),
        "time": time[window],
    }


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def main():
    context = Context()
    if not os.environ.get("SIGNOFF_BBCM"):
        raise RuntimeError("no common mode: run with --at bbcm=VALUES")
    bbcm = float(os.environ["SIGNOFF_BBCM"])
    offset = float(os.environ.get("SIGNOFF_OFFSET", OFFSET))
    print(f"common mode {bbcm:g} V, offsets {offset * 1e3:g} mV differential on I and Q, "
          f"{context.corner} at {context.vdd:g} V")

    # levels at both temperature ends
    macro = stimulus()
    devices = npn_devices([context.netlist, TOP], macro)
    groups = {device.path: hbt_group(device.path, device.nodes) for device in devices}
    tails = baseband_tails(Netlist.from_files([context.netlist, TOP], macro)
                           .devices("sg13_hv_nmos"))
    nets = sorted(({net for device in devices for net in device.nodes[:3]} | set(tails)) - {"0"})
    nodesets = thermal_nodesets(context.netlist, macro)
    over = []
    for temp in TEMPS:
        wave = level_run(context, devices, nets, macro, nodesets, bbcm, offset, temp)
        found = levels(wave, devices, groups, tails)
        tag = "cold" if temp < 27 else "hot"
        print(f"\nlevels at {temp:g} C, {context.vdd:g} V, abb {(FULL_SCALE - offset) / 2:g} V "
              f"a pin, {READ_START * 1e9:g} to {READ_STOP * 1e9:.2f} ns")
        print(f"{'HBT group':24s}  {'Vbc peak (V)':>12s}  {'limit':>6s}  {'at (ns)':>8s}  device")
        figures = []
        for group, (value, device, index) in sorted(found["vbc"].items()):
            limit = vbc_limit(group, temp)
            mark = "  over" if group in SWITCHING and value >= limit else ""
            if mark:
                over.append(f"{group} at {temp:g} C")
            print(f"{group:24s}  {value:12.4f}  {limit:6.2f}  "
                  f"{found['time'][index] * 1e9:8.3f}  {device}{mark}")
            figures.append(f"vbc_{group.replace(' ', '_').lower()}_{tag} = {value:.4f}")
        vce, worst, _ = found["vce"]
        vce_baseband, worst_baseband, _ = found["vce_baseband"]
        print(f"highest conducting Vce {vce:.4f} V ({worst}), baseband pairs "
              f"{vce_baseband:.4f} V ({worst_baseband})")
        print("\n".join(figures))
        print(f"vce_max_{tag} = {vce:.4f}")
        print(f"vce_baseband_{tag} = {vce_baseband:.4f}")
        print(f"tail_low_{tag} = {found['tail_low']:.4f}")
        print(f"dac_low_{tag} = {found['dac_low']:.4f}")

    print("\nVbc over its rule: " + (", ".join(over) if over else "none"))

    # compression at the corner itself
    compression_value, level, drive = compression(context, bbcm, offset)
    print(f"compression_db = {compression_value:.3f}")
    print(f"output_dbm = {level:.3f}")
    print(f"drive_v = {drive:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
