#!/usr/bin/env python3
# =============================================================================
# figures.py : datasheet figures from named signoff runs
# =============================================================================
import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# one BLAS thread, set before numpy loads
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402
from common import commit_label  # noqa: E402
from wakeup import FINAL_SPAN, T_ENTRIES, T_RELEASE  # noqa: E402
from roamix.measure import HARMONICS, OFFSETS, cycle_envelope, dbm_from_peak, output_tones  # noqa: E402
from roamix.spice import read_measures, read_raw, read_wrdata  # noqa: E402

FIGURE_DIR    = ROOT / "doc" / "figures"
SIZE_IN       = (8.0, 4.8)
DPI           = 100
MAX_BYTES     = 120_000

F_LO          = 5.25e9
F_BB          = 120e6
F_WANTED      = F_LO - F_BB

# spectrum window
T_WINDOW      = 2e-9
F_SPAN        = 20e9
FLOOR_DBM     = -100.0
SSB_SAMPLE    = 1

TOL_DB        = 1.0

# quadrature seeds
QUAD_AT       = "10.5e9"
QUAD_FIN      = float(QUAD_AT)
QUAD_LIMIT    = 4.0


# -----------------------------------------------------------------------------
# Computation
# -----------------------------------------------------------------------------

def relative_db(t_mid, amplitude, start, stop):
    """Envelope in dB against its mean from start to stop, and that mean."""
    t_mid = np.asarray(t_mid, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if t_mid.ndim != 1 or t_mid.shape != amplitude.shape or t_mid.size == 0:
        raise ValueError("envelope times and amplitudes must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(t_mid)) and np.all(np.isfinite(amplitude))):
        raise ValueError("the envelope holds a value that is not finite")
    if np.any(amplitude < 0):
        raise ValueError("the envelope holds a negative amplitude")
    span = (t_mid >= start) & (t_mid < stop)
    if span.sum() < 2:
        raise ValueError(f"fewer than 2 envelope points from {start:.4e} to {stop:.4e} s")
    final = amplitude[span].mean()
    if not final > 0:
        raise ValueError("no output in the final span")
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitude / final), float(final)


def seed_summary(errors):
    """Return (rms, worst) of signed errors, worst being the one of largest magnitude."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a non-empty 1-D array of finite values")
    worst = errors[np.argmax(np.abs(errors))]
    return float(np.sqrt(np.mean(errors ** 2))), float(worst)


# -----------------------------------------------------------------------------
# Run records
# -----------------------------------------------------------------------------

def run_folder(out, bench, run):
    folder = Path(out) / "spec" / bench / run
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: run folder not found")
    return folder


def netlist_kind(folder):
    """How the blocks of a run were simulated, from the banner lines of cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: not found, so the netlist of the run is unknown")
    blocks = {}
    for line in path.read_text().splitlines():
        found = re.fullmatch(r"\*\s+(roamix_\w+)(,\s*extracted.*)?\s*", line)
        if found and found.group(1) not in blocks:
            blocks[found.group(1)] = bool(found.group(2))
    if not blocks:
        raise ValueError(f"{path}: no block banner lines")
    extracted = sorted(name for name, flag in blocks.items() if flag)
    if extracted == ["roamix_core"]:
        return "extracted core, other blocks schematic"
    if not extracted:
        return "every block schematic"
    return "extracted " + ", ".join(extracted) + ", other blocks schematic"


def caption(command, corner, netlist, commit):
    return f"{command}\ncorner {corner}, {netlist}, {commit}"


def log_value(path, name):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: log not found")
    return read_measures(path.read_text(errors="replace"), [name])[name]


def read_record(path, columns):
    """Header lines and named columns of a record in doc/records.

    A record holds '#' lines, one line of column names, then rows. The first
    column is kept as text, the others as numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: record not found")
    lines = path.read_text().splitlines()
    header = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line.split() for line in lines if line.strip() and not line.startswith("#")]
    if not body or body[0] != list(columns):
        raise ValueError(f"{path}: columns {body[0] if body else []} are not {list(columns)}")
    table = {name: [] for name in columns}
    for number, words in enumerate(body[1:], start=2):
        if len(words) != len(columns):
            raise ValueError(f"{path}: row {number} has {len(words)} fields")
        for index, (name, word) in enumerate(zip(columns, words)):
            try:
                table[name].append(word if index == 0 else float(word))
            except ValueError:
                raise ValueError(f"{path}: row {number}: {word!r} is not a number") from None
    if not table[columns[0]]:
        raise ValueError(f"{path}: no rows")
    return header, {name: np.array(values) for name, values in table.items()}


def header_value(header, pattern):
    """The first match of pattern (one group, a number) in the record's header."""
    for line in header:
        found = re.search(pattern, line)
        if found:
            return float(found.group(1))
    raise ValueError(f"no header line matches {pattern!r}")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# matplotlib is loaded on first use to keep the unit tests quick
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def new_figure():
    return pyplot().subplots(figsize=SIZE_IN, dpi=DPI)


def save(figure, text, path):
    figure.text(0.01, 0.01, text, fontsize=7, family="monospace", va="bottom")
    figure.tight_layout(rect=(0, 0.01 + 0.026 * (text.count("\n") + 1), 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise RuntimeError(f"{path}: {size} bytes, over {MAX_BYTES}")
    return path


def fitted_spectrum(folder):
    """Return ({tone: dBm}, [(n, k)], suppression_dbc) of one ssb run.

    The LO is 43.75 baseband periods, so a plain transform of one period
    leaks the wanted tone's negative-frequency half about -49 dBc into
    every bin near the carrier. The tones are fitted jointly instead, as
    the ssb bench does.
    """
    wave = read_wrdata(folder / "ssb_out.txt", ["vout"])
    suppression = log_value(folder / "post.log", "suppression_dbc")
    fitted = output_tones(wave["time"], wave["vout"], F_LO, F_BB, T_WINDOW)
    levels = {tone: dbm_from_peak(abs(value)) for tone, value in fitted.items()}
    fit_suppression = levels[(1, -1)] - levels[(1, 1)]
    if abs(fit_suppression - suppression) > 0.01:
        raise RuntimeError(f"{folder}: tone fit gives {fit_suppression:.2f} dBc where the "
                           f"bench printed {suppression:.2f} dBc")
    return levels, list(fitted), suppression


def spectrum_figure(out, commit, path):
    nominal_folder = run_folder(out, "ssb", "tt")
    sample_folder = run_folder(out, "ssb", f"tt_sample_{SSB_SAMPLE}")
    nominal, tones, nominal_dbc = fitted_spectrum(nominal_folder)
    sample, sample_tones, sample_dbc = fitted_spectrum(sample_folder)
    if sample_tones != tones:
        raise ValueError("the ssb runs were fitted with different tones")
    netlists = {netlist_kind(nominal_folder), netlist_kind(sample_folder)}
    if len(netlists) != 1:
        raise ValueError(f"the ssb runs differ in netlist: {sorted(netlists)}")

    frequency = np.array([n * F_LO + k * F_BB for n, k in tones])
    shown = frequency <= F_SPAN
    nominal_levels = np.maximum(np.array([nominal[tone] for tone in tones]), FLOOR_DBM)
    sample_levels = np.maximum(np.array([sample[tone] for tone in tones]), FLOOR_DBM)

    def relative(levels, tone):
        return levels[tone] - levels[(1, -1)]

    figure, axes = new_figure()
    axes.vlines(frequency[shown] / 1e9, FLOOR_DBM, nominal_levels[shown], color="tab:blue",
                linewidth=1.0)
    axes.plot(frequency[shown] / 1e9, nominal_levels[shown], "o", color="tab:blue",
              markersize=3,
              label=f"no mismatch: image {relative(nominal, (1, 1)):.1f} dBc, "
                    f"LO {relative(nominal, (1, 0)):.1f} dBc")
    axes.plot(frequency[shown] / 1e9, sample_levels[shown], "x", color="tab:red",
              markersize=5,
              label=f"mismatch sample {SSB_SAMPLE}: image {relative(sample, (1, 1)):.1f} "
                    f"dBc, LO {relative(sample, (1, 0)):.1f} dBc")

    marks = [("wanted", (1, -1), (15, 5)), ("LO", (1, 0), (30, 20)),
             ("image", (1, 1), (40, -25))]
    for label, tone, offset in marks:
        level = max(nominal[tone], sample[tone])
        axes.annotate(f"{label} {frequency[tones.index(tone)] / 1e9:.2f} GHz",
                      (frequency[tones.index(tone)] / 1e9, level), xytext=offset,
                      textcoords="offset points", fontsize=8,
                      bbox={"boxstyle": "round", "facecolor": "white", "edgecolor": "none"},
                      arrowprops={"arrowstyle": "-", "linewidth": 0.6})

    axes.set_xlim(0, F_SPAN / 1e9)
    axes.set_ylim(FLOOR_DBM, 10)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dBm into 100 ohm differential")
    axes.set_title(f"Output spectrum at typical, without mismatch and with mismatch sample "
                   f"{SSB_SAMPLE}", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    command = f"signoff sim signoff/roamix.toml ssb --corner tt --samples 2 -j 3 --out {out}"
    text = caption(command, f"tt (blue stems) and tt_sample_{SSB_SAMPLE} (red crosses)",
                   netlists.pop(), commit)
    harmonics = ", ".join(str(n) for n in HARMONICS)
    text += (f"\none baseband period from 2 ns, tones at ({harmonics}) x 5.25 GHz + k x 120 MHz "
             f"fitted jointly (k = {min(OFFSETS)} to {max(OFFSETS)})\nsuppression "
             f"{nominal_dbc:.2f} dBc (tt) and {sample_dbc:.2f} dBc (tt_sample_{SSB_SAMPLE}), "
             f"as the bench printed")
    return save(figure, text, path)


def wakeup_figure(out, commit, path):
    traces = []
    netlists = set()
    for temp in ("-20", "85"):
        folder = run_folder(out, "wakeup", f"tt_temp_{temp}")
        netlists.add(netlist_kind(folder))
        wake_ns = log_value(folder / "command.log", "wake_ns")
        # the bench's late run, where it needed one, is the judged one
        late = (folder / "wakeup_late.raw").is_file()
        entry = T_ENTRIES[1] if late else T_ENTRIES[0]
        raw = folder / ("wakeup_late.raw" if late else "wakeup.raw")
        wave = read_raw(raw)
        if not {"time", "v(outp)", "v(outn)"} <= wave.keys():
            raise ValueError(f"{raw}: no time, v(outp) or v(outn)")
        vout = wave["v(outp)"] - wave["v(outn)"]
        t_mid, amplitude = cycle_envelope(wave["time"], vout, F_WANTED, T_RELEASE, entry)
        level, final = relative_db(t_mid, amplitude, entry - FINAL_SPAN, entry)
        traces.append((temp, t_mid, level, final, wake_ns, entry))
    if len(netlists) != 1:
        raise ValueError(f"the wake-up runs differ in netlist: {sorted(netlists)}")

    figure, axes = new_figure()
    for (temp, t_mid, level, final, wake_ns, _), color in zip(traces, ("tab:blue", "tab:red")):
        axes.plot(t_mid * 1e9, level, color=color, linewidth=1,
                  label=f"{temp} C, final {final * 1e3:.0f} mV peak, wake {wake_ns:.1f} ns")
        axes.axvline(T_RELEASE * 1e9 + wake_ns, color=color, linestyle=":", linewidth=1)
    axes.axhline(-TOL_DB, color="black", linestyle="--", linewidth=0.8, label="-1 dB")
    axes.axvline(T_RELEASE * 1e9, color="gray", linewidth=0.8)
    axes.annotate("PD release 2.05 ns", (T_RELEASE * 1e9, -38), xytext=(4, 0),
                  textcoords="offset points", fontsize=8)
    entry = max(trace[-1] for trace in traces)
    axes.set_xlim(0, entry * 1e9)
    axes.set_ylim(-40, 3)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("wanted tone against final level (dB)")
    axes.set_title("Wake-up envelope at typical, one value per carrier period", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    command = f"signoff sim signoff/roamix.toml wakeup --corner tt -j 2 --out {out}"
    text = caption(command, "tt at -20 and 85 C", netlists.pop(), commit)
    text += ("\nwake time as the bench prints it (dotted), final level the mean of the last "
             f"{FINAL_SPAN * 1e9:.2f} ns before PD entry")
    return save(figure, text, path)


def quadrature_figure(out, commit, path):
    bench = Path(out) / "spec" / "divide"
    pattern = re.compile(rf"tt_fin_{re.escape(repr(QUAD_FIN))}_sample_(\d+)")
    samples = sorted((int(found.group(1)), entry) for entry in bench.glob("*")
                     if (found := pattern.fullmatch(entry.name)))
    if not samples:
        raise FileNotFoundError(f"{bench}: no mismatch runs at fin={QUAD_FIN!r}")
    seeds = [seed for seed, _ in samples]
    if seeds != list(range(1, len(seeds) + 1)):
        raise ValueError(f"{bench}: samples {seeds} are not 1 to {len(seeds)}")
    errors = np.array([log_value(folder / "post.log", "q_lag_deg") - 90 for _, folder in samples])
    netlists = {netlist_kind(folder) for _, folder in samples}
    if len(netlists) != 1:
        raise ValueError(f"the divide runs differ in netlist: {sorted(netlists)}")
    rms, worst = seed_summary(errors)

    figure, axes = new_figure()
    colors = ["tab:red" if abs(error) > QUAD_LIMIT else "tab:blue" for error in errors]
    axes.bar(seeds, errors, color=colors, width=0.7)
    for limit in (QUAD_LIMIT, -QUAD_LIMIT):
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.axhline(0, color="gray", linewidth=0.6)
    axes.set_xticks(seeds)
    axes.set_xlim(0.3, len(seeds) + 0.7)
    axes.set_ylim(-1.25 * max(QUAD_LIMIT, abs(worst)), 1.25 * max(QUAD_LIMIT, abs(worst)))
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("q_lag_deg - 90 (deg)")
    axes.set_title(f"LO quadrature error at typical, {QUAD_FIN / 1e9:.1f} GHz input, "
                   f"limit +-{QUAD_LIMIT:g} deg", fontsize=10)
    axes.grid(axis="y", alpha=0.3)
    command = (f"signoff sim signoff/core.toml divide --corner tt --samples {len(seeds)} "
               f"--at fin={QUAD_AT} -j 2 --out {out}")
    text = caption(command, "tt", netlists.pop(), commit)
    text += f"\n{len(seeds)} samples, rms {rms:.2f} deg, largest magnitude {abs(worst):.2f} deg ({worst:+.2f})"
    return save(figure, text, path)


# -----------------------------------------------------------------------------
# Figure table
# -----------------------------------------------------------------------------

# Each entry draws one PNG from one record under the runs folder. Figures
# from text records (compression and suppression against code) are added
# as entries whose source is the record's path under that folder.
def compression_figure(record, commit, path):
    header, table = read_record(record, ["corner", "abb_v", "out_dbm", "gain_db"])
    figure, axes = new_figure()
    for corner, color in (("tt", "tab:blue"), ("slow_cold", "tab:green"),
                          ("fast_hot", "tab:red")):
        rows = table["corner"] == corner
        if not rows.any():
            raise ValueError(f"{record}: no rows for {corner}")
        point = header_value(header, rf"op1db {corner}: (-?[0-9.]+) dBm")
        axes.plot(table["out_dbm"][rows], table["gain_db"][rows] - table["gain_db"][rows][0],
                  color=color, label=f"{corner}, OP1dB {point:.1f} dBm")
    check = header_value(header, r"transistors (-?[0-9.]+) dBm")
    drive = header_value(header, r"transistor check at tt, abb ([0-9.]+) V")
    rows = table["corner"] == "tt"
    small = table["gain_db"][rows][0]
    peak = np.sqrt(2 * 100 * 1e-3 * 10 ** (check / 10))
    axes.plot([check], [20 * np.log10(peak / (2 * drive)) - small], "D", color="black",
              markersize=5,
              label="whole macro at tt (transistors)")
    axes.axhline(-1, color="black", linestyle="--", linewidth=0.8)
    axes.axvline(-10, color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlabel("wanted output (dBm into 100 ohm differential)")
    axes.set_ylabel("gain against small-signal gain (dB)")
    axes.set_ylim(-6, 0.5)
    axes.set_title("Compression of the model, every corner; -10 dBm is the specification's level",
                   fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    text = (f"make record_power (doc/records/power_sweep.txt), Verilog-A model, parameters from "
            f"the model bench at each corner\n{commit}; transistor point: whole macro, extracted "
            "core, other blocks schematic")
    return save(figure, text, path)


def suppression_figure(record, commit, path):
    header, table = read_record(record, ["phase_code", "gain_code", "suppression_dbc"])
    if table["phase_code"].size != 1024:
        raise ValueError(f"{record}: {table['phase_code'].size} rows, not 32 x 32")
    phase = table["phase_code"].astype(float).astype(int)
    gain = table["gain_code"].astype(int)
    grid = np.full((32, 32), np.nan)
    grid[phase, gain] = table["suppression_dbc"]
    if np.isnan(grid).any():
        raise ValueError(f"{record}: codes missing from the map")
    best = np.unravel_index(np.argmax(grid), grid.shape)
    figure, axes = new_figure()
    codes = np.arange(32)
    axes.plot(codes, grid[:, best[1]], "o-", markersize=3,
              label=f"phase code, gain code {best[1]}")
    axes.plot(codes, grid[best[0], :], "s-", markersize=3,
              label=f"gain code, phase code {best[0]}")
    check = header_value(header, r"transistors (-?[0-9.]+) dBc")
    at = [int(value) for value in re.search(r"transistor check at codes (\d+) (\d+)",
                                            " ".join(header)).groups()]
    axes.plot([at[0]], [check], "D", color="black", markersize=5,
              label=f"whole macro at codes {at[0]} {at[1]} (transistors), "
                    f"model {grid[at[0], at[1]]:.1f} dBc")
    axes.axhline(40, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("sideband suppression (dBc)")
    axes.set_xlim(-0.5, 31.5)
    axes.set_title("Suppression against trim code at typical, model, 120 MHz tone", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower center", fontsize=8)
    text = (f"make record_map (doc/records/trim_map.txt), Verilog-A model with the model bench's "
            f"tt parameters, abb 0.075 V\n{commit}; transistor point: whole macro at tt, "
            "extracted core, other blocks schematic")
    return save(figure, text, path)


@dataclass
class Figure:
    png: str
    source: str
    draw: object


FIGURES = [
    Figure("spectrum.png",         "ssb",       spectrum_figure),
    Figure("wakeup.png",           "wakeup",    wakeup_figure),
    Figure("quadrature_seeds.png", "quadseeds", quadrature_figure),
    Figure("compression.png",      str(ROOT / "doc" / "records" / "power_sweep.txt"),
           compression_figure),
    Figure("suppression_code.png", str(ROOT / "doc" / "records" / "trim_map.txt"),
           suppression_figure),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet figures from signoff runs")
    parser.add_argument("runs", help="folder holding the runs ssb, wakeup and quadseeds")
    parser.add_argument("--out", default=str(FIGURE_DIR), help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    commit = commit_label()
    for entry in FIGURES:
        source = os.path.join(arguments.runs, entry.source)
        path = entry.draw(source, commit, Path(arguments.out) / entry.png)
        print(f"{path}: {path.stat().st_size} bytes from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
