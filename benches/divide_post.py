#!/usr/bin/env python3
# =============================================================================
# divide_post.py : division ratio and quadrature error of the divide run
# =============================================================================
import os
import sys

# one BLAS thread, set before numpy loads
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from roamix.measure import quadrature, rising_lag  # noqa: E402
from roamix.spice import read_wrdata  # noqa: E402

# The carrier period settles for about 4 ns after the start from .ic (at
# slow_cold 171 ps first, 190.3 ps at 3 ns, 190.47 ps after 4.5 ns), so an
# earlier window reads the ratio low.
T_START = 4e-9


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    fin = float(os.environ["SIGNOFF_FIN"])
    wave = read_wrdata(os.path.join(run, "divide_lo.txt"), ["lo_i", "lo_q"])
    f_lo, q_lag_deg = quadrature(wave["time"], wave["lo_i"], wave["lo_q"], T_START)
    rise_lag_deg = rising_lag(wave["time"], wave["lo_i"], wave["lo_q"], T_START)
    print(f"q_lag_deg = {q_lag_deg:.3f}")
    print(f"rise_lag_deg = {rise_lag_deg:.3f}")
    print(f"ratio = {fin / f_lo:.5f}")
    print(f"quad_error_deg = {abs(q_lag_deg - 90):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
