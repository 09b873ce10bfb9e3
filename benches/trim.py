#!/usr/bin/env python3
# =============================================================================
# trim.py : production trim, then the supply and temperature ends
# =============================================================================
import math
import os
import sys

from common import Context, stimulus, thermal_nodesets
from roamix.measure import sideband_fit
from roamix.spice import Session, read_measures, read_wrdata
from roamix.trim import CodesNeeded, codes, imbalance
import steps

F_LO      = 5.25e9
F_BB      = 120e6
MAX_STEP  = "3p"        # within -71 dBc of 2 ps on every reading of the typical floor runs
TRIM_VDD  = 2.5
TRIM_TEMP = 27
ENDS      = [(vdd, temp) for vdd in (2.375, 2.625) for temp in (-20, 85)]

# read starts from make floor, each holding the settling error 24.6 dB
# under its row's limit (40 dBc trimmed, 35 dBc at the ends)
# The untrimmed reading only feeds the procedure, whose result the trimmed
# run judges, so it keeps the earliest start.
READ_UNTRIMMED = 2e-9
READ_TRIMMED   = 6e-9
READ_ENDS      = 4.5e-9

# replica codes: zero and span first, then what the choice asks for
FIRST_CODES    = (0, 15, 16, 31)
REPLICA_ROUNDS = 6

# mismatch marks, outside the core because an extracted core is flat
MARKED = ["xdut.xpath.xmixi.xq1", "xdut.xpath.xmixi.xq2", "xdut.xpath.xmixq.xq1",
          "xdut.xpath.xmixq.xq2", "xdut.xpath.xmixi.xinj.xq1", "xdut.xpath.xout.xq1"]

BODY = """
.param fclk = 10.5e9
.param fbb  = 120e6
.param abb  = 0.075
.param bbcm = 1.3
.param dci  = 0
.param dcq  = 0
.param ph   = {ph}
.param gn   = {gn}

Vpd   pd   0 0
{stimulus}
{nodesets}
.control
{marks}
save v(outp) v(outn)
tran 1p {stop} 0 {step}
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata {wave} vout
.endc
"""


def marks():
    lines = []
    for number, device in enumerate(MARKED):
        lines += [f"let mark = @q.{device}.qnpn13g2[area]", f"echo \"mark{number} = $&mark\""]
    return "\n".join(lines)


class Trim:
    """Each condition is its own ngspice start on the same netlist and seed.

    A start draws its mismatch while the netlist is read, in netlist order,
    so every start of this bench draws the same values; the drawn emitter
    areas of a few devices are compared to show it.
    """

    def __init__(self, context, step=MAX_STEP):
        self.context = context
        self.step = step
        self.runs = 0
        self.first_marks = None
        self.stimulus = stimulus()
        # ngspice solves the first iteration with every HBT at its critical
        # junction voltage (about 18 mA a unit), which sends the self-heating
        # nodes far above ambient. From 85 C the kit model then returns NaN
        # and the operating point fails, so those nodes start at zero rise.
        self.nodesets = thermal_nodesets(context.netlist, self.stimulus)

    def wave(self, vdd, temp, ph, gn, stop):
        """Run the macro at vdd and temp with codes ph and gn to stop; return (time, vout)."""
        self.runs += 1
        wave = f"trim_run{self.runs}.txt"
        header = self.context.header_at(vdd, temp)
        body = (BODY.replace("{stimulus}", self.stimulus).replace("{nodesets}", self.nodesets)
                .replace("{marks}", marks()).replace("{wave}", wave).replace("{ph}", str(ph))
                .replace("{gn}", str(gn)).replace("{step}", self.step)
                .replace("{stop}", f"{stop:.5g}"))
        deck = self.context.deck(f"trim_run{self.runs}.sp",
                                 f"roamix trim run {self.runs}: {vdd} V, {temp} C, codes {ph} {gn}",
                                 body, header=header)
        log = self.context.run(deck, minutes=20)
        if "non-existent node" in log:
            raise RuntimeError(f"run {self.runs}: a .nodeset or .ic names a node that does not exist")
        drawn = read_measures(log, [f"mark{number}" for number in range(len(MARKED))])
        if self.first_marks is None:
            self.first_marks = drawn
        elif drawn != self.first_marks:
            raise RuntimeError(f"run {self.runs} drew another mismatch: {drawn} "
                               f"against {self.first_marks}")
        data = read_wrdata(os.path.join(self.context.dir, wave), ["vout"])
        return data["time"], data["vout"]

    def suppression(self, vdd, temp, ph, gn, start):
        """(suppression_dbc, W, S) from one baseband period read from start."""
        time, vout = self.wave(vdd, temp, ph, gn, start + 1 / F_BB + 50e-12)
        return sideband_fit(time, vout, F_LO, F_BB, start)


