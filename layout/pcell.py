# =============================================================================
# pcell.py : one IHP SG13G2 PCell variant into a GDS file
# =============================================================================
# Runs under $PYTHON_EXE, whose klayout module loads the kit's PCell library.
import os
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


def segment_length(params):
    # The PCell's l is the length of one segment. Extraction measures a bent
    # rppd along its centre line, each bend adding 2 w + ps, so the segments
    # are cut to keep that length equal to the straight schematic device.
    bends = int(params["b"])
    length = float(params["l"].rstrip("u"))
    width = float(params["w"].rstrip("u"))
    space = float(params["ps"].rstrip("u"))
    return (length - bends * (2 * width + space)) / (bends + 1)


def main():
    device, out, name = sys.argv[1:4]
    params = dict(arg.split("=", 1) for arg in sys.argv[4:])

    if device == "rppd" and int(params.get("b", "0")) > 0:
        params.setdefault("ps", "0.18u")
        params["l"] = "%.3fu" % (round(segment_length(params) / 0.005) * 0.005)

    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(device, "SG13_dev", params)
    if variant is None:
        sys.exit("no PCell %s in SG13_dev" % device)
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(out)
    print("%s %s %s" % (name, device, " ".join("%s=%s" % item for item in sorted(params.items()))))


if __name__ == "__main__":
    main()
