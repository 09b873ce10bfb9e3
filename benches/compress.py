#!/usr/bin/env python3
# =============================================================================
# compress.py : gain compression at -10 dBm output
# =============================================================================
import math
import os
import sys

from common import Context, stimulus, thermal_nodesets

from roamix.measure import compression_db, dbm_from_peak, secant_search, sideband_fit
from roamix.spice import read_wrdata

F_LO        = 5.25e9
F_BB        = 120e6
T_START     = 2e-9
T_STOP      = T_START + 1 / F_BB + 50e-12
TARGET_DBM  = -10.0
TOLERANCE   = 0.05
ABB_SMALL   = 0.01
ABB_MAX     = 0.35
SEARCH_RUNS = 6


class Unreachable(Exception):
    pass


class Bench:
    def __init__(self, context):
        self.context = context
        self.macro = stimulus()
        self.nodesets = thermal_nodesets(context.netlist, self.macro)
        self.runs = []

    def output_dbm(self, abb):
        """Wanted sideband at the output, dBm into the 100 ohm load."""
        number = len(self.runs)
        body = "\n".join([
            f".param fclk=10.5e9 fbb=120e6 abb={abb:.6g} ph=16 gn=16",
            "Vpd pd 0 0",
            self.macro,
            self.nodesets,
            ".control",
            "save v(outp) v(outn)",
            f"tran 1p {T_STOP:g} 0 2p",
            "let vout = v(outp) - v(outn)",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata compress_{number}.txt vout",
            ".endc",
        ])
        deck = self.context.deck(f"compress_{number}.sp",
                                 f"roamix wanted sideband at abb = {abb:.6g} V", body)
        self.context.run(deck, minutes=5)
        wave = read_wrdata(os.path.join(self.context.dir, f"compress_{number}.txt"), ["vout"])
        # one baseband period, fitted with the LO harmonics' tones
        _, wanted, _ = sideband_fit(wave["time"], wave["vout"], F_LO, F_BB, T_START)
        level = dbm_from_peak(abs(wanted))
        self.runs.append((abb, level))
        print(f"run {number}: abb {abb:.5f} V, output {level:.3f} dBm")
        return level

    def searched(self, abb):
        # The secant may step past full scale. It is held at ABB_MAX there,
        # and a level still short of the target at ABB_MAX ends the search.
        if not abb > 0:
            raise ValueError(f"the search asked for a drive of {abb} V")
        level = self.output_dbm(min(abb, ABB_MAX))
        if abb >= ABB_MAX and level < TARGET_DBM - TOLERANCE:
            raise Unreachable(level)
        return level


def main():
    bench = Bench(Context())

    small = bench.output_dbm(ABB_SMALL)
    gain = small - 20 * math.log10(ABB_SMALL)
    print(f"small-signal gain: {gain:.3f} dB (output dBm over 20 log10 abb)")

    first = 10 ** ((TARGET_DBM - gain) / 20)
    try:
        abb, level, _ = secant_search(bench.searched, TARGET_DBM, first,
                                      first * 10 ** (0.5 / 20), TOLERANCE, SEARCH_RUNS - 2)
    except Unreachable as short:
        print(f"FAIL: {TARGET_DBM:g} dBm is not reached even at abb = {ABB_MAX} V "
              f"(beyond full scale): output {short.args[0]:.3f} dBm")
        return 1
    except ValueError as problem:
        print(f"FAIL: no drive found for {TARGET_DBM:g} dBm: {problem}")
        return 1

    drive = min(abb, ABB_MAX)
    compression = compression_db(gain, 20 * math.log10(drive), level)
    print(f"searched in {len(bench.runs) - 1} runs")
    print(f"compression_db = {compression:.3f}")
    print(f"output_dbm = {level:.3f}")
    print(f"drive_v = {drive:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