def choose_codes(context, wanted, image):
    """Trim codes from the untrimmed run and the replica's code steps.

    The replica measures codes 15 and 16 (the zero), 0 and 31 (the span),
    then only the codes that the procedure asks for around its choice.
    Returns the procedure's result and the codes measured.
    """
    # The replica holds copies of the signal path's devices, so its draw is
    # its own; it shares the corner and the seed of this run.
    body = steps.replica_text() + "\n.control\nop\n.endc\n"
    deck = context.deck("steps.sp", "roamix trim code steps, quads held by DC", body,
                        header=context.header_at(TRIM_VDD, TRIM_TEMP))
    session = Session(deck, context.dir, log_name="steps.log")
    try:
        replica = steps.Replica(session, TRIM_VDD)
        phase_codes = gain_codes = FIRST_CODES
        for _ in range(REPLICA_ROUNDS):
            replica.measure(phase_codes, gain_codes)
            phase_table, gain_table, theta_b = replica.tables()
            g, phi = imbalance(wanted, image, theta_b)
            try:
                result = codes(g, phi, phase_table, gain_table, measured_at=(16, 16))
            except CodesNeeded as needed:
                phase_codes, gain_codes = needed.phase, needed.gain
                continue
            return result, sorted(phase_table), sorted(gain_table)
    finally:
        session.close()
    raise RuntimeError(f"no trusted code choice after {REPLICA_ROUNDS} rounds on the replica "
                       f"(phase codes {sorted(replica.injected)}, "
                       f"gain codes {sorted(replica.q_path)})")


def main():
    context = Context()
    trim = Trim(context)
    untrimmed, wanted, image = trim.suppression(TRIM_VDD, TRIM_TEMP, 16, 16, READ_UNTRIMMED)
    result, phase_codes, gain_codes = choose_codes(context, wanted, image)
    trimmed, _, _ = trim.suppression(TRIM_VDD, TRIM_TEMP, result.phase_code, result.gain_code,
                                     READ_TRIMMED)
    ends = [(trim.suppression(vdd, temp, result.phase_code, result.gain_code, READ_ENDS)[0],
             vdd, temp) for vdd, temp in ENDS]

    print(f"mismatch draw the same in all {trim.runs} runs (marked emitter areas "
          + ", ".join(f"{value:.6f}" for value in trim.first_marks.values()) + ")")
    print("replica phase codes " + " ".join(map(str, phase_codes))
          + ", gain codes " + " ".join(map(str, gain_codes)))
    for value, vdd, temp in ends:
        print(f"end {vdd} V {temp} C: {value:.2f} dBc")
    print(f"untrimmed_dbc = {untrimmed:.2f}")
    print(f"untrimmed_gain_db = {20 * math.log10(1 + result.g):.4f}")
    print(f"untrimmed_phase_deg = {result.phi_deg:.3f}")
    print(f"phase_code = {result.phase_code}")
    print(f"gain_code = {result.gain_code}")
    if result.at_end:
        print("a trim code reached the end of its range")
    print(f"trimmed_dbc = {trimmed:.2f}")
    print(f"ends_dbc = {min(ends)[0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
