#!/usr/bin/env python3
# =============================================================================
# roamix_core.py : drawn LO core (divider and two LO buffers)
# =============================================================================
import argparse
import math
import os
import sys

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:0] = [HERE, ROOT]

from draw import ACTIV, CONT, GATPOLY, METAL, VIA, box, pin, ptap, rect, snap, via, wire  # noqa: E402
from kit import Kit, shapes, terminals, value_um  # noqa: E402
from roamix.netlist import Netlist  # noqa: E402

SCHEMATIC = os.path.join(ROOT, "circuit", "roamix_core.spice")

# -----------------------------------------------------------------------------
# Floorplan constants (um)
# -----------------------------------------------------------------------------
NPN_PITCH   = 6.3      # unit cells abut on their substrate rings
STUB        = 0.55     # collector and base stubs left of the cell axis, emitter right
TRACK       = 0.4      # channel track width on Metal3
TRACK_PITCH = 0.9
NORTH_FIRST = 4.6      # first channel track above a row axis
SOUTH_FIRST = -4.4     # first channel track below a row axis
POWER       = 1.0      # supply and bias straps


# =============================================================================
# Schematic
# =============================================================================

class Devices(dict):
    """Instances of one subckt by name. Every instance looked up counts as drawn."""

    def __init__(self, name, instances):
        super().__init__((instance.name, instance) for instance in instances)
        self.name = name
        self.drawn = set()

    def __getitem__(self, key):
        self.drawn.add(key)
        return super().__getitem__(key)

    def check(self):
        missing = sorted(set(self) - self.drawn)
        if missing:
            sys.exit("%s: not drawn: %s" % (self.name, " ".join(missing)))


def subckt(name, schematic):
    cells = Netlist.from_files([schematic]).subckts
    if name not in cells:
        sys.exit("no subckt %s in %s" % (name, schematic))
    return Devices(name, cells[name].instances)


def interleave(first, second):
    """Common-centroid order ABBA ABBA ... of two equal unit lists."""
    if len(first) != len(second):
        raise ValueError("unequal unit counts %d and %d" % (len(first), len(second)))
    order = []
    for index, (a, b) in enumerate(zip(first, second)):
        order += [a, b] if index % 2 == 0 else [b, a]
    return order


def units(devices, model="npn13g2", **nodes):
    """Instances of one model whose named terminals sit on the given nets, in netlist order."""
    position = {"c": 0, "b": 1, "e": 2, "d": 0, "g": 1, "s": 2}
    return [name for name, device in devices.items() if device.cell == model
            and all(device.nodes[position[key]] == net for key, net in nodes.items())]


# =============================================================================
# npn13G2 rows and their channels
# =============================================================================

class Row:
    """A row of npn13G2 unit cells on one axis, wired by stubs to Metal3 tracks.

    Base stubs leave south and collector stubs north, both on the column
    STUB left of the cell axis (right when mirrored). Emitter stubs leave
    from the Metal2 pad on the column STUB right of the axis.
    """

    def __init__(self, cell, kit, devices, names, x_center, y, mirror=1, positions=None):
        self.cell, self.devices, self.y, self.mirror = cell, devices, y, mirror
        count = len(names)
        self.x = positions or {name: x_center + mirror * (index - (count - 1) / 2) * NPN_PITCH
                               for index, name in enumerate(names)}
        self.left = min(self.x.values()) - NPN_PITCH / 2
        self.right = max(self.x.values()) + NPN_PITCH / 2
        for name in names:
            if devices[name].params.get("nx", "1") != "1":
                sys.exit("%s: drawn as unit cells, so Nx must be 1" % name)
            cell.add(gdstk.Reference(kit.npn(), (self.x[name], y)))

    def wire_units(self, north, south, emitter="s", reach=None):
        """Stubs of every unit to the track of its net.

        reach gives, for the terminals c, b and e, the farthest track of a
        differential pair. Every stub of that terminal runs on to it, so both
        nets of the pair carry equal stub lengths and cross the same tracks.
        """
        m, reach = self.mirror, reach or {}
        for name, x in self.x.items():
            c, b, e = self.devices[name].nodes[:3]
            if b == "vcc" and c == "vcc":
                # dummy: base strapped to collector, emitter left open
                rect(self.cell, METAL[1], x - m * 0.9, self.y - 1.25, x - m * 0.6, self.y + 1.26)
                self.collector_stub(x - m * STUB, north["vcc"])
                continue
            self.collector_stub(x - m * STUB, north[c], reach.get("c"))
            self.base_stub(x - m * STUB, south[b], reach.get("b"))
            self.emitter_stub(x + m * STUB, (north if emitter == "n" else south)[e], reach.get("e"))

    def collector_stub(self, xs, track_y, reach=None):
        y = self.y
        wire(self.cell, 1, [(xs, y + 1.14), (xs, y + 2.0)])
        via(self.cell, xs, y + 2.0, 1, 2)
        wire(self.cell, 2, [(xs, y + 2.0), (xs, max(track_y, reach or track_y))])
        via(self.cell, xs, track_y, 2, 3)

    def base_stub(self, xs, track_y, reach=None):
        y = self.y
        wire(self.cell, 1, [(xs, y - 1.13), (xs, y - 2.0)])
        via(self.cell, xs, y - 2.0, 1, 2)
        wire(self.cell, 2, [(xs, y - 2.0), (xs, min(track_y, reach or track_y))])
        via(self.cell, xs, track_y, 2, 3)

    def emitter_stub(self, xs, track_y, reach=None):
        up = track_y > self.y
        start = self.y + (0.6 if up else -0.6)
        end = track_y if reach is None else (max(track_y, reach) if up else min(track_y, reach))
        wire(self.cell, 2, [(xs, start), (xs, end)])
        via(self.cell, xs, track_y, 2, 3)


