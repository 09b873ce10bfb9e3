#!/usr/bin/env python3
# =============================================================================
# trimstep.py : phase and gain trim spans over the codes
# =============================================================================
import os
import sys

# one BLAS thread, set before numpy loads
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402

from common import Context  # noqa: E402
from roamix.spice import Session  # noqa: E402
import steps  # noqa: E402


def main():
    context = Context()
    body = steps.replica_text(context.netlist) + "\n.control\nop\n.endc\n"
    deck = context.deck("trimstep.sp", "roamix trim code steps, quads held by DC",
                        body, top=True)
    session = Session(deck, context.dir)
    try:
        phase_table, gain_table, _ = steps.sweep(session, context.vdd)
    finally:
        session.close()
    for code in steps.CODES:
        print(f"code {code:2d}: phase {np.degrees(phase_table[code]):+7.3f} deg, "
              f"gain {gain_table[code]:+7.4f} dB")
    phase_span, gain_span = steps.spans(phase_table, gain_table)
    print(f"phase_step_deg = {np.degrees(phase_table[31] - phase_table[0]) / 31:.4f}")
    print(f"gain_step_db = {(gain_table[31] - gain_table[0]) / 31:.5f}")
    print(f"phase_span_deg = {phase_span:.3f}")
    print(f"gain_span_db = {gain_span:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
