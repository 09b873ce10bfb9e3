#!/usr/bin/env python3
# =============================================================================
# model.py : Verilog-A model against the transistors
# =============================================================================
import math
import os
import sys

# one BLAS thread, set before numpy loads
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402
from common import (Context, model_deck, output_sidebands, stimulus, thermal_nodesets,  # noqa: E402
                    wave_lines)

from roamix.measure import dbm_from_peak  # noqa: E402
from roamix.model import harmonics, rapp_fit, sidebands, source_expression, thevenin  # noqa: E402
from roamix.spice import Session, read_wrdata  # noqa: E402
from roamix.trim import codes, imbalance  # noqa: E402
import steps  # noqa: E402

F_CLK      = 10.5e9
F_LO       = F_CLK / 2
F_BB       = 120e6
T_START    = 2e-9
T_STOP     = T_START + 1 / F_BB + 50e-12
MAX_STEP   = "3p"       # wanted tone within 0.01 dB of 2 ps in the typical floor runs

# LO chain run: the carrier period settles within 4 ns of the start from .ic
LO_STOP      = 6e-9
LO_PERIODS   = 10
LO_HARMONICS = 8
LO_NETS      = ["loip", "loin", "loqp", "loqn"]
# LO buffer collector resistor, the source resistance behind each quad base
R_LOBUF      = 250

# Rapp fit drives per pin of path_1 to path_3 at codes 16 16. path_2 also
# gives the untrimmed imbalance.
DRIVES    = (0.02, 0.075, 0.15)
IMBALANCE = 0.075
CODE      = 16

# the model's steps span code 0 to code 31; 15 and 16 give the zero
STEP_CODES = (0, 15, 16, 31)

# comparison point, where no parameter is fitted
COMPARE       = 0.11
COMPARE_PHASE = 0
COMPARE_GAIN  = 31

MACRO_PARAMS = ".param fclk={fclk} fbb={fbb} abb={abb} bbcm=1.3 dci=0 dcq=0 ph={ph} gn={gn}"

# -----------------------------------------------------------------------------
# Block decks
# -----------------------------------------------------------------------------

LO_CHAIN = """
Vcc   vcc  0 {vdd}
Vpd   pd   0 0
Vlop  slop 0 sin(0 0.4472 {fclk})
Vlon  slon 0 sin(0 -0.4472 {fclk})
Rlop  slop lop 50
Rlon  slon lon 50
XCwlop lop 0 cparasitic c=20f
XCwlon lon 0 cparasitic c=20f

* baseband held at its common mode, codes at mid scale
Vbip  bbip 0 1.3
Vbin  bbin 0 1.3
Vbqp  bbqp 0 1.3
Vbqn  bbqn 0 1.3
{codes}

Xbias vcc 0 pd nlo nsig vcm vlob roamix_bias
Xcore vcc 0 lop lon vcm vlob nlo loip loin loqp loqn roamix_core

* the signal path is the load, each carrier through a current sense
Vsip  loip qip 0
Vsin  loin qin 0
Vsqp  loqp qqp 0
Vsqn  loqn qqn 0
XCwip qip 0 cparasitic c=30f
XCwin qin 0 cparasitic c=30f
XCwqp qqp 0 cparasitic c=30f
XCwqn qqn 0 cparasitic c=30f
Xpath vcc 0 nsig nlo qip qin qqp qqn bbip bbin bbqp bbqn
+     ph4 ph3 ph2 ph1 ph0 gn4 gn3 gn2 gn1 gn0 outp outn roamix_path
Rload outp outn 100

.nodeset v(xbias.pg)={vdd - 1.02}
.ic v(xcore.latch_ip)={vdd-0.05} v(xcore.latch_in)={vdd-0.33}
+   v(xcore.latch_qp)={vdd-0.05} v(xcore.latch_qn)={vdd-0.33}
"""

SIGNAL_PATH = """
Vcc   vcc  0 {vdd}
Vpd   pd   0 0

* the LO chain run's carriers, each from the LO buffer's resistance
{lo_sources}
XCwip qip 0 cparasitic c=30f
XCwin qin 0 cparasitic c=30f
XCwqp qqp 0 cparasitic c=30f
XCwqn qqn 0 cparasitic c=30f

* baseband: 50 ohm per pin at 1.30 V, ramped in over 1 ns
Bbip  sbip 0 V = 1.3 + abb * min(time / 1n, 1) * cos(2 * pi * fbb * time)
Bbin  sbin 0 V = 1.3 - abb * min(time / 1n, 1) * cos(2 * pi * fbb * time)
Bbqp  sbqp 0 V = 1.3 + abb * min(time / 1n, 1) * sin(2 * pi * fbb * time)
Bbqn  sbqn 0 V = 1.3 - abb * min(time / 1n, 1) * sin(2 * pi * fbb * time)
Rbip  sbip bbip 50
Rbin  sbin bbin 50
Rbqp  sbqp bbqp 50
Rbqn  sbqn bbqn 50
{codes}

Xbias vcc 0 pd nlo nsig vcm vlob roamix_bias
Xpath vcc 0 nsig nlo qip qin qqp qqn bbip bbin bbqp bbqn
+     ph4 ph3 ph2 ph1 ph0 gn4 gn3 gn2 gn1 gn0 outp outn roamix_path
Rload outp outn 100

.nodeset v(xbias.pg)={vdd - 1.02}
"""


