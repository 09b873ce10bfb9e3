#!/usr/bin/env python3
# =============================================================================
# ssb_post.py : sideband suppression of the ssb run
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from roamix.measure import sideband_fit  # noqa: E402
from roamix.spice import read_wrdata  # noqa: E402

F_LO = 5.25e9
F_BB = 120e6
T_START = 2e-9


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    wave = read_wrdata(os.path.join(run, "ssb_out.txt"), ["vout"])
    # one baseband period, fitted with the LO harmonics' tones
    suppression, wanted, image = sideband_fit(wave["time"], wave["vout"], F_LO, F_BB, T_START)
    print(f"wanted_mv = {abs(wanted) * 1e3:.3f}")
    print(f"image_mv = {abs(image) * 1e3:.4f}")
    print(f"suppression_dbc = {suppression:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
