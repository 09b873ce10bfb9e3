# =============================================================================
# draw.py : drawing primitives for the roamix layout on IHP SG13G2
# =============================================================================
import gdstk

# -----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# -----------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
PSD       = (14, 0)
METAL     = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN       = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}
VIA       = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# -----------------------------------------------------------------------------
# Rules used by the primitives (um)
# -----------------------------------------------------------------------------
GRID      = 0.005
VIA_SIZE  = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
VIA_PAD   = {1: 0.39, 2: 0.39, 3: 0.39, 4: 0.39, 5: 0.62}     # 0.39 square meets the 0.144 um2 metal area
TOP_PAD   = 1.64     # TopMetal1 minimum width, encloses TopVia1 by 0.42 or more
CONT_SIZE = 0.16
CONT_GAP  = 0.18


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def box(cell, layer, x, y, width, height=None):
    height = width if height is None else height
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def wire(cell, level, points, width=0.3):
    """Manhattan wire on one metal level, squared ends half a width past each point."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError("wire segment not Manhattan: %s -> %s" % ((xa, ya), (xb, yb)))
        rect(cell, METAL[level], min(xa, xb) - half, min(ya, yb) - half,
             max(xa, xb) + half, max(ya, yb) + half)


def via(cell, x, y, low, high, cuts=1):
    """Via stack from metal low to metal high at (x, y), cuts x cuts per level."""
    for level in range(low, high):
        size = VIA_SIZE[level]
        pitch = size + (0.42 if level == 5 else 0.22)
        span = size + (cuts - 1) * pitch
        for i in range(cuts):
            for j in range(cuts):
                box(cell, VIA[level], x - span / 2 + size / 2 + i * pitch,
                    y - span / 2 + size / 2 + j * pitch, size)
        pad = span + VIA_PAD[level] - size
        if level != 5:
            box(cell, METAL[level], x, y, pad)
            box(cell, METAL[level + 1], x, y, pad if level + 1 < 6 else max(pad, TOP_PAD))
        else:
            box(cell, METAL[5], x, y, pad)
            box(cell, METAL[6], x, y, max(span + 0.84, TOP_PAD))


def contacts(cell, x0, y0, x1, y1):
    """Row or array of contacts filling a box with the minimum pitch, centred."""
    pitch = CONT_SIZE + CONT_GAP
    count_x = max(1, int((x1 - x0 - CONT_SIZE) / pitch + 1e-6) + 1)
    count_y = max(1, int((y1 - y0 - CONT_SIZE) / pitch + 1e-6) + 1)
    start_x = (x0 + x1) / 2 - (count_x - 1) * pitch / 2
    start_y = (y0 + y1) / 2 - (count_y - 1) * pitch / 2
    for i in range(count_x):
        for j in range(count_y):
            box(cell, CONT, start_x + i * pitch, start_y + j * pitch, CONT_SIZE)


def ptap(cell, x0, y0, x1, y1):
    """Substrate tie: p+ active with contacts under a Metal1 strip of the same box."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    contacts(cell, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    rect(cell, METAL[1], x0, y0, x1, y1)


def pin(cell, level, name, x, y, width=0.2, height=None):
    """Port label with its pin shape on a metal that is already drawn there."""
    height = width if height is None else height
    box(cell, PIN[level], x, y, width, height)
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=PIN[level][0], texttype=PIN[level][1]))
