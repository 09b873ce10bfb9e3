#!/usr/bin/env python3
# =============================================================================
# trim.py : production trim, then the supply and temperature ends
# =============================================================================
import math
import os
import re
import sys
from dataclasses import dataclass

# one BLAS thread, set before numpy loads
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402
from common import Context, stimulus, thermal_nodesets  # noqa: E402
from roamix.measure import output_tones  # noqa: E402
from roamix.spice import Session, read_measures, read_wrdata  # noqa: E402
from roamix.trim import CodesNeeded, codes, imbalance, null_offsets  # noqa: E402
import steps  # noqa: E402

F_LO      = 5.25e9
F_BB      = 120e6
MAX_STEP  = "3p"        # within -71 dBc of 2 ps on every reading of the typical floor runs
TRIM_VDD  = 2.5
TRIM_TEMP = 27
ENDS      = [(vdd, temp) for vdd in (2.375, 2.625) for temp in (-20, 85)]

# read starts from make floor, each holding the settling error 24.6 dB
# under its row's limit
# The trimmed start also resolves the 45 dBc stretch row, and at the ends
# the nulled carrier (35 dBc) needs a later start than the image.
# The untrimmed reading only feeds the procedure, whose result the trimmed
# run judges, so it keeps the earliest start.
READ_UNTRIMMED = 2e-9
READ_TRIMMED   = 5.5e-9
READ_ENDS      = 4.5e-9

# baseband: the offsets count inside the 0.25 V peak differential full scale
ABB           = 0.075
BASEBAND_PEAK = 2 * ABB
FULL_SCALE    = 0.25
OFFSET_LIMIT  = FULL_SCALE - BASEBAND_PEAK

# Only this bench runs at reltol 1e-3, which read within -71.8 dBc of 1e-4
# at 4 to 16 % less CPU. The control block sets it over the header's
# .options, and every log is read back for it. The option listing follows
# a finished run only, so that a failed run's log still ends in its own
# messages.
RELTOL      = 1e-3
RELTOL_LINE = re.compile(r"^reltol\s+\(current\)\s*=\s*(\S+)", re.MULTILINE)

# tones reported against the wanted tone, as output_tones() keys them
TONES = [("image", (1, 1)), ("carrier", (1, 0)), ("2 fLO", (2, 0)), ("3 fLO+fbb", (3, 1)),
         ("4 fLO", (4, 0))]

# replica codes: zero and span first, then what the choice asks for
FIRST_CODES    = (0, 15, 16, 31)
REPLICA_ROUNDS = 6

# mismatch marks, outside the core because an extracted core is flat
MARKED = ["xdut.xpath.xmixi.xq1a", "xdut.xpath.xmixi.xq2h", "xdut.xpath.xmixq.xq1a",
          "xdut.xpath.xmixq.xq2h", "xdut.xpath.xmixi.xinj.xq1a", "xdut.xpath.xout.xq1"]

BODY = """
.param fclk = 10.5e9
.param fbb  = 120e6
.param abb  = {abb}
.param bbcm = 1.3
.param dci  = {dci}
.param dcq  = {dcq}
.param ph   = {ph}
.param gn   = {gn}

{pd}
{stimulus}
{nodesets}
.control
option reltol={reltol}
{marks}
save v(outp) v(outn)
tran 1p {stop} 0 {step}
let vout = v(outp) - v(outn)
if length(vout) > 1
  option
end
set wr_singlescale
set wr_vecnames
wrdata {wave} vout
.endc
"""


