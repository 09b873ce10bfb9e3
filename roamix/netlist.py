# =============================================================================
# netlist.py : flattened device lists from SPICE cell text
# =============================================================================

import os
from collections import namedtuple

KIT_CELLS = {
    "npn13g2", "npn13g2l", "npn13g2v", "npn13g2_5t", "npn13g2l_5t", "npn13g2v_5t",
    "pnpmpa", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
    "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "cparasitic",
    "dantenna", "dpantenna", "bondpad",
}
GROUND_NAMES = {"0", "gnd"}

Subckt = namedtuple("Subckt", "name ports instances")
Instance = namedtuple("Instance", "name nodes cell params")
Device = namedtuple("Device", "path cell nodes params")


class NetlistError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with comments removed and + continuations joined, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def tokens(line):
    """Split on blanks, keep {...} and name = value together."""
    words, depth, current = [], 0, ""
    for char in line:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        if char.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if current:
        words.append(current)

    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def split_params(words):
    nodes = [word for word in words if "=" not in word]
    params = dict(word.split("=", 1) for word in words if "=" in word)
    return nodes, params


class Netlist:
    def __init__(self):
        self.subckts = {}
        self.top = []

    @classmethod
    def from_files(cls, paths, extra_text=""):
        netlist = cls()
        for path in paths:
            netlist.add_file(path)
        if extra_text:
            netlist.add_text(extra_text)
        return netlist

    def add_file(self, path, seen=()):
        path = os.path.abspath(path)
        if path in seen:
            raise NetlistError(f"{path}: includes itself")
        with open(path) as handle:
            text = handle.read()
        self.add_text(text, os.path.dirname(path), seen + (path,))

    def add_text(self, text, folder=".", seen=()):
        current = None
        for line in logical_lines(text):
            words = tokens(line)
            keyword = words[0]
            if keyword == ".include":
                if len(words) < 2:
                    raise NetlistError(f"include without a file: {line!r}")
                name = words[1].strip("'\"")
                self.add_file(os.path.join(folder, name), seen)
            elif keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"nested .subckt {words[1]} inside {current.name}")
                if len(words) < 2:
                    raise NetlistError(f"subckt without a name: {line!r}")
                ports, _ = split_params(words[2:])
                current = Subckt(words[1], ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f".ends with no open .subckt: {line!r}")
                if current.name in self.subckts:
                    raise NetlistError(f"subckt {current.name} defined twice")
                self.subckts[current.name] = current
                current = None
            elif keyword.startswith("x"):
                nodes, params = split_params(words[1:])
                if not nodes:
                    raise NetlistError(f"instance without a cell: {line!r}")
                instance = Instance(keyword, nodes[:-1], nodes[-1], params)
                (current.instances if current else self.top).append(instance)
        if current is not None:
            raise NetlistError(f"subckt {current.name} has no .ends")

    # flattening

    def devices(self, cell, top="xdut", leaves=KIT_CELLS):
        """Every instance of cell below the top-level instance top, as ngspice names it.

        Paths and nets are dotted ngspice names (xdut.xmixi.xq1, xdut.xmixi.qep).
        A port tied to a top-level net gives that net unprefixed, and ground is 0.
        A cell that is neither defined nor in leaves raises, so a misspelled
        cell never drops its devices silently.
        """
        cell, top = cell.lower(), top.lower()
        leaves = {name.lower() for name in leaves} | {cell}
        matches = [instance for instance in self.top if instance.name == top]
        if len(matches) != 1:
            raise NetlistError(f"top-level instance {top} found {len(matches)} times")
        found = []
        self._walk(matches[0], top, {}, True, cell, leaves, found)
        if not found:
            raise NetlistError(f"no instance of {cell} below {top}")
        return found

    def _walk(self, instance, path, parent_nets, at_top, cell, leaves, found):
        def net(name):
            if name in GROUND_NAMES:
                return "0"
            if at_top:
                return name
            return parent_nets.get(name, f"{parent_path}.{name}")

        parent_path = path.rsplit(".", 1)[0]
        nodes = [net(name) for name in instance.nodes]
        if instance.cell == cell:
            found.append(Device(path, cell, tuple(nodes), instance.params))
            return
        definition = self.subckts.get(instance.cell)
        if definition is None:
            if instance.cell in leaves:
                return
            raise NetlistError(f"{path}: subckt {instance.cell} is not defined")
        if len(definition.ports) != len(nodes):
            raise NetlistError(f"{path}: {len(nodes)} nodes for the {len(definition.ports)} "
                               f"ports of {definition.name}")
        inner = dict(zip(definition.ports, nodes))
        for child in definition.instances:
            self._walk(child, f"{path}.{child.name}", inner, False, cell, leaves, found)


def npn_devices(files, extra_text="", top="xdut"):
    """npn13G2 devices below top, nodes as (c, b, e, bn)."""
    return Netlist.from_files(files, extra_text).devices("npn13g2", top)