def code_sources(code):
    lines = []
    for trim in ("ph", "gn"):
        for bit in range(4, -1, -1):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            lines.append(f"V{trim}{bit}  {trim}{bit} 0 {level}")
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

def lo_chain(context):
    """Carrier phasors at the quad bases and into them, over the last LO periods."""
    body = LO_CHAIN.replace("{codes}", code_sources(CODE))
    saves = " ".join([f"v({net})" for net in LO_NETS] + [f"i(Vs{net[2:]})" for net in LO_NETS])
    body += "\n".join([".control", f"save {saves}", f"tran 1p {LO_STOP:g} 0 {MAX_STEP}",
                       "set wr_singlescale", "set wr_vecnames",
                       f"wrdata lo_chain.txt {saves}", ".endc"])
    deck = context.deck("lo_chain.sp", "roamix LO chain with the signal path as its load",
                        body.replace("{fclk}", f"{F_CLK:g}"), top=True)
    context.run(deck, minutes=10)
    names = [f"v({net})" for net in LO_NETS] + [f"i(vs{net[2:]})" for net in LO_NETS]
    wave = read_wrdata(os.path.join(context.dir, "lo_chain.txt"), names)
    carriers = {}
    for net in LO_NETS:
        dc, voltage = harmonics(wave["time"], wave[f"v({net})"], F_LO, LO_STOP,
                                LO_PERIODS, LO_HARMONICS)
        dc_current, current = harmonics(wave["time"], wave[f"i(vs{net[2:]})"], F_LO, LO_STOP,
                                        LO_PERIODS, LO_HARMONICS)
        carriers[net] = (dc + R_LOBUF * dc_current, thevenin(voltage, current, R_LOBUF),
                         voltage[0])
    return carriers


class SignalPath:
    """Signal path with its bias, driven by the LO chain run's carriers."""

    def __init__(self, context, carriers):
        self.context = context
        sources = []
        for net in LO_NETS:
            dc, phasors, _ = carriers[net]
            node = "q" + net[2:]
            sources += [f"Blo{net[2:]}  s{node} 0 V = {source_expression(dc, phasors, F_LO)}",
                        f"Rlo{net[2:]}  s{node} {node} {R_LOBUF}"]
        self.body = SIGNAL_PATH.replace("{lo_sources}", "\n".join(sources)).replace(
            "{codes}", code_sources(CODE))
        self.nodesets = thermal_nodesets(context.netlist, self.body, tops=("xbias", "xpath"))

    def run(self, abb, number):
        wave = f"path_{number}.txt"
        params = MACRO_PARAMS.format(fclk=F_CLK, fbb=F_BB, abb=abb, ph=CODE, gn=CODE)
        body = "\n".join([params, self.body, self.nodesets, ".control", "save v(outp) v(outn)",
                          f"tran 1p {T_STOP:.5g} 0 {MAX_STEP}", wave_lines(wave), ".endc"])
        deck = self.context.deck(f"path_{number}.sp",
                                 f"roamix signal path, abb = {abb:g} V", body, top=True)
        self.context.run(deck, minutes=10)
        return output_sidebands(self.context.dir, wave)


def code_steps(context):
    body = steps.replica_text(context.netlist) + "\n.control\nop\n.endc\n"
    deck = context.deck("steps.sp", "roamix trim code steps, quads held by DC", body)
    session = Session(deck, context.dir, log_name="steps.log")
    try:
        replica = steps.Replica(session, context.vdd)
        replica.measure(phase_codes=STEP_CODES, gain_codes=STEP_CODES)
        return replica.tables()
    finally:
        session.close()


def whole_macro(context):
    macro = stimulus()
    params = MACRO_PARAMS.format(fclk=F_CLK, fbb=F_BB, abb=COMPARE, ph=COMPARE_PHASE,
                                 gn=COMPARE_GAIN)
    body = "\n".join([params, macro, thermal_nodesets(context.netlist, macro),
                      ".control", "save v(outp) v(outn)",
                      f"tran 1p {T_STOP:.5g} 0 {MAX_STEP}", wave_lines("macro.txt"), ".endc"])
    deck = context.deck("macro.sp", f"roamix whole macro, abb = {COMPARE:g} V, codes "
                        f"{COMPARE_PHASE} {COMPARE_GAIN}", body)
    context.run(deck, minutes=10)
    return output_sidebands(context.dir, "macro.txt")


# -----------------------------------------------------------------------------
# Model run
# -----------------------------------------------------------------------------

