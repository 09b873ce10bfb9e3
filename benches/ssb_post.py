#!/usr/bin/env python3
# =============================================================================
# ssb_post.py : sideband suppression of the ssb run
# =============================================================================
import math
import os
import sys

# one BLAS thread, set before numpy loads
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from roamix.measure import output_tones  # noqa: E402
from roamix.spice import read_wrdata  # noqa: E402

F_LO = 5.25e9
F_BB = 120e6
T_START = 2e-9


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    wave = read_wrdata(os.path.join(run, "ssb_out.txt"), ["vout"])
    # one baseband period, fitted with the LO harmonics' tones
    tones = output_tones(wave["time"], wave["vout"], F_LO, F_BB, T_START)
    wanted, image, carrier = tones[(1, -1)], tones[(1, 1)], tones[(1, 0)]
    if not (abs(wanted) > 0 and abs(image) > 0 and abs(carrier) > 0):
        raise ValueError(f"tones not resolved: wanted {wanted}, image {image}, carrier {carrier}")
    print(f"wanted_mv = {abs(wanted) * 1e3:.3f}")
    print(f"image_mv = {abs(image) * 1e3:.4f}")
    print(f"carrier_dbc = {20 * math.log10(abs(wanted) / abs(carrier)):.2f}")
    print(f"suppression_dbc = {20 * math.log10(abs(wanted) / abs(image)):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
