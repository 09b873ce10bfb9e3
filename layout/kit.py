# =============================================================================
# kit.py : IHP SG13G2 device cells for the gdstk layout
# =============================================================================
import os
import subprocess
import sys

import gdstk

from draw import METAL

PDK_ROOT   = os.environ.get("PDK_ROOT", "/opt/pdk")
PR_GDS     = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")
PCELL      = os.path.join(os.path.dirname(os.path.abspath(__file__)), "pcell.py")


def value_um(text):
    """A SPICE size such as 14u or 0.5u, in um."""
    text = text.strip().lower()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


class Kit:
    """Device cells, each read once into one gdstk library."""

    def __init__(self, library, folder):
        self.library = library
        self.folder = folder
        self.cells = {}
        os.makedirs(folder, exist_ok=True)

    # -------------------------------------------------------------------------
    # npn13G2 unit cell of the kit's own library
    # -------------------------------------------------------------------------
    def npn(self):
        if "npn13G2" not in self.cells:
            source = gdstk.read_gds(PR_GDS)
            wanted = {"npn13G2"}
            for cell in source.cells:
                if cell.name == "npn13G2":
                    wanted |= {child.name for child in cell.dependencies(True)}
            for cell in source.cells:
                if cell.name in wanted:
                    self.library.add(cell)
                    self.cells[cell.name] = cell
        return self.cells["npn13G2"]

    # -------------------------------------------------------------------------
    # PCell variants, generated one at a time by the klayout module
    # -------------------------------------------------------------------------
    def pcell(self, device, **params):
        key = device + "_" + "_".join("%s%s" % (name, params[name]) for name in sorted(params))
        name = key.replace(".", "p")
        if name in self.cells:
            return self.cells[name]

        path = os.path.join(self.folder, name + ".gds")
        python = os.environ.get("PYTHON_EXE", "python3")
        command = [python, PCELL, device, path, name] + ["%s=%s" % item for item in params.items()]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(path):
            sys.exit("PCell %s failed:\n%s%s" % (name, result.stdout, result.stderr))

        cell = [cell for cell in gdstk.read_gds(path).cells if cell.name == name][0]
        self.library.add(cell)
        self.cells[name] = cell
        return cell


def shapes(cell, layer):
    """Bounding boxes of a cell's own polygons on one layer, sorted by x then y."""
    boxes = [polygon.bounding_box() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == layer]
    return sorted(((x0, y0, x1, y1) for (x0, y0), (x1, y1) in boxes), key=lambda b: (b[0], b[1]))


def terminals(cell):
    """The Metal1 contact strips of a two-terminal PCell (resistor), lowest first."""
    strips = shapes(cell, METAL[1])
    if len(strips) != 2:
        raise ValueError("%s: %d Metal1 strips, expected 2" % (cell.name, len(strips)))
    return sorted(strips, key=lambda b: (b[1], b[0]))