def model_run(context, parameters):
    deck = model_deck(context.dir, "model", parameters, context.vdd, COMPARE, COMPARE_PHASE,
                      COMPARE_GAIN, T_STOP, MAX_STEP, F_CLK, F_BB)
    context.run(deck, minutes=2)
    return output_sidebands(context.dir, "model.txt")


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def main():
    context = Context()

    carriers = lo_chain(context)
    amplitude_i = abs(carriers["loip"][2] - carriers["loin"][2])
    amplitude_q = abs(carriers["loqp"][2] - carriers["loqn"][2])
    lag = np.degrees(np.angle((carriers["loip"][2] - carriers["loin"][2])
                              / (carriers["loqp"][2] - carriers["loqn"][2])))
    print(f"LO chain run (lo_chain.sp): carrier at the quads {amplitude_i * 1e3:.1f} mV (I) "
          f"and {amplitude_q * 1e3:.1f} mV (Q) peak differential, Q lags I by {lag:.3f} deg")

    phase_table, gain_table, theta_b = code_steps(context)
    phase_step = float(np.degrees(phase_table[31] - phase_table[0]) / 31)
    gain_step = float((gain_table[31] - gain_table[0]) / 31)
    print(f"code-step replica (steps.sp): {phase_step:.4f} deg and {gain_step:.5f} dB a code, "
          f"baseband phase {np.degrees(theta_b):.3f} deg at 120 MHz")

    path = SignalPath(context, carriers)
    wanted = {}
    for number, abb in enumerate(DRIVES, start=1):
        wanted[abb], image = path.run(abb, number)
        print(f"signal-path run path_{number}.sp: abb {abb:g} V, codes {CODE} {CODE}, wanted "
              f"{dbm_from_peak(abs(wanted[abb])):.3f} dBm, image "
              f"{20 * math.log10(abs(image) / abs(wanted[abb])):.2f} dBc")
        if abb == IMBALANCE:
            imbalance_run = f"path_{number}"
            g, phi = imbalance(wanted[abb], image, theta_b)

    # the imbalance without the mid-scale codes' own trim
    linear_phase = np.radians(phase_step) * (np.arange(32) - 15.5)
    linear_gain = gain_step * (np.arange(32) - 15.5)
    raw = codes(g, phi, linear_phase, linear_gain, measured_at=(CODE, CODE))
    gimb_db = 20 * math.log10(1 + raw.g)

    # Rapp curve against the model's own linear envelope at each drive
    c16 = math.tan(linear_phase[CODE])
    k16 = 10 ** ((linear_gain[CODE] + gimb_db) / 20)
    unit, _ = sidebands(c16, k16, math.radians(raw.phi_deg))
    envelopes = [2 * abb * abs(unit) for abb in DRIVES]
    gain, vsat, smooth = rapp_fit(envelopes, [abs(wanted[abb]) for abb in DRIVES])

    parameters = {"flo": F_LO, "gain": gain, "vsat": vsat, "smooth": smooth,
                  "gimb_db": gimb_db, "phimb_deg": raw.phi_deg,
                  "phase_step_deg": phase_step, "gain_step_db": gain_step}
    fit_runs = (f"path_1..{len(DRIVES)}, Rapp curve through abb "
                + ", ".join(f"{abb:g}" for abb in DRIVES) + f" V at codes {CODE} {CODE}")
    step_runs = "steps, replica codes 0 and 31 (AC at 120 MHz, quads held by DC)"
    imbalance_runs = (f"{imbalance_run} image at abb {IMBALANCE:g} V, codes {CODE} {CODE}, "
                      "less their trim by the steps")
    sources = {"flo": "half the clock input", "gain": fit_runs, "vsat": fit_runs,
               "smooth": fit_runs, "gimb_db": imbalance_runs, "phimb_deg": imbalance_runs,
               "phase_step_deg": step_runs, "gain_step_db": step_runs}
    for name, value in parameters.items():
        print(f"model parameter {name:15s} {value:12.6g}   from {sources[name]}")

    # Every fitted parameter bears on the comparison, yet none is fitted
    # there. The drive lies between the fit drives and both codes sit at the
    # ends, where the gain step moves conversion gain by about 0.5 dB.
    print(f"comparison point: abb {COMPARE:g} V, phase code {COMPARE_PHASE}, gain code "
          f"{COMPARE_GAIN}, where no signal-path run was fitted (the replica's codes 0 and 31 "
          "give only the steps)")
    transistor, transistor_image = whole_macro(context)
    model, model_image = model_run(context, parameters)
    transistor_gain = 20 * math.log10(abs(transistor) / (2 * COMPARE))
    model_gain = 20 * math.log10(abs(model) / (2 * COMPARE))
    print(f"whole macro (macro.sp): conversion gain {transistor_gain:.3f} dB, wanted "
          f"{dbm_from_peak(abs(transistor)):.3f} dBm, image "
          f"{20 * math.log10(abs(transistor_image) / abs(transistor)):.2f} dBc")
    print(f"model (model.sp): conversion gain {model_gain:.3f} dB, wanted "
          f"{dbm_from_peak(abs(model)):.3f} dBm, image "
          f"{20 * math.log10(abs(model_image) / abs(model)):.2f} dBc")
    print(f"phase_step_deg = {phase_step:.4f}")
    print(f"transistor_gain_db = {transistor_gain:.3f}")
    print(f"model_gain_db = {model_gain:.3f}")
    print(f"gain_error_db = {abs(model_gain - transistor_gain):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
