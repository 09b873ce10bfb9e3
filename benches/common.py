# =============================================================================
# common.py : run context and deck assembly for command benches
# =============================================================================
import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from roamix.measure import sideband_fit  # noqa: E402
from roamix.netlist import npn_devices  # noqa: E402
from roamix.spice import read_wrdata, run_ngspice  # noqa: E402

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
TOP = os.path.join(ROOT, "circuit", "roamix.spice")
STIMULUS = os.path.join(ROOT, "benches", "macro.inc")
DIVIDER_STATE = os.path.join(ROOT, "benches", "divider_state.inc")

# outputs of the record and figure targets
GENERATED = ("doc/records", "doc/figures", "doc/spurs.rst")


class Context:
    """What signoff hands a command bench, read from its environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise RuntimeError("not run by signoff: " + ", ".join(missing) + " unset")
        self.dir = os.environ["SIGNOFF_DIR"]
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        write_spiceinit(self.dir)

    def header_at(self, vdd, temp):
        """A copy of the run's header at another supply and temperature.

        Models, corner and seed stay as signoff wrote them, so a deck built on
        it draws the same mismatch as one built on the header itself.
        """
        with open(self.header) as handle:
            lines = handle.read().splitlines()
        temps = [i for i, line in enumerate(lines) if line.lower().startswith(".temp ")]
        vdds = [i for i, line in enumerate(lines) if line.replace(" ", "").lower().startswith(".paramvdd=")]
        if len(temps) != 1 or len(vdds) != 1:
            raise RuntimeError(f"{self.header}: expected one .temp and one vdd line")
        lines[temps[0]] = f".temp {temp:g}"
        lines[vdds[0]] = f".param vdd={vdd:g}"
        path = os.path.join(self.dir, f"header_{vdd:g}V_{temp:g}C.spice")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def deck(self, name, title, body, top=True, header=None):
        """Write a deck in the run folder: header, cells, top level, body."""
        lines = [title, f".include {header or self.header}", f".include {self.netlist}"]
        if top:
            lines.append(f".include {TOP}")
        text = "\n".join(lines) + "\n" + body.rstrip() + "\n.end\n"
        with open(os.path.join(self.dir, name), "w") as handle:
            handle.write(text)
        return name

    def run(self, name, minutes):
        return run_ngspice(name, self.dir, timeout_s=60 * minutes)


def commit_label():
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout.strip()

    # The records and figures that one make target writes must not mark the
    # next target's output as made on a changed tree.
    label = "commit " + git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", ".", *(f":!{path}" for path in GENERATED))
    return label + (" + changes" if changed else "")


def write_spiceinit(folder):
    # One thread a run, and the kit's compiled Verilog-A models.
    models = sorted(glob.glob(os.path.join(PDK, "libs.tech", "ngspice", "osdi", "*.osdi")))
    if not models:
        raise RuntimeError(f"no compiled models under {PDK}/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def stimulus(state=True):
    """The whole-macro stimulus, read once so that a deck can carry it inline.

    state adds the divider's start state, which active runs need and
    power-down runs must leave out.
    """
    files = [STIMULUS, DIVIDER_STATE] if state else [STIMULUS]
    text = ""
    for path in files:
        with open(path) as handle:
            text += handle.read().rstrip() + "\n\n"
    return text


def thermal_nodesets(netlist, stimulus_text, tops=("xdut",)):
    """A .nodeset line for each HBT below the top-level instances, its self-heating node at zero rise.

    The devices are listed from the cell netlist, so the names follow an
    extracted core as well as the schematic.
    """
    devices = [device for top in tops
               for device in npn_devices([netlist, TOP], stimulus_text, top=top)]
    return "\n".join(f".nodeset v({device.path}.t)=0" for device in devices)


def wave_lines(name):
    """Control lines that write the differential output to the file name."""
    return "\n".join(["let vout = v(outp) - v(outn)", "set wr_singlescale",
                      "set wr_vecnames", f"wrdata {name} vout"])


def output_sidebands(folder, wave):
    """(wanted, image) of the 120 MHz tone on 5.25 GHz in a wave file of wave_lines()."""
    data = read_wrdata(os.path.join(folder, wave), ["vout"])
    # one baseband period from 2 ns, fitted with the LO harmonics' tones
    _, wanted, image = sideband_fit(data["time"], data["vout"], 5.25e9, 120e6, 2e-9)
    return wanted, image


def dummy_nodesets(devices):
    """A .nodeset near VCC-0.5 V on the open emitter of every dummy HBT.

    A dummy (base and collector on vcc) keeps its emitter on a net of its own
    with no DC path but rshunt. The first Newton step of the PD operating point
    left those emitters at 0 V, reverse-biased by VCC, and the matrix went
    singular at tt and 85 C. A start near the diode level avoids that. Only
    the power-down operating point takes these: in the active one at 85 C
    they stopped the trim runs at the PTAT core diode.
    """
    users = {}
    for device in devices:
        for net in device.nodes[:3]:
            users[net] = users.get(net, 0) + 1
    emitters = sorted({device.nodes[2] for device in devices
                       if device.nodes[0] == device.nodes[1] == "vcc"
                       and users[device.nodes[2]] == 1})
    return [f".nodeset v({net})={{vdd-0.5}}" for net in emitters]


# -----------------------------------------------------------------------------
# Verilog-A model
# -----------------------------------------------------------------------------

OSDI = os.path.join(ROOT, "build", "model", "roamix.osdi")

MODEL_DECK = """roamix Verilog-A model, {title}
.param vdd={vdd:g} fclk={fclk:g} fbb={fbb:g} abb={abb:g} bbcm=1.3 dci=0 dcq=0 ph={ph} gn={gn}
.model roamix_va roamix {parameters}
Vpd   pd   0 0
{stimulus}
.control
pre_osdi {osdi}
save v(outp) v(outn)
tran 1p {stop:.5g} 0 {step}
{wave_lines}
.endc
.end
"""


def model_stimulus():
    """The whole-macro stimulus with the model in place of the transistors."""
    # the operating-point hints after the load are the transistors' own
    lines = stimulus().splitlines()
    loads = [i for i, line in enumerate(lines) if line.startswith("Rload ")]
    if len(loads) != 1:
        raise RuntimeError(f"{STIMULUS}: expected one Rload line")
    text = "\n".join(lines[:loads[0] + 1]) + "\n"
    if text.count("Xdut ") != 1 or text.count("outp outn roamix\n") != 1:
        raise RuntimeError(f"{STIMULUS}: no single Xdut roamix instance to replace")
    return text.replace("Xdut ", "Ndut ").replace("outp outn roamix\n", "outp outn roamix_va\n")


def model_deck(folder, name, parameters, vdd, abb, ph, gn, stop, step="2p",
               fclk=10.5e9, fbb=120e6):
    """Write a model deck in folder; its wave file is name with .txt."""
    if not os.path.isfile(OSDI):
        raise RuntimeError(f"{OSDI}: the compiled model is missing (make model)")
    text = MODEL_DECK.format(
        title=f"abb {abb:g} V, codes {ph} {gn}", vdd=vdd, fclk=fclk, fbb=fbb, abb=abb,
        ph=ph, gn=gn, stimulus=model_stimulus(), osdi=OSDI, stop=stop, step=step,
        parameters=" ".join(f"{key}={value:.6g}" for key, value in parameters.items()),
        wave_lines=wave_lines(f"{name}.txt"))
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    return f"{name}.sp"
