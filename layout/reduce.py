#!/usr/bin/env python3
# =============================================================================
# reduce.py : parallel MOS fingers of an extracted netlist merged
# =============================================================================
"""Usage: reduce.py EXTRACTED OUT

Magic writes every finger of a drawn MOS array as its own device, so the
extracted core carries about 500 PSP instances where the schematic has 20
arrays, and each transient runs several times slower. Fingers with the same
gate, bulk, model and size whose channels join the same two nets are written
back as one device with m set to their count. Drain and source junctions are
summed on their own nets and shared out per finger, so no junction area is
lost or moved, and every capacitor, resistor and HBT is copied unchanged.
The kit scales a device's mismatch with m, so the merged device draws that
of the whole array.
"""
import re
import sys
from collections import OrderedDict

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
JUNCTIONS = {"ad": "as", "pd": "ps"}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    params = OrderedDict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(positional) != 5 or positional[4].lower() not in MOS_MODELS:
        return None
    drain, gate, source, bulk, model = positional
    if "m" in params:
        raise ValueError(f"extracted MOS already has m: {line}")
    for key in ("ad", "as", "pd", "ps", "w", "l"):
        if key not in params:
            raise ValueError(f"extracted MOS without {key}: {line}")
    return words[0], drain, gate, source, bulk, model, params


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a size: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def reduce(text):
    groups = OrderedDict()
    out = []
    for line in logical_lines(text):
        device = parse_mos(line) if line[:1] in "xX" else None
        if device is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = device
        fixed = tuple((key, value) for key, value in params.items() if key not in ("ad", "as", "pd", "ps"))
        key = (gate, bulk, model, fixed, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, source), "count": 0,
                           "area": {drain: 0.0, source: 0.0}, "perimeter": {drain: 0.0, source: 0.0}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        group["area"][drain] += number(params["ad"])
        group["area"][source] += number(params["as"])
        group["perimeter"][drain] += number(params["pd"])
        group["perimeter"][source] += number(params["ps"])

    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        group = groups[item]
        gate, bulk, model, fixed, _ = item
        drain, source = group["nets"]
        count = group["count"]
        sizes = " ".join(f"{key}={value}" for key, value in fixed)
        lines.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {sizes} "
                     f"ad={group['area'][drain] / count:.6g} as={group['area'][source] / count:.6g} "
                     f"pd={group['perimeter'][drain] / count:.6g} ps={group['perimeter'][source] / count:.6g} "
                     f"m={count}")
    return "\n".join(lines) + "\n", len(groups), sum(group["count"] for group in groups.values())


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    with open(sys.argv[1]) as handle:
        text, merged, fingers = reduce(handle.read())
    if fingers == 0:
        raise RuntimeError(f"{sys.argv[1]}: no MOS device found")
    with open(sys.argv[2], "w") as handle:
        handle.write(text)
    print(f"{fingers} MOS fingers written as {merged} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
