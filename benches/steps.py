# =============================================================================
# steps.py : trim code-step sweep on a signal-path replica
# =============================================================================
"""The replica is the macro's signal path (roamix_path) with its own bias
cell and the mixer quads held by DC, so the trim steps come from an AC run
at 120 MHz at the corner and seed of the bench that runs it."""
import numpy as np

from common import thermal_nodesets
from roamix.spice import read_measures
from roamix.trim import gain_table, phase_table

F_BB = 120e6
CODES = range(32)

# reference for the baseband phase, far below every pole of the path
F_LOW = 1e6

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


def replica_text(netlist):
    """The replica's deck text, with a thermal .nodeset on each of its HBTs.

    From 85 C the kit's self-heating model returned NaN in the first
    iterations of the replica's operating point and stopped it at one code
    of a sweep, as it did in the whole-macro runs before they had these.
    """
    codes = []
    for trim in ("ph", "gn"):
        for bit in range(4, -1, -1):
            level = "{vdd}" if bit == 4 else "0"
            codes.append(f"Vs{trim}{bit} s{trim}{bit} 0 {level}")
    text = REPLICA.replace("{codes}", "\n".join(codes))
    return text + "\n" + thermal_nodesets(netlist, text, tops=("xsbias", "xspath")) + "\n"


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


def _transfer(session, name, freq=F_BB):
    lines = session.command(
        f"ac lin 1 {freq} {freq}\n"
        f"let h = v(soutp) - v(soutn)\n"
        f"let hr = real(h)\nlet hi = imag(h)\n"
        f"echo \"{name}_re = $&hr\"\necho \"{name}_im = $&hi\"\ndestroy")
    values = read_measures("\n".join(lines), [f"{name}_re", f"{name}_im"])
    return complex(values[f"{name}_re"], values[f"{name}_im"])


class Replica:
    """Code steps of the replica, measured code by code and kept.

    The I path is measured first, at mid codes, at 120 MHz and at 1 MHz.
    Each code's transfer then comes from its own AC run, which takes a
    fresh operating point, so the order of the codes does not change the
    values.
    """

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.injected = {}
        self.q_path = {}
        session.command(_set_code("gn", 16, vdd))
        session.command(_set_lo(vdd, "high", "mid"))
        session.command(_excite("i"))
        self.main_i = _transfer(session, "hi")
        self.main_low = _transfer(session, "hl", F_LOW)
        if min(abs(self.main_i), abs(self.main_low)) < MIN_GAIN:
            raise RuntimeError(f"replica passes no signal (gain {abs(self.main_i):.3g} at "
                               f"120 MHz, {abs(self.main_low):.3g} at 1 MHz): "
                               "its bias or operating point failed")

    def measure(self, phase_codes=(), gain_codes=()):
        phase_codes = [code for code in phase_codes if code not in self.injected]
        gain_codes = [code for code in gain_codes if code not in self.q_path]
        vdd = self.vdd

        # phase codes: mixer Q balanced, gain at mid scale
        if phase_codes:
            self.session.command(_set_code("gn", 16, vdd))
            self.session.command(_set_lo(vdd, "high", "mid"))
            self.session.command(_excite("q"))
        for code in phase_codes:
            self.session.command(_set_code("ph", code, vdd))
            self.injected[code] = _transfer(self.session, f"hp{code}")

        # gain codes: mixer I balanced, phase at mid scale
        if gain_codes:
            self.session.command(_set_code("ph", 16, vdd))
            self.session.command(_set_lo(vdd, "mid", "high"))
            self.session.command(_excite("q"))
        for code in gain_codes:
            self.session.command(_set_code("gn", code, vdd))
            self.q_path[code] = _transfer(self.session, f"hg{code}")

    def tables(self):
        """(phase_table_rad, gain_table_db, theta_b), each table a dict of the measured codes.

        theta_b is the I path's phase at 120 MHz against 1 MHz, so the
        polarity of the held quad state drops out. The imbalance does not
        see that polarity, but the carrier null would reverse both offsets.
        """
        missing = {15, 16} - (set(self.injected) & set(self.q_path))
        if missing:
            raise RuntimeError(f"replica codes {sorted(missing)} not measured yet")
        reference = (self.q_path[15] + self.q_path[16]) / 2
        if abs(reference) < MIN_GAIN:
            raise RuntimeError(f"replica Q path passes no signal (gain {abs(reference):.3g})")
        return (phase_table(self.injected, self.main_i), gain_table(self.q_path),
                float(np.angle(self.main_i / self.main_low)))


def sweep(session, vdd):
    """Return (phase_table_rad, gain_table_db, theta_b) from the replica.

    Both tables hold all 32 codes and take their zero from codes 15 and 16,
    whose net injections are -1 and +1 units (see roamix.trim). theta_b is
    the phase of the I baseband at the output at 120 MHz against 1 MHz,
    which holds the baseband-to-output delay.
    """
    replica = Replica(session, vdd)
    replica.measure(phase_codes=CODES)
    replica.measure(gain_codes=CODES)
    phase, gain, theta_b = replica.tables()
    return (np.array([phase[code] for code in CODES]),
            np.array([gain[code] for code in CODES]), theta_b)


def spans(phase_rad, gain_db):
    """Smaller side of each span about zero: (phase_deg, gain_db)."""
    phase = np.degrees(phase_rad)
    return (float(min(abs(phase.min()), abs(phase.max()))),
            float(min(abs(gain_db.min()), abs(gain_db.max()))))
