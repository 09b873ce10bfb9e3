#!/usr/bin/env python3
# =============================================================================
# trim.py : production trim at 27 C and 2.5 V, then the supply and temperature ends
# =============================================================================
import math
import os
import sys

from common import Context, stimulus
from roamix.measure import sideband_suppression
from roamix.spice import Session, read_wrdata
from roamix.trim import codes, imbalance
import steps

F_LO = 5.25e9
F_BB = 120e6
T_START = 2e-9
TRIM_VDD = 2.5
TRIM_TEMP = 27
ENDS = [(vdd, temp) for vdd in (2.375, 2.625) for temp in (-20, 85)]

BODY = """
.param fclk = 10.5e9
.param fbb  = 120e6
.param abb  = 0.075
.param ph   = 16
.param gn   = 16

Vpd   pd   0 0
{stimulus}
{replica}
"""


class Trim:
    def __init__(self, context):
        self.context = context
        body = BODY.replace("{stimulus}", stimulus()).replace(
            "{replica}", steps.replica_text())
        deck = context.deck("trim.sp", "roamix production trim, one session", body)
        self.session = Session(deck, context.dir)
        self.session.command("set wr_singlescale\nset wr_vecnames")
        self.runs = 0

    def conditions(self, vdd, temp, ph=16, gn=16):
        # reset re-reads .temp, so the temperature goes in after it
        self.session.command(f"alterparam vdd = {vdd}\nalterparam ph = {ph}\n"
                             f"alterparam gn = {gn}\nreset\noption temp = {temp}")

    def fingerprint(self):
        # output offset of the shared load at the operating point: any new
        # mismatch draw moves it
        values = self.session.measures(
            "op\nlet offset = v(xdut.xpath.sl_p) - v(xdut.xpath.sl_n)\n"
            "echo \"offset = $&offset\"", ["offset"])
        return values["offset"]

    def suppression(self, vdd, temp, ph, gn):
        self.conditions(vdd, temp, ph, gn)
        self.runs += 1
        name = f"trim_run{self.runs}.txt"
        self.session.command(f"alter Vspd dc = {vdd}\nsave v(outp) v(outn)\n"
                             "tran 1p 18.7n 0 2p\nlet vout = v(outp) - v(outn)\n"
                             f"wrdata {name} vout\ndestroy all", timeout_s=3600)
        wave = read_wrdata(os.path.join(self.context.dir, name), ["vout"])
        return sideband_suppression(wave["time"], wave["vout"], F_LO, F_BB, T_START)

    def steps(self):
        self.conditions(TRIM_VDD, TRIM_TEMP)
        self.session.command(f"alter Vpd dc = {TRIM_VDD}")
        return steps.sweep(self.session, TRIM_VDD)


def main():
    context = Context()
    trim = Trim(context)
    try:
        before = trim.fingerprint()
        phase_table, gain_table, theta_b = trim.steps()
        untrimmed, wanted, image = trim.suppression(TRIM_VDD, TRIM_TEMP, 16, 16)
        g, phi = imbalance(wanted, image, theta_b)
        result = codes(g, phi, phase_table, gain_table, measured_at=(16, 16))
        trimmed, _, _ = trim.suppression(TRIM_VDD, TRIM_TEMP,
                                         result.phase_code, result.gain_code)
        ends = [(trim.suppression(vdd, temp, result.phase_code, result.gain_code)[0],
                 vdd, temp) for vdd, temp in ENDS]
        trim.conditions(context.vdd, context.temp)
        after = trim.fingerprint()
    finally:
        trim.session.close()

    if abs(after - before) > 1e-9:
        print(f"mismatch draw changed within the session: offset {before:.9e} "
              f"then {after:.9e} V")
        return 1
    print(f"mismatch draw unchanged over {trim.runs} runs: offset {before:.6e} V")
    worst = min(ends)
    for value, vdd, temp in ends:
        print(f"end {vdd} V {temp} C: {value:.2f} dBc")
    print(f"untrimmed_dbc = {untrimmed:.2f}")
    print(f"gain_error_db = {20 * math.log10(1 + g):.4f}")
    print(f"phase_error_deg = {result.phi_deg:.3f}")
    print(f"phase_code = {result.phase_code}")
    print(f"gain_code = {result.gain_code}")
    if result.at_end:
        print("a trim code reached the end of its range")
    print(f"trimmed_dbc = {trimmed:.2f}")
    print(f"ends_dbc = {worst[0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