def track(cell, y, x0, x1, width=TRACK):
    rect(cell, METAL[3], x0, y - width / 2, x1, y + width / 2)


def channel(y_first, nets, step):
    return {net: y_first + index * step for index, net in enumerate(nets)}


# =============================================================================
# Thick-oxide NMOS unit arrays
# =============================================================================

class NmosArray:
    """The m copies of one nmosHV PCell in rows, sharing their source strips.

    Gates are joined by a poly bar on top, drains by a Metal2 strap across
    the middle, sources run down to a substrate tie under each row.
    """

    ROW_PITCH = 8.6
    PER_ROW   = 20

    @staticmethod
    def rows(device):
        count = int(device.params.get("m", "1"))
        return min(r for r in range(1, count + 1) if count % r == 0 and count // r <= NmosArray.PER_ROW)

    @staticmethod
    def unit(kit, device):
        fingers = int(device.params.get("ng", "1"))
        if fingers % 2:
            raise ValueError("%s: sources are shared between units, so ng must be even" % device.name)
        return kit.pcell("nmosHV", w=device.params["w"], l=device.params["l"], ng=str(fingers))

    @staticmethod
    def width(kit, device):
        strips = shapes(NmosArray.unit(kit, device), METAL[1])
        per_row = int(device.params.get("m", "1")) // NmosArray.rows(device)
        return per_row * (strips[-1][0] - strips[0][0]) + (strips[0][2] - strips[0][0]) + 0.4

    def __init__(self, cell, kit, device, x_center, y_top):
        count = int(device.params.get("m", "1"))
        rows = self.rows(device)
        unit = self.unit(kit, device)
        strips = shapes(unit, METAL[1])
        gates = shapes(unit, GATPOLY)
        active = max(shapes(unit, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        pitch = strips[-1][0] - strips[0][0]
        per_row = count // rows
        width = per_row * pitch + (strips[0][2] - strips[0][0])
        x0 = snap(x_center - width / 2 - strips[0][0])
        height = active[3] - active[1]

        self.gate, self.drain, self.source = [], [], []
        for row in range(rows):
            y0 = snap(y_top - height - row * self.ROW_PITCH)
            y_mid = y0 + height / 2
            y_bar = y0 + gates[0][3] + 0.2
            for k in range(per_row):
                xk = x0 + k * pitch
                cell.add(gdstk.Reference(unit, (xk, y0)))
                for index, (sx0, sy0, sx1, sy1) in enumerate(strips[:-1]):
                    centre = xk + (sx0 + sx1) / 2
                    if index % 2:
                        rect(cell, METAL[1], centre - 0.105, y_mid - 0.195, centre + 0.105, y_mid + 0.195)
                        box(cell, VIA[1], centre, y_mid, 0.19)
                    else:
                        rect(cell, METAL[1], xk + sx0, y0 - 1.0, xk + sx1, y0)
                for gx0, _, gx1, _ in gates:
                    box(cell, CONT, xk + (gx0 + gx1) / 2, y_bar, 0.16)
            last = x0 + per_row * pitch + strips[0][0]
            rect(cell, METAL[1], last, y0 - 1.0, last + strips[0][2] - strips[0][0], y0)
            left, right = x0 + strips[0][0], last + strips[0][2] - strips[0][0]
            rect(cell, GATPOLY, x0 + gates[0][0], y0 + gates[0][3] - 0.01,
                 x0 + (per_row - 1) * pitch + gates[-1][2], y_bar + 0.2)
            rect(cell, METAL[1], left, y_bar - 0.13, right, y_bar + 0.13)
            rect(cell, METAL[2], left, y_mid - 0.195, right, y_mid + 0.195)
            ptap(cell, left - 0.2, y0 - 1.8, right + 0.2, y0 - 1.0)
            self.gate.append((left, right, y_bar))
            self.drain.append((left, right, y_mid))
            self.source.append((left, right, y0 - 1.4))
        self.left, self.right = left - 0.2, right + 0.2
        self.bottom = y0 - 1.8


# =============================================================================
# Resistors and capacitors
# =============================================================================

def resistor(cell, kit, device, x_center, y_bottom=None, bends=0, top=None):
    """rppd of the schematic's w and l, body upright, its contacts from y_bottom or up to top.

    Returns the centres of its two contact strips, the lower one first.
    """
    params = {"w": device.params["w"], "l": device.params["l"]}
    if bends:
        params["b"] = str(bends)
    unit = kit.pcell("rppd", **params)
    low, high = terminals(unit)
    if bends:
        x0 = x_center - (min(low[0], high[0]) + max(low[2], high[2])) / 2
    else:
        x0 = x_center - (low[0] + low[2]) / 2
    if top is not None:
        y_bottom = top - (max(low[3], high[3]) - min(low[1], high[1]))
    x0, y0 = snap(x0), snap(y_bottom - min(low[1], high[1]))
    cell.add(gdstk.Reference(unit, (x0, y0)))
    return [(x0 + (b[0] + b[2]) / 2, y0 + (b[1] + b[3]) / 2) for b in (low, high)]


def capacitor(cell, kit, device, x0, y0):
    """cap_cmim with its lower left MIM corner at (x0, y0). Returns the MIM box."""
    unit = kit.pcell("cmim", w=device.params["w"], l=device.params["l"])
    x0, y0 = snap(x0), snap(y0)
    cell.add(gdstk.Reference(unit, (x0, y0)))
    return (x0, y0, x0 + value_um(device.params["w"]), y0 + value_um(device.params["l"]))


# =============================================================================
# LO buffer
# =============================================================================

def lo_buffer(library, kit, schematic):
    devices = subckt("roamix_lobuf", schematic)
    cell = library.new_cell("roamix_lobuf")
    ports = {}

    # limiting pair between its dummies
    dummies = units(devices, c="vcc", b="vcc")
    pair = interleave(units(devices, b="basep"), units(devices, b="basen"))
    row = Row(cell, kit, devices, [dummies[0]] + pair + [dummies[-1]], 0.0, 0.0)
    north = channel(NORTH_FIRST, ["outp", "outn", "vcc"], TRACK_PITCH)
    south = channel(SOUTH_FIRST, ["tail", "basep", "basen"], -TRACK_PITCH)
    row.wire_units(north, south, reach={"c": north["outn"], "b": south["basen"]})
    for y in list(north.values()) + list(south.values()):
        track(cell, y, row.left - 2.0, row.right + 2.0)
    row.track = {("n", net): y for net, y in north.items()}
    row.track.update({("s", net): y for net, y in south.items()})

    # loads and CM drop
    load_x = NPN_PITCH
    rp = resistor(cell, kit, devices["xrlp"], -load_x, 8.0)
    rn = resistor(cell, kit, devices["xrln"], load_x, 8.0)
    rc = resistor(cell, kit, devices["xrc"], 0.0, max(rp[1][1], rn[1][1]) + 1.8)
    for (x, y), net in ((rp[0], "outp"), (rn[0], "outn")):
        via(cell, x, y, 1, 2)
        wire(cell, 2, [(x, y), (x, row.track[("n", net)])])
        via(cell, x, row.track[("n", net)], 2, 3)
    wire(cell, 1, [rp[1], rn[1]])
    wire(cell, 1, [(0.0, rp[1][1]), rc[0]])
    vcc_y = rc[1][1] + 1.2
    wire(cell, 1, [rc[1], (0.0, vcc_y)])
    via(cell, 0.0, vcc_y, 1, 3)
    rect(cell, METAL[3], row.left - 2.0, vcc_y - POWER / 2, row.right + 2.0, vcc_y + POWER / 2)
    x_vcc = row.right + 1.5
    via(cell, x_vcc, row.track[("n", "vcc")], 2, 3)
    via(cell, x_vcc, vcc_y, 2, 3)
    wire(cell, 2, [(x_vcc, row.track[("n", "vcc")]), (x_vcc, vcc_y)])
    ports["vcc"] = (x_vcc, vcc_y)
    ports["top"] = vcc_y + 2.0

    # outputs leave upwards on Metal4
    top_y = vcc_y + 2.0
    for net, x in (("outp", -1.5), ("outn", 1.5)):
        via(cell, x, row.track[("n", net)], 3, 4)
        wire(cell, 4, [(x, row.track[("n", net)]), (x, top_y + 5.0)])
        ports[net] = (x, top_y + 5.0)

    # tail resistor
    rt = resistor(cell, kit, devices["xrt"], 0.0, top=south["basen"] - 2.5)
    via(cell, rt[1][0], rt[1][1], 1, 2)
    wire(cell, 2, [rt[1], (rt[1][0], row.track[("s", "tail")])])
    via(cell, rt[1][0], row.track[("s", "tail")], 2, 3)

    # base bias resistors
    bias = {}
    for name, net, x in (("xrbp", "basep", -14.0), ("xrbn", "basen", 14.0)):
        low, high = resistor(cell, kit, devices[name], x, top=south["basen"] - 2.5)
        via(cell, high[0], high[1], 1, 2)
        wire(cell, 2, [high, (high[0], row.track[("s", net)])])
        via(cell, high[0], row.track[("s", net)], 2, 3)
        via(cell, low[0], low[1], 1, 3)
        bias[net] = low
    vlob_y = min(bias["basep"][1], bias["basen"][1], rt[0][1] - 1.0)
    for net in ("basep", "basen"):
        wire(cell, 3, [bias[net], (bias[net][0], vlob_y)])
    rect(cell, METAL[3], row.left - 2.0, vlob_y - POWER / 2, row.right + 2.0, vlob_y + POWER / 2)
    ports["vlob"] = (row.left - 1.5, vlob_y)

    # tail sink
    sink = NmosArray(cell, kit, devices["xmt"], 0.0, vlob_y - 3.0)
    wire(cell, 2, [rt[0], (rt[0][0], sink.drain[-1][2])])
    via(cell, rt[0][0], rt[0][1], 1, 2)
    x_gate = sink.left - 1.0
    x_vss = sink.right + 1.0
    for (left, right, y) in sink.gate:
        wire(cell, 1, [(left, y), (x_gate, y)], 0.26)
        via(cell, x_gate, y, 1, 4)
    for (left, right, y) in sink.source:
        wire(cell, 1, [(right, y), (x_vss, y)], 0.8)
        via(cell, x_vss, y, 1, 4)
    # bias and ground leave upwards, clear of the capacitors below
    wire(cell, 4, [(x_gate, sink.gate[-1][2]), (x_gate, top_y)])
    wire(cell, 4, [(x_vss, sink.source[-1][2]), (x_vss, top_y)], POWER)
    ports["nlo"] = (x_gate, top_y)
    ports["vss"] = (x_vss, top_y)

    # coupling capacitors under the sink, bottom plates on the bases
    cap_top = sink.bottom - 4.0
    for name, net, side in (("xccp", "basep", -1), ("xccn", "basen", 1)):
        w = value_um(devices[name].params["w"])
        l = value_um(devices[name].params["l"])
        x0 = -w - 1.5 if side < 0 else 1.5
        mim = capacitor(cell, kit, devices[name], x0, cap_top - l)
        x_base = side * (row.right + 3.0)
        track_y = row.track[("s", net)]
        rect(cell, METAL[3], min(x_base, side * row.right), track_y - TRACK / 2,
             max(x_base, side * row.right), track_y + TRACK / 2)
        via(cell, x_base, track_y, 3, 4)
        plate_y = (mim[1] + mim[3]) / 2
        wire(cell, 4, [(x_base, track_y), (x_base, plate_y)])
        via(cell, x_base, plate_y, 4, 5)
        wire(cell, 5, [(x_base, plate_y), ((mim[0] + mim[2]) / 2, plate_y)], 2.0)
        x_in = (mim[0] + mim[2]) / 2
        in_y = mim[1] - 3.0
        wire(cell, 6, [(x_in, (mim[1] + mim[3]) / 2), (x_in, in_y)], 1.64)
        via(cell, x_in, in_y, 5, 6)
        ports["inp" if side < 0 else "inn"] = (x_in, in_y)

    devices.check()
    return cell, ports


# =============================================================================
# Divider
# =============================================================================

# Rows sit on two axes: the clock level (latch clock pairs and the clock
# followers) and the latch data rows over it.
CLOCK_Y   = 0.0
DATA_Y    = 18.0
LATCH_X   = 90.0       # latch axes, I left and Q right of the core axis
EDGE_X    = 140.0      # supply spines at the left and right edges

# The clock pair and the latch outputs that cross between the latches run
# between vcc shields, so that both latches and both phases see the same
# neighbours.
CROSS = channel(CLOCK_Y + NORTH_FIRST + 4 * TRACK_PITCH,
                ["shield0", "a_n", "a_p", "shield1", "b_p", "b_n", "shield2"], TRACK_PITCH)


def find(devices, model, **nodes):
    names = units(devices, model, **nodes)
    if len(names) != 1:
        raise ValueError("%s %s: %d matches" % (model, nodes, len(names)))
    return names[0]


def split(devices, names, terminal, first):
    position = {"c": 0, "b": 1, "e": 2}[terminal]
    return ([n for n in names if devices[n].nodes[position] == first],
            [n for n in names if devices[n].nodes[position] != first])


def dummies(devices, prefix):
    return [n for n in units(devices, c="vcc", b="vcc") if n.startswith(prefix)]


def sink_column(cell, array, top_y=None, bottom_y=None):
    """Gate and source straps of an NMOS array joined on Metal4 columns at its sides."""
    x_gate, x_vss = array.left - 1.0, array.right + 1.0
    for left, right, y in array.gate:
        wire(cell, 1, [(left, y), (x_gate, y)], 0.26)
        via(cell, x_gate, y, 1, 4)
    for left, right, y in array.source:
        wire(cell, 1, [(right, y), (x_vss, y)], 0.8)
        via(cell, x_vss, y, 1, 4)
    ys_gate = [y for _, _, y in array.gate]
    ys_vss = [y for _, _, y in array.source]
    if top_y is not None:
        ys_gate.append(top_y)
        ys_vss.append(top_y + 2.0)
    if bottom_y is not None:
        ys_gate.append(bottom_y)
        ys_vss.append(bottom_y - 2.0)
    wire(cell, 4, [(x_gate, min(ys_gate)), (x_gate, max(ys_gate))])
    wire(cell, 4, [(x_vss, min(ys_vss)), (x_vss, max(ys_vss))], POWER)
    return x_gate, x_vss


def drop(cell, x, y_from, y_to, low, high):
    """Metal2 stub from a terminal at level low to a track at level high."""
    via(cell, x, y_from, 1, 2)
    wire(cell, 2, [(x, y_from), (x, y_to)])
    via(cell, x, y_to, 2, high)


def latch(cell, kit, devices, own, mirror, x_center, out_p, out_n, end, clock_south, ports):
    """One CML latch with its loads, output followers and their sinks."""
    m = mirror
    p, n = own + "_p", own + "_n"

    # rows: data and hold pairs over the clock pair, dummies at the ends
    data = split(devices, units(devices, e=own + "_d"), "c", n)
    hold = split(devices, units(devices, e=own + "_r"), "c", n)
    clock = split(devices, units(devices, e=own + "_e"), "c", own + "_d")
    upper_dummies = dummies(devices, "xq%sd" % own)
    lower_dummies = dummies(devices, "xq%sc" % own)
    upper = [upper_dummies[0]] + interleave(*data) + interleave(*hold) + [upper_dummies[-1]]
    lower = [lower_dummies[0]] + interleave(*clock) + [lower_dummies[-1]]
    data_row = Row(cell, kit, devices, upper, x_center, DATA_Y, m)
    clock_row = Row(cell, kit, devices, lower, x_center, CLOCK_Y, m)
    left, right = min(data_row.left, clock_row.left), max(data_row.right, clock_row.right)

    middle = channel(CLOCK_Y + NORTH_FIRST, ["vcc", own + "_e", own + "_r", own + "_d"], TRACK_PITCH)
    data_north = channel(DATA_Y + NORTH_FIRST, [p, n, "vcc"], TRACK_PITCH)
    clock_row.wire_units(middle, clock_south, emitter="n",
                         reach={"c": middle[own + "_d"], "b": clock_south["clkn"]})
    data_row.wire_units(data_north, dict(CROSS, **middle), emitter="s",
                        reach={"c": data_north[n], "b": CROSS["a_n"], "e": middle[own + "_r"]})

    for net, y in middle.items():
        if net != "vcc":
            track(cell, y, left - 1.0, right + 1.0)
    for net in (p, n):
        track(cell, data_north[net], left - 4.0, right + 4.0)

    # collectors to the base tracks of the hold pair and the other latch
    for net, offset in ((p, 1.2), (n, 3.8)):
        x = left - offset if m > 0 else right + offset
        via(cell, x, data_north[net], 3, 4)
        via(cell, x, CROSS[net], 3, 4)
        wire(cell, 4, [(x, data_north[net]), (x, CROSS[net])])

    # loads and CM drop over the data row
    rp = resistor(cell, kit, devices[find(devices, "rppd", b=p)], x_center - m * NPN_PITCH, DATA_Y + 8.0)
    rn = resistor(cell, kit, devices[find(devices, "rppd", b=n)], x_center + m * NPN_PITCH, DATA_Y + 8.0)
    top = devices[find(devices, "rppd", b=p)].nodes[0]
    rc = resistor(cell, kit, devices[find(devices, "rppd", c="vcc", b=top)], x_center,
                  max(rp[1][1], rn[1][1]) + 1.8)
    for (x, y), net in ((rp[0], p), (rn[0], n)):
        drop(cell, x, y, data_north[net], 1, 3)
    wire(cell, 1, [rp[1], rn[1]])
    wire(cell, 1, [(x_center, rp[1][1]), rc[0]])
    vcc_y = rc[1][1] + 1.2
    wire(cell, 1, [rc[1], (x_center, vcc_y)])
    via(cell, x_center, vcc_y, 1, 5)
    x_end = left - 2.5 if m > 0 else right + 2.5
    track(cell, data_north["vcc"], min(x_end, left), max(x_end, right))
    via(cell, x_end, data_north["vcc"], 3, 5)
    via(cell, x_end, middle["vcc"], 3, 5)
    wire(cell, 5, [(x_end, middle["vcc"]), (x_end, vcc_y), (x_center, vcc_y)], POWER)

    # tail resistor under the clock row, on the centre boundary column
    tail = devices[find(devices, "rppd", c=own + "_e")]
    rt = resistor(cell, kit, tail, x_center, top=clock_south["shield2"] - 2.5)
    drop(cell, rt[1][0], rt[1][1], middle[own + "_e"], 1, 3)

    # output followers over the loads, dummy on the outer side, clear of the load columns
    follower_y = vcc_y + 6.0
    fp = find(devices, "npn13g2", c="vcc", b=p)
    fn = find(devices, "npn13g2", c="vcc", b=n)
    spread = {name: x_center + m * k * NPN_PITCH for name, k in ((end, -4), (fp, -3), (fn, -2))}
    followers = Row(cell, kit, devices, [end, fp, fn], x_center, follower_y, m, positions=spread)
    follower_north = channel(follower_y + NORTH_FIRST, [out_p, out_n, "vcc"], TRACK_PITCH)
    followers.wire_units(follower_north, data_north, emitter="n")
    outer = -EDGE_X if m > 0 else EDGE_X
    for net, y in follower_north.items():
        x0, x1 = (outer, right + 1.0) if m > 0 else (left - 1.0, outer)
        track(cell, y, x0, x1)
    via(cell, outer, follower_north["vcc"], 3, 4)

    # follower sinks and pull-ups
    sinks_y = follower_y + 8.5
    arrays = {}
    for net, side in ((out_p, -1), (out_n, 1)):
        series = devices[find(devices, "rppd", c=net)]
        sink = devices[find(devices, "sg13_hv_nmos", d=series.nodes[1])]
        x = x_center + m * side * (NmosArray.width(kit, sink) / 2 + 4.2)
        rs = resistor(cell, kit, series, x, sinks_y)
        drop(cell, rs[0][0], rs[0][1], follower_north[net], 1, 3)
        array = NmosArray(cell, kit, sink, x, rs[1][1] + 7.8)
        wire(cell, 2, [rs[1], (rs[1][0], array.drain[0][2])])
        via(cell, rs[1][0], rs[1][1], 1, 2)
        arrays[net] = array
    inner_edge = outer + m * 1.5
    for net in (out_p, out_n):
        pull = devices[find(devices, "rppd", c="vcc", b=net)]
        unit = kit.pcell("rppd", w=pull.params["w"], l=pull.params["l"], b=str(bends_for(pull)))
        (ux0, _), (ux1, _) = unit.bounding_box()
        x = inner_edge + m * (ux1 - ux0) / 2
        inner_edge += m * (ux1 - ux0 + 1.0)
        ends = sorted(resistor(cell, kit, pull, x, follower_y + 8.0, bends=bends_for(pull)))
        to_vcc, to_net = ends if m > 0 else ends[::-1]
        drop(cell, to_vcc[0], to_vcc[1], follower_north["vcc"], 1, 3)
        drop(cell, to_net[0], to_net[1], follower_north[net], 1, 3)

    sink_edge = min(a.left for a in arrays.values()) - 1.5 if m > 0 else max(a.right for a in arrays.values()) + 1.5
    if m * (sink_edge - inner_edge) < 0:
        sys.exit("latch %s: follower pull-ups and sinks overlap, widen the core" % own)

    ports.update({"vcc_" + own: vcc_y, "end_" + own: x_end,
                  "arrays_" + own: arrays, "rt_" + own: rt, "tail_" + own: tail,
                  "follower_" + own: follower_north})
    return left, right


def bends_for(device):
    """Bends that keep a long rppd within about 20 um a segment."""
    length = value_um(device.params["l"])
    bends = max(0, int(length / 20.0 + 0.999) - 1)
    return bends + 1 - bends % 2 if bends else 0


# =============================================================================
# Core
# =============================================================================

def core(library, kit, schematic):
    devices = subckt("roamix_divider", schematic)
    cell = library.new_cell("roamix_core")
    ports = {}

    # -------------------------------------------------------------------------
    # Clock followers, centred on the core axis and driven by the termination
    # -------------------------------------------------------------------------
    follow_p, follow_n = units(devices, c="vcc", e="clkp"), units(devices, c="vcc", e="clkn")
    in_p, in_n = devices[follow_p[0]].nodes[1], devices[follow_n[0]].nodes[1]
    clock_south = channel(SOUTH_FIRST, ["shield0", "clkp", "clkn", "shield1", in_p, in_n, "shield2"],
                          -TRACK_PITCH)
    ends = dummies(devices, "xqf")
    followers = Row(cell, kit, devices, [ends[0]] + interleave(follow_p, follow_n) + [ends[-1]],
                    0.0, CLOCK_Y)
    follower_vcc = CLOCK_Y + NORTH_FIRST
    followers.wire_units({"vcc": follower_vcc}, clock_south, emitter="s",
                         reach={"b": clock_south[in_n], "e": clock_south["clkn"]})
    for net in (in_p, in_n, "shield2"):
        track(cell, clock_south[net], followers.left - 1.0, followers.right + 1.0)

    # -------------------------------------------------------------------------
    # Latches, I mirrored into Q about the core axis
    # -------------------------------------------------------------------------
    ends = dummies(devices, "xqo")
    latch_a = latch(cell, kit, devices, "a", 1, -LATCH_X, "ip", "in", ends[0], clock_south, ports)
    latch_b = latch(cell, kit, devices, "b", -1, LATCH_X, "qp", "qn", ends[-1], clock_south, ports)
    for net, y in CROSS.items():
        if net.startswith("shield"):
            track(cell, y, ports["end_a"], ports["end_b"])
            via(cell, ports["end_a"], y, 3, 5)
            via(cell, ports["end_b"], y, 3, 5)
        else:
            track(cell, y, latch_a[0] - 4.0, latch_b[1] + 4.0)
    track(cell, follower_vcc, ports["end_a"], ports["end_b"])

    # clock lines: one pair of tracks under both latches and the followers
    clock_end = EDGE_X - 4.0
    for net in ("clkp", "clkn"):
        track(cell, clock_south[net], -clock_end, clock_end)
    for net in ("shield0", "shield1"):
        track(cell, clock_south[net], -EDGE_X, EDGE_X)
        via(cell, -EDGE_X, clock_south[net], 3, 4)
        via(cell, EDGE_X, clock_south[net], 3, 4)

    # -------------------------------------------------------------------------
    # Input coupling and termination under the followers
    # -------------------------------------------------------------------------
    cap_top = clock_south["shield2"] - 2.5
    term_y = None
    for pin_net, net, side in (("lop", in_p, -1), ("lon", in_n, 1)):
        cap = devices[find(devices, "cap_cmim", d=pin_net)]
        w, l = value_um(cap.params["w"]), value_um(cap.params["l"])
        x0 = -w - 1.5 if side < 0 else 1.5
        mim = capacitor(cell, kit, cap, x0, cap_top - l)
        centre_x = (mim[0] + mim[2]) / 2
        ports[pin_net] = (centre_x, (mim[1] + mim[3]) / 2)

        # bottom plate up to the follower bases
        via(cell, centre_x, clock_south[net], 3, 5)
        wire(cell, 5, [(centre_x, clock_south[net]), (centre_x, mim[3])], 2.0)

        # termination half under the capacitor
        half = devices[find(devices, "rppd", c=net)]
        upper, lower = resistor(cell, kit, half, centre_x, top=mim[1] - 1.5)[::-1]
        via(cell, upper[0], upper[1], 1, 5)
        wire(cell, 5, [upper, (centre_x, mim[1])], 2.0)
        term_y = lower[1] - 1.5
        drop(cell, lower[0], lower[1], term_y, 1, 3)
        tcent = half.nodes[1]
        term_x = abs(centre_x)
    track(cell, term_y, -term_x, term_x)
    centre = devices[find(devices, "rppd", c=tcent)]
    low, high = resistor(cell, kit, centre, 0.0, top=term_y - 1.5)
    drop(cell, high[0], high[1], term_y, 1, 3)
    via(cell, low[0], low[1], 1, 3)
    vcm_x, vcm_top = low

    # -------------------------------------------------------------------------
    # Tail and follower sinks in one band under the termination
    # -------------------------------------------------------------------------
    band_top = low[1] - 9.0
    band = {}
    follower_sink = {}
    for net in ("clkp", "clkn"):
        series = devices[find(devices, "rppd", c=net)]
        follower_sink[net] = (series, devices[find(devices, "sg13_hv_nmos", d=series.nodes[1])])
    width = NmosArray.width(kit, follower_sink["clkp"][1])
    sink_x = 3.0 + width / 2
    for net, side in (("clkp", -1), ("clkn", 1)):
        series, sink = follower_sink[net]
        x = side * sink_x
        low, high = resistor(cell, kit, series, x, band_top + 3.0)
        drop(cell, high[0], high[1], clock_south[net], 1, 3)
        array = NmosArray(cell, kit, sink, x, band_top)
        wire(cell, 2, [low, (low[0], array.drain[-1][2])])
        via(cell, low[0], low[1], 1, 2)
        band[net] = array

    tail_x = sink_x + width / 2 + 5.0
    for own, side in (("a", -1), ("b", 1)):
        low, high = ports["rt_" + own]
        sink = devices[find(devices, "sg13_hv_nmos", d=ports["tail_" + own].nodes[1])]
        width = NmosArray.width(kit, sink)
        x = max(tail_x + width / 2, LATCH_X - width / 2 + 2.0)
        array = NmosArray(cell, kit, sink, side * x, band_top)
        if not array.left < low[0] < array.right:
            sys.exit("%s tail resistor lies outside its sink" % own)
        wire(cell, 2, [low, (low[0], array.drain[-1][2])])
        via(cell, low[0], low[1], 1, 2)
        band[own] = array

    # clock pull-ups at the edges
    for net, side in (("clkp", -1), ("clkn", 1)):
        pull = devices[find(devices, "rppd", c="vcc", b=net)]
        ends = sorted(resistor(cell, kit, pull, side * (EDGE_X - 8.0), band_top + 4.0,
                               bends=bends_for(pull)))
        outer, inner = (ends[0], ends[1]) if side < 0 else (ends[1], ends[0])
        drop(cell, inner[0], inner[1], clock_south[net], 1, 3)
        via(cell, outer[0], outer[1], 1, 3)
        wire(cell, 3, [outer, (side * EDGE_X, outer[1])], POWER)
        via(cell, side * EDGE_X, outer[1], 3, 4)

    bus_nlo = min(array.bottom for array in band.values()) - 2.0
    bus_vss = bus_nlo - 2.0
    ports["vcm"] = (vcm_x, bus_vss - 3.0)
    wire(cell, 3, [(vcm_x, vcm_top), ports["vcm"]])

    # -------------------------------------------------------------------------
    # Supplies and bias lines
    # -------------------------------------------------------------------------
    rect(cell, METAL[5], -EDGE_X - 4.5, bus_nlo - POWER / 2, EDGE_X + 4.5, bus_nlo + POWER / 2)
    rect(cell, METAL[5], -EDGE_X - 4.5, bus_vss - POWER / 2, EDGE_X + 4.5, bus_vss + POWER / 2)
    for array in band.values():
        x_gate, x_vss = sink_column(cell, array, bottom_y=bus_nlo)
        via(cell, x_gate, bus_nlo, 4, 5)
        via(cell, x_vss, bus_vss, 4, 5)

    # vcc: a Metal5 bar at the latch supply level, the spine on the core axis
    vcc_y = ports["vcc_a"]
    rect(cell, METAL[5], -EDGE_X - 0.5, vcc_y - POWER / 2, EDGE_X + 0.5, vcc_y + POWER / 2)
    for y in (clock_south["shield2"], clock_south["shield1"], clock_south["shield0"], follower_vcc):
        via(cell, 0.0, y, 3, 4)
    via(cell, 0.0, vcc_y, 4, 5)
    wire(cell, 4, [(0.0, clock_south["shield2"]), (0.0, vcc_y)], POWER)

    # follower sinks of both latches to the edge spines
    upper = max(array.gate[0][2] for own in "ab" for array in ports["arrays_" + own].values()) + 2.0
    for own, side in (("a", -1), ("b", 1)):
        for array in ports["arrays_" + own].values():
            x_gate, x_vss = sink_column(cell, array, top_y=upper)
            via(cell, x_gate, upper, 4, 5)
            via(cell, x_vss, upper + 2.0, 4, 5)
            wire(cell, 5, [(x_gate, upper), (side * (EDGE_X + 2.0), upper)], POWER)
            wire(cell, 5, [(x_vss, upper + 2.0), (side * (EDGE_X + 4.0), upper + 2.0)], POWER)
        via(cell, side * (EDGE_X + 2.0), upper, 4, 5)
        via(cell, side * (EDGE_X + 4.0), upper + 2.0, 4, 5)
        via(cell, side * EDGE_X, vcc_y, 4, 5)

    # -------------------------------------------------------------------------
    # LO buffers over the latches, Q mirrored
    # -------------------------------------------------------------------------
    buffer_cell, buffer_ports = lo_buffer(library, kit, schematic)
    lobuf_y = upper + 6.0 - buffer_cell.bounding_box()[0][1]
    outputs = {}
    for side, x_axis, nets in ((-1, -LATCH_X, ("ip", "in", "loip", "loin")),
                               (1, LATCH_X, ("qp", "qn", "loqp", "loqn"))):
        if side < 0:
            cell.add(gdstk.Reference(buffer_cell, (x_axis, lobuf_y)))
        else:
            cell.add(gdstk.Reference(buffer_cell, (x_axis, lobuf_y), rotation=math.pi, x_reflection=True))

        def place(point):
            return (x_axis - side * point[0], lobuf_y + point[1])

        follower_north = ports["follower_" + ("a" if side < 0 else "b")]
        for net, port in ((nets[0], "inp"), (nets[1], "inn")):
            x, y = place(buffer_ports[port])
            via(cell, x, follower_north[net], 3, 4)
            wire(cell, 4, [(x, follower_north[net]), (x, y)])
            via(cell, x, y, 4, 5)
        for net, port in ((nets[2], "outp"), (nets[3], "outn")):
            outputs[net] = place(buffer_ports[port])
        for port in ("nlo", "vss", "vcc"):
            ports["lobuf_%s_%d" % (port, side)] = place(buffer_ports[port])
        ports["lobuf_vlob_%d" % side] = place(buffer_ports["vlob"])

    top_y = lobuf_y + buffer_ports["top"]
    rect(cell, METAL[5], -EDGE_X - 2.5, top_y - POWER / 2, EDGE_X + 2.5, top_y + POWER / 2)
    rect(cell, METAL[5], -EDGE_X - 4.5, top_y + 2.0 - POWER / 2, EDGE_X + 4.5, top_y + 2.0 + POWER / 2)
    for side in (-1, 1):
        x, y = ports["lobuf_nlo_%d" % side]
        via(cell, x, top_y, 4, 5)
        x, y = ports["lobuf_vss_%d" % side]
        wire(cell, 4, [(x, y), (x, top_y + 2.0)], POWER)
        via(cell, x, top_y + 2.0, 4, 5)
        via(cell, side * (EDGE_X + 2.0), top_y, 4, 5)
        via(cell, side * (EDGE_X + 4.0), top_y + 2.0, 4, 5)
    lobuf_vcc = ports["lobuf_vcc_-1"][1]
    track(cell, lobuf_vcc, -EDGE_X, EDGE_X, POWER)
    vlob = ports["lobuf_vlob_-1"][1]
    track(cell, vlob, ports["lobuf_vlob_-1"][0], ports["lobuf_vlob_1"][0], POWER)

    # edge spines: vcc, nlo and vss
    for side in (-1, 1):
        rect(cell, METAL[4], side * EDGE_X - 0.5, band_top - 2.0,
             side * EDGE_X + 0.5, lobuf_vcc + 0.5)
        via(cell, side * EDGE_X, lobuf_vcc, 3, 4)
        for offset, y0 in ((2.0, bus_nlo), (4.0, bus_vss)):
            x = side * (EDGE_X + offset)
            rect(cell, METAL[4], x - 0.5, y0 - 0.5, x + 0.5, top_y + offset - 2.0 + 0.5)
            via(cell, x, y0, 4, 5)

    # -------------------------------------------------------------------------
    # Pins
    # -------------------------------------------------------------------------
    for net, (x, y) in outputs.items():
        pin(cell, 4, net, x, y)
    pin(cell, 6, "lop", *ports["lop"])
    pin(cell, 6, "lon", *ports["lon"])
    pin(cell, 3, "vcm", *ports["vcm"])
    pin(cell, 5, "vcc", 0.0, vcc_y)
    pin(cell, 5, "nlo", 0.0, bus_nlo)
    pin(cell, 5, "vss", 0.0, bus_vss)
    pin(cell, 3, "vlob", 0.0, vlob)
    devices.check()
    return cell


# =============================================================================
# Main
# =============================================================================

def main():
    parser = argparse.ArgumentParser(description="Draw roamix_core into a GDS file.")
    parser.add_argument("--schematic", default=SCHEMATIC, help="netlist that holds the core's subckts")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout", "roamix_core.gds"))
    args = parser.parse_args()

    folder = os.path.dirname(os.path.abspath(args.out))
    library = gdstk.Library("roamix_core", unit=1e-6, precision=1e-9)
    kit = Kit(library, os.path.join(folder, "pcells"))
    core(library, kit, args.schematic)
    library.write_gds(args.out)
    print("wrote %s" % args.out)


if __name__ == "__main__":
    main()
