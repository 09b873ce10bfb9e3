# =============================================================================
# steps.py : trim code-step sweep on a signal-path replica
# =============================================================================
"""The replica is the macro's signal path (roamix_path) with its own bias
cell and the mixer quads held by DC, so the trim steps come from an AC run
at 120 MHz at the corner and seed of the bench that runs it."""
import numpy as np

from roamix.spice import read_measures
from roamix.trim import gain_table, phase_table

F_BB = 120e6
CODES = range(32)

# LO levels at the quad bases: high, low and balanced
LO_HIGH = 0.3
LO_LOW = 0.7
LO_MID = 0.5

# a live replica has about 0.75 V/V from baseband to output
MIN_GAIN = 0.1

REPLICA = """
* -----------------------------------------------------------------------------
* code-step replica: signal path with its quads held by DC
* -----------------------------------------------------------------------------
Vsvcc  svcc 0 {vdd}
Vspd   spd  0 0
Xsbias svcc 0 spd snlo snsig svcm svlob roamix_bias
* the PTAT loop also has a zero-current solution: start the operating point near the live one
.nodeset v(xsbias.pg)={vdd - 1.02}

* LO buffer output resistance stands behind each held quad base
Vsip   svip 0 {vdd - 0.3}
Vsin   svin 0 {vdd - 0.7}
Vsqp   svqp 0 {vdd - 0.5}
Vsqn   svqn 0 {vdd - 0.5}
Rsip   svip sloip 250
Rsin   svin sloin 250
Rsqp   svqp sloqp 250
Rsqn   svqn sloqn 250

* baseband from 50 ohm per pin at 1.30 V
Vsbip  svbip 0 dc 1.3 ac 0
Vsbin  svbin 0 dc 1.3 ac 0
Vsbqp  svbqp 0 dc 1.3 ac 0
Vsbqn  svbqn 0 dc 1.3 ac 0
Rsbip  svbip sbip 50
Rsbin  svbin sbin 50
Rsbqp  svbqp sbqp 50
Rsbqn  svbqn sbqn 50

* code pins
{codes}
Xspath svcc 0 snsig snlo sloip sloin sloqp sloqn sbip sbin sbqp sbqn
+      sph4 sph3 sph2 sph1 sph0 sgn4 sgn3 sgn2 sgn1 sgn0 soutp soutn roamix_path
Rsload soutp soutn 100
"""


def replica_text():
    codes = []
    for trim in ("ph", "gn"):
        for bit in range(4, -1, -1):
            level = "{vdd}" if bit == 4 else "0"
            codes.append(f"Vs{trim}{bit} s{trim}{bit} 0 {level}")
    return REPLICA.replace("{codes}", "\n".join(codes))


def _set_code(trim, code, vdd):
    return "\n".join(f"alter Vs{trim}{bit} dc = {vdd * ((code >> bit) & 1)}"
                     for bit in range(4, -1, -1))


def _set_lo(vdd, i_state, q_state):
    levels = {"high": (LO_HIGH, LO_LOW), "mid": (LO_MID, LO_MID)}
    ip, in_ = levels[i_state]
    qp, qn = levels[q_state]
    return "\n".join([f"alter Vsip dc = {vdd - ip}", f"alter Vsin dc = {vdd - in_}",
                      f"alter Vsqp dc = {vdd - qp}", f"alter Vsqn dc = {vdd - qn}"])


def _excite(channel):
    on_i, on_q = (0.5, 0) if channel == "i" else (0, 0.5)
    return "\n".join([f"alter Vsbip acmag = {on_i}", f"alter Vsbin acmag = {on_i}",
                      "alter Vsbin acphase = 180",
                      f"alter Vsbqp acmag = {on_q}", f"alter Vsbqn acmag = {on_q}",
                      "alter Vsbqn acphase = 180"])


def _transfer(session, name):
    lines = session.command(
        f"ac lin 1 {F_BB} {F_BB}\n"
        f"let h = v(soutp) - v(soutn)\n"
        f"let hr = real(h)\nlet hi = imag(h)\n"
        f"echo \"{name}_re = $&hr\"\necho \"{name}_im = $&hi\"\ndestroy")
    values = read_measures("\n".join(lines), [f"{name}_re", f"{name}_im"])
    return complex(values[f"{name}_re"], values[f"{name}_im"])


def sweep(session, vdd):
    """Return (phase_table_rad, gain_table_db, theta_b) from the replica.

    Both tables take their zero from codes 15 and 16, whose net injections
    are -1 and +1 units (see roamix.trim). theta_b is the phase of the I
    baseband at the output at 120 MHz, which holds the baseband-to-output
    delay.
    """
    session.command(_set_code("gn", 16, vdd))
    session.command(_set_lo(vdd, "high", "mid"))
    session.command(_excite("i"))
    main_i = _transfer(session, "hi")
    if abs(main_i) < MIN_GAIN:
        raise RuntimeError(f"replica passes no signal (gain {abs(main_i):.3g}): "
                           "its bias or operating point failed")
    session.command(_excite("q"))
    injected = []
    for code in CODES:
        session.command(_set_code("ph", code, vdd))
        injected.append(_transfer(session, f"hp{code}"))

    session.command(_set_code("ph", 16, vdd))
    session.command(_set_lo(vdd, "mid", "high"))
    q_path = []
    for code in CODES:
        session.command(_set_code("gn", code, vdd))
        q_path.append(_transfer(session, f"hg{code}"))
    reference = (q_path[15] + q_path[16]) / 2
    if abs(reference) < MIN_GAIN:
        raise RuntimeError(f"replica Q path passes no signal (gain {abs(reference):.3g})")
    return phase_table(injected, main_i), gain_table(q_path), float(np.angle(main_i))


def spans(phase_rad, gain_db):
    """Smaller side of each span about zero: (phase_deg, gain_db)."""
    phase = np.degrees(phase_rad)
    return (float(min(abs(phase.min()), abs(phase.max()))),
            float(min(abs(gain_db.min()), abs(gain_db.max()))))
