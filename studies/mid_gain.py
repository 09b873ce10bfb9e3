#!/usr/bin/env python3
# =============================================================================
# mid_gain.py : untrimmed Q against I gain at mid codes
# =============================================================================
import math
import os
import sys

# one BLAS thread, set before numpy loads
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))

from common import Context, output_sidebands, stimulus, thermal_nodesets, wave_lines  # noqa: E402

import trim  # noqa: E402

READ_START = trim.READ_UNTRIMMED
STOP       = READ_START + 1 / trim.F_BB + 50e-12

# the tone term of each baseband source in the stimulus
TONES = {"i": "abb * min(time / 1n, 1) * cos(", "q": "abb * min(time / 1n, 1) * sin("}


# -----------------------------------------------------------------------------
# Single-channel runs
# -----------------------------------------------------------------------------

def single_channel(text, channel):
    """The stimulus with the tone of the other channel removed; its DC stays."""
    if channel not in TONES:
        raise ValueError(f"channel {channel!r} is neither 'i' nor 'q'")
    other = TONES["q" if channel == "i" else "i"]
    if text.count(other) != 2 or text.count(TONES[channel]) != 2:
        raise ValueError("the stimulus does not hold each channel's tone term on exactly two pins")
    return text.replace(other, "0 * " + other[len("abb * "):])


def channel_gain_db(i_only, q_only):
    """Q gain against I in dB from the (wanted, image) phasors of the single-channel runs.

    One channel alone puts half its conversion gain into each sideband, so
    the gain is the sum of the two sideband magnitudes. At codes 16 the Q
    path holds one gain unit, half a gain step above mid scale.
    """
    if len(i_only) != 2 or len(q_only) != 2:
        raise ValueError("each run needs its wanted and image phasors")
    i_gain = sum(abs(complex(value)) for value in i_only)
    q_gain = sum(abs(complex(value)) for value in q_only)
    if not (math.isfinite(i_gain) and math.isfinite(q_gain)) or i_gain <= 0 or q_gain <= 0:
        raise ValueError(f"no finite output in a single-channel run (I {i_gain}, Q {q_gain})")
    return 20 * math.log10(q_gain / i_gain)


class Runs:
    def __init__(self, context):
        self.context = context
        self.macro = stimulus()
        self.nodesets = thermal_nodesets(context.netlist, self.macro)
        self.header = context.header_at(trim.TRIM_VDD, trim.TRIM_TEMP)

    def sidebands(self, name, macro):
        """(wanted, image) of one baseband period from READ_START, codes 16 16."""
        body = "\n".join([
            ".param fclk=10.5e9 fbb=120e6 abb=0.075 bbcm=1.3 dci=0 dcq=0 ph=16 gn=16",
            "Vpd pd 0 0",
            macro,
            self.nodesets,
            ".control",
            "save v(outp) v(outn)",
            f"tran 1p {STOP:.5g} 0 {trim.MAX_STEP}",
            wave_lines(f"{name}.txt"),
            ".endc",
        ])
        deck = self.context.deck(f"{name}.sp", f"roamix mid codes, {name}", body,
                                 header=self.header)
        self.context.run(deck, minutes=20)
        return output_sidebands(self.context.dir, f"{name}.txt")


def main():
    context = Context()
    runs = Runs(context)

    wanted, image = runs.sidebands("both", runs.macro)
    result = trim.run_procedure(context, wanted, image)[0]
    i_only = runs.sidebands("i_only", single_channel(runs.macro, "i"))
    q_only = runs.sidebands("q_only", single_channel(runs.macro, "q"))

    print(f"{context.corner} at {trim.TRIM_VDD} V and {trim.TRIM_TEMP} C, "
          f"netlist {context.netlist}")
    print(f"untrimmed_dbc = {20 * math.log10(abs(wanted) / abs(image)):.2f}")
    print(f"untrimmed_gain_db = {20 * math.log10(1 + result.g):.4f}")
    print(f"untrimmed_phase_deg = {result.phi_deg:.3f}")
    print(f"channel_gain_db = {channel_gain_db(i_only, q_only):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