PD_LOW = "Vpd   pd   0 0"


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

    def wave(self, vdd, temp, ph, gn, stop, dci=0.0, dcq=0.0, pd=PD_LOW, nodesets=(),
             kind="trim run"):
        """Run the macro at vdd and temp with codes ph and gn to stop; return (time, vout).

        dci and dcq are the differential DC offsets of the I and Q baseband (V).
        pd holds the lines that drive the PD pin, nodesets any more .nodeset
        lines, and kind names the run in the deck's title.
        """
        self.runs += 1
        wave = f"trim_run{self.runs}.txt"
        header = self.context.header_at(vdd, temp)
        body = (BODY.replace("{pd}", pd).replace("{stimulus}", self.stimulus)
                .replace("{nodesets}", "\n".join([self.nodesets, *nodesets]))
                .replace("{marks}", marks()).replace("{wave}", wave).replace("{ph}", str(ph))
                .replace("{gn}", str(gn)).replace("{step}", self.step)
                .replace("{stop}", f"{stop:.5g}").replace("{abb}", f"{ABB:g}")
                .replace("{dci}", f"{dci:.6e}").replace("{dcq}", f"{dcq:.6e}")
                .replace("{reltol}", f"{RELTOL:g}"))
        deck = self.context.deck(f"trim_run{self.runs}.sp",
                                 f"roamix {kind} {self.runs}: {vdd} V, {temp} C, codes {ph} {gn}",
                                 body, header=header)
        log = self.context.run(deck, minutes=20)
        if "non-existent node" in log:
            raise RuntimeError(f"run {self.runs}: a .nodeset or .ic names a node that does not exist")
        tolerances = RELTOL_LINE.findall(log)
        if not tolerances or float(tolerances[-1]) != RELTOL:
            raise RuntimeError(f"run {self.runs}: reltol after the run reads "
                               f"{tolerances[-1] if tolerances else 'nothing'}, not {RELTOL:g}")
        drawn = read_measures(log, [f"mark{number}" for number in range(len(MARKED))])
        if self.first_marks is None:
            self.first_marks = drawn
        elif drawn != self.first_marks:
            raise RuntimeError(f"run {self.runs} drew another mismatch: {drawn} "
                               f"against {self.first_marks}")
        data = read_wrdata(os.path.join(self.context.dir, wave), ["vout"])
        return data["time"], data["vout"]

    def reading(self, name, vdd, temp, ph, gn, start, dci=0.0, dcq=0.0):
        """Every fitted tone of one baseband period read from start, as a Reading."""
        time, vout = self.wave(vdd, temp, ph, gn, start + 1 / F_BB + 50e-12, dci, dcq)
        return Reading(name, vdd, temp, ph, gn, dci, dcq,
                       output_tones(time, vout, F_LO, F_BB, start))


@dataclass(frozen=True)
class Reading:
    name: str
    vdd: float
    temp: float
    ph: int
    gn: int
    dci: float
    dcq: float
    tones: dict

    @property
    def wanted(self):
        return self.tones[(1, -1)]

    def dbc(self, key):
        """How far the tone at key lies under the wanted tone, in dB."""
        if self.wanted == 0:
            raise ValueError(f"{self.name} run: no wanted sideband at f_lo - f_bb")
        with np.errstate(divide="ignore"):
            return float(20 * np.log10(abs(self.wanted) / abs(self.tones[key])))

    def row(self):
        """One line of the tone table."""
        cells = [f"{self.name:<10}", f"{self.vdd:6.3f}", f"{self.temp:6g}",
                 f"{self.ph:3d} {self.gn:2d}", f"{self.dci * 1e3:7.2f}", f"{self.dcq * 1e3:7.2f}"]
        cells += [f"{self.dbc(tone):{max(len(label), 7)}.2f}" for label, tone in TONES]
        return "  ".join(cells)


def table_header():
    cells = [f"{'run':<10}", f"{'vdd V':>6}", f"{'temp C':>6}", "codes ", f"{'dci mV':>7}",
             f"{'dcq mV':>7}"]
    cells += [f"{label:>{max(len(label), 7)}}" for label, _ in TONES]
    return "  ".join(cells)


def run_procedure(context, wanted, image):
    """Trim codes from the untrimmed run and the replica's code steps.

    The replica measures codes 15 and 16 (the zero), 0 and 31 (the span),
    then only the codes that the procedure asks for around its choice.
    Returns the procedure's result, the phase and gain codes measured and
    the replica's baseband phase theta_b.
    """
    # The replica holds copies of the signal path's devices, so its draw is
    # its own; it shares the corner and the seed of this run.
    body = steps.replica_text(context.netlist) + "\n.control\nop\n.endc\n"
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
            return result, sorted(phase_table), sorted(gain_table), theta_b
    finally:
        session.close()
    raise RuntimeError(f"no trusted code choice after {REPLICA_ROUNDS} rounds on the replica "
                       f"(phase codes {sorted(replica.injected)}, "
                       f"gain codes {sorted(replica.q_path)})")


def main():
    context = Context()
    trim = Trim(context)
    untrimmed = trim.reading("untrimmed", TRIM_VDD, TRIM_TEMP, 16, 16, READ_UNTRIMMED)
    result, phase_codes, gain_codes, theta_b = run_procedure(context, untrimmed.wanted,
                                                            untrimmed.tones[(1, 1)])
    ph, gn = result.phase_code, result.gain_code
    trimmed = trim.reading("trimmed", TRIM_VDD, TRIM_TEMP, ph, gn, READ_TRIMMED)

    # carrier null from the confirming run, where the codes are in
    # At tt the replica's output reads 8 % more gain at 120 MHz than at 1 MHz
    # and its shared load 0.3 % less. The rise is the output stage's own
    # response at baseband, which the output at f_lo does not see, so the
    # amplitude is taken as driven.
    dci, dcq = null_offsets(trimmed.tones[(1, 0)], trimmed.wanted, theta_b, BASEBAND_PEAK,
                            image=trimmed.tones[(1, 1)])
    print(f"dci_mv = {dci * 1e3:.3f}")
    print(f"dcq_mv = {dcq * 1e3:.3f}")
    print(f"offset_mv = {max(abs(dci), abs(dcq)) * 1e3:.3f}")
    if max(abs(dci), abs(dcq)) > OFFSET_LIMIT:
        print(table_header())
        print(untrimmed.row())
        print(trimmed.row())
        print(f"carrier null needs dci {dci * 1e3:.1f} mV and dcq {dcq * 1e3:.1f} mV, over the "
              f"{OFFSET_LIMIT * 1e3:.0f} mV that {BASEBAND_PEAK:g} V of baseband leaves "
              f"in {FULL_SCALE:g} V full scale", file=sys.stderr)
        return 1

    ends = [trim.reading("end", vdd, temp, ph, gn, READ_ENDS, dci, dcq) for vdd, temp in ENDS]

    print(f"mismatch draw the same in all {trim.runs} runs (marked emitter areas "
          + ", ".join(f"{value:.6f}" for value in trim.first_marks.values()) + ")")
    print(f"reltol {RELTOL:g} in all {trim.runs} runs, read back from each log")
    print("replica phase codes " + " ".join(map(str, phase_codes))
          + ", gain codes " + " ".join(map(str, gain_codes))
          + f", baseband phase {math.degrees(theta_b):.2f} deg at 120 MHz")
    print("tones under the wanted tone (dBc), from the fit of each run; "
          "the end runs carry the carrier null")
    print(table_header())
    for reading in [untrimmed, trimmed] + ends:
        print(reading.row())
    for end in ends:
        print(f"end {end.vdd} V {end.temp} C: {end.dbc((1, 1)):.2f} dBc")
    print(f"untrimmed_dbc = {untrimmed.dbc((1, 1)):.2f}")
    print(f"untrimmed_gain_db = {20 * math.log10(1 + result.g):.4f}")
    print(f"untrimmed_phase_deg = {result.phi_deg:.3f}")
    print(f"phase_code = {ph}")
    print(f"gain_code = {gn}")
    if result.at_end:
        print("a trim code reached the end of its range")
    print(f"trimmed_dbc = {trimmed.dbc((1, 1)):.2f}")
    print(f"ends_dbc = {min(end.dbc((1, 1)) for end in ends):.2f}")
    print(f"carrier_untrimmed_dbc = {untrimmed.dbc((1, 0)):.2f}")
    print(f"carrier_raw_dbc = {trimmed.dbc((1, 0)):.2f}")
    print(f"carrier_ends_dbc = {min(end.dbc((1, 0)) for end in ends):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
