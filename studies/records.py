#!/usr/bin/env python3
# =============================================================================
# records.py : long sweeps on the Verilog-A model
# =============================================================================
"""usage: records.py power|map|yield RUNS OUTPUT

RUNS holds the model bench's runs in RUNS/model (signoff sim ... model) and,
for the yield, the trim-step bench's mismatch samples at tt in RUNS/trimstep
and the trim bench's run in RUNS/trim; OUTPUT is the record."""
import glob
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

# One BLAS thread a tone fit, set before numpy loads. The workers already run
# side by side, and a threaded fit took about seven times the CPU for the same
# wall time.
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))

import numpy as np  # noqa: E402
from common import (ROOT, commit_label, model_deck, output_sidebands, stimulus,  # noqa: E402
                    thermal_nodesets, wave_lines)

from roamix.measure import dbm_from_peak  # noqa: E402
from roamix.model import op1db, read_code_tables, read_parameters  # noqa: E402
from roamix.spice import read_measures, run_ngspice  # noqa: E402
from roamix.trim import codes, imbalance  # noqa: E402

CORNERS    = ["tt", "slow_cold", "fast_hot"]
VDD        = {"tt": 2.5, "slow_cold": 2.375, "fast_hot": 2.625}
PARAMETERS = ["flo", "gain", "vsat", "smooth", "gimb_db", "phimb_deg",
              "phase_step_deg", "gain_step_db"]
F_BB       = 120e6
T_START    = 2e-9
T_STOP     = T_START + 1 / F_BB + 50e-12
WORKERS    = int(os.environ.get("RECORD_JOBS", "4"))

DRIVES     = np.geomspace(0.005, 0.4, 25)
MAP_CHECK  = (24, 16)
TRIALS     = 1000
SEED       = 20261220
PHASE_MAX  = 4.0
GAIN_MAX   = 1.0
PASS_DBC   = 40.0
# the model's DAC steps against the model bench's, to show what a step error reads
STEP_FACTORS = (0.5, 2.0)
MIN_REPLICAS = 2


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def parameters(runs, corner):
    log = os.path.join(runs, "model", "spec", "model", corner, "command.log")
    with open(log) as handle:
        return read_parameters(handle.read(), PARAMETERS)


def source(runs, corner):
    return (f"signoff sim signoff/roamix.toml model --corner {corner} "
            f"(log {os.path.relpath(os.path.join(runs, 'model', 'spec', 'model', corner), ROOT)})")


class Model:
    """Model runs in one folder, several at a time, one thread each."""

    def __init__(self, folder, params, vdd):
        self.folder = folder
        self.params = dict(params)
        self.vdd = vdd
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")

    def one(self, job):
        name, abb, ph, gn, extra = job
        deck = model_deck(self.folder, name, {**self.params, **extra}, self.vdd, abb, ph, gn,
                          T_STOP)
        run_ngspice(deck, self.folder, timeout_s=120)
        sidebands = output_sidebands(self.folder, f"{name}.txt")
        os.remove(os.path.join(self.folder, f"{name}.txt"))
        return sidebands

    def many(self, jobs):
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            return list(pool.map(self.one, jobs))


def transistor_run(runs, name, abb, ph, gn):
    """Whole macro on the model bench's tt header and cells (extracted core)."""
    folder = os.path.join(runs, "model", "spec", "model", "tt")
    macro = stimulus()
    body = "\n".join([
        f"roamix whole macro, abb {abb:g} V, codes {ph} {gn}",
        f".include {os.path.join(folder, 'header.spice')}",
        f".include {os.path.join(folder, 'cells.spice')}",
        f".include {os.path.join(ROOT, 'circuit', 'roamix.spice')}",
        f".param fclk=10.5e9 fbb={F_BB:g} abb={abb:g} bbcm=1.3 dci=0 dcq=0 ph={ph} gn={gn}",
        "Vpd pd 0 0", macro, thermal_nodesets(os.path.join(folder, "cells.spice"), macro),
        ".control", "save v(outp) v(outn)", f"tran 1p {T_STOP:.5g} 0 2p",
        wave_lines(f"{name}.txt"), ".endc", ".end"])
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(body + "\n")
    run_ngspice(f"{name}.sp", folder, timeout_s=1200)
    return output_sidebands(folder, f"{name}.txt")


def suppression(wanted, image):
    return 20 * math.log10(abs(wanted) / abs(image))


def head(title, command, lines):
    return "\n".join([f"# {title}", f"# command: {command}",
                      "# made by studies/records.py on the Verilog-A model model/roamix.va, "
                      + commit_label()]
                     + [f"# {line}" for line in lines]) + "\n"


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def power(runs, output):
    rows, summary, failures, check = [], [], [], None
    for corner in CORNERS:
        params = parameters(runs, corner)
        model = Model(os.path.join(runs, "power", corner), params, VDD[corner])
        results = model.many([(f"p{i}", abb, 16, 16, {}) for i, abb in enumerate(DRIVES)])
        levels = [dbm_from_peak(abs(wanted)) for wanted, _ in results]
        input_db = [20 * math.log10(2 * abb) for abb in DRIVES]
        gains = [20 * math.log10(abs(wanted) / (2 * abb)) for (wanted, _), abb in zip(results, DRIVES)]
        for abb, level, gain in zip(DRIVES, levels, gains):
            rows.append(f"{corner:10s} {abb:8.4f} {level:9.3f} {gain:8.3f}")
        try:
            point = op1db(levels, input_db)
            drive = float(np.interp(point, levels, DRIVES))
            summary.append(f"op1db {corner}: {point:.2f} dBm at abb {drive:.4f} V "
                           f"({source(runs, corner)})")
            if corner == "tt":
                check = round(drive, 4)
        except ValueError as problem:
            failures.append(f"op1db {corner}: FAIL, {problem}")

    # one transistor point at tt, at the model's OP1dB drive
    if check is None:
        failures.append("transistor check: FAIL, no OP1dB at tt to compare with")
    else:
        model = Model(os.path.join(runs, "power", "check"), parameters(runs, "tt"), VDD["tt"])
        model_level = dbm_from_peak(abs(model.one(("check", check, 16, 16, {}))[0]))
        wanted, _ = transistor_run(runs, "power_check", check, 16, 16)
        transistor_level = dbm_from_peak(abs(wanted))
        summary.append(f"transistor check at tt, abb {check} V, codes 16 16: model "
                       f"{model_level:.3f} dBm, transistors {transistor_level:.3f} dBm (whole "
                       f"macro, extracted core), difference {model_level - transistor_level:+.3f} dB")

    text = head("Output power sweep with OP1dB, model, every corner", "make record_power",
                ["abb is the peak baseband drive per pin, so the differential drive is 2 abb",
                 "(full scale 0.125 V); out is the wanted sideband into 100 ohm differential and",
                 "gain its peak over the differential drive, codes 16 16"]
                + summary + failures)
    text += "corner       abb_v  out_dbm  gain_db\n" + "\n".join(rows) + "\n"
    with open(output, "w") as handle:
        handle.write(text)
    print("\n".join(summary + failures))
    return 1 if failures else 0


def trim_map(runs, output):
    params = parameters(runs, "tt")
    model = Model(os.path.join(runs, "map"), params, VDD["tt"])
    jobs = [(f"m{ph}_{gn}", 0.075, ph, gn, {}) for ph in range(32) for gn in range(32)]
    results = model.many(jobs)
    grid = np.array([suppression(wanted, image) for wanted, image in results]).reshape(32, 32)
    best = np.unravel_index(np.argmax(grid), grid.shape)

    ph, gn = MAP_CHECK
    transistor = suppression(*transistor_run(runs, "map_check", 0.075, ph, gn))
    summary = [f"parameters: {source(runs, 'tt')}",
               f"best {grid[best]:.2f} dBc at phase code {best[0]}, gain code {best[1]}; "
               f"at codes 16 16 {grid[16, 16]:.2f} dBc",
               f"transistor check at codes {ph} {gn}: model {grid[ph, gn]:.2f} dBc, "
               f"transistors {transistor:.2f} dBc (whole macro, tt, extracted core), "
               f"difference {grid[ph, gn] - transistor:+.2f} dB"]
    text = head("Trim map of sideband suppression, model, tt, abb 0.075 V", "make record_map",
                summary)
    text += "phase_code gain_code suppression_dbc\n"
    text += "\n".join(f"{p:10d} {g:9d} {grid[p, g]:15.2f}" for p in range(32) for g in range(32))
    with open(output, "w") as handle:
        handle.write(text + "\n")
    print("\n".join(summary))
    return 0


def replica_tables(runs):
    """[(sample, phase_rad, gain_db)] from every tt sample of the trim-step bench."""
    folder = os.path.join(runs, "trimstep", "spec", "trimstep")
    found = {}
    for log in glob.glob(os.path.join(folder, "tt_sample_*", "command.log")):
        sample = re.fullmatch(r"tt_sample_(\d+)", os.path.basename(os.path.dirname(log)))
        if sample:
            with open(log) as handle:
                phase_deg, gain_db = read_code_tables(handle.read())
            found[int(sample.group(1))] = (np.radians(phase_deg), gain_db)
    if len(found) < MIN_REPLICAS:
        raise RuntimeError(f"{folder}: {len(found)} tt samples of the trim-step bench, "
                           f"at least {MIN_REPLICAS} needed")
    return [(sample, *found[sample]) for sample in sorted(found)]


def trim_yield(runs, output):
    params = parameters(runs, "tt")
    replicas = replica_tables(runs)
    generator = np.random.default_rng(SEED)
    phases = generator.uniform(-PHASE_MAX, PHASE_MAX, TRIALS)
    gains = generator.uniform(-GAIN_MAX, GAIN_MAX, TRIALS)
    model = Model(os.path.join(runs, "yield"), params, VDD["tt"])

    def trials(factor):
        """Untrimmed run, procedure on a replica's tables and trimmed run for every draw."""
        dac = {"phase_step_deg": params["phase_step_deg"] * factor,
               "gain_step_db": params["gain_step_db"] * factor}
        tag = f"{factor:g}".replace(".", "p")

        def extra(i):
            return {"phimb_deg": phases[i], "gimb_db": gains[i], **dac}

        untrimmed = model.many([(f"u{tag}_{i}", 0.075, 16, 16, extra(i)) for i in range(TRIALS)])
        chosen, failures = {}, []
        for i, (wanted, image) in enumerate(untrimmed):
            _, phase_table, gain_table = replicas[i % len(replicas)]
            # the model has no baseband delay, so the procedure's baseband phase is zero
            g, phi = imbalance(wanted, image, 0.0)
            try:
                chosen[i] = codes(g, phi, phase_table, gain_table, measured_at=(16, 16))
            except ValueError as problem:
                failures.append(f"trial {i}: FAIL, {problem}")
        trimmed = dict(zip(chosen, model.many(
            [(f"t{tag}_{i}", 0.075, result.phase_code, result.gain_code, extra(i))
             for i, result in chosen.items()])))
        after = {i: suppression(*trimmed[i]) for i in trimmed}
        passed = sum(value >= PASS_DBC for value in after.values())
        return untrimmed, chosen, after, passed, failures

    untrimmed, chosen, after, passed, failures = trials(1.0)
    rows = []
    for i in range(TRIALS):
        before = suppression(*untrimmed[i])
        sample = replicas[i % len(replicas)][0]
        if i in chosen:
            rows.append(f"{i:5d} {phases[i]:+8.3f} {gains[i]:+8.3f} {before:10.2f} {sample:6d} "
                        f"{chosen[i].phase_code:5d} {chosen[i].gain_code:5d} {after[i]:10.2f}")
        else:
            rows.append(f"{i:5d} {phases[i]:+8.3f} {gains[i]:+8.3f} {before:10.2f} {sample:6d} "
                        " none  none       fail")
    values = np.array(list(after.values()))
    spread = (f"trimmed suppression: least {values.min():.2f}, median {np.median(values):.2f}, "
              f"greatest {values.max():.2f} dBc" if values.size else "no trial gave codes")

    # the same draws and tables with the DAC's steps off the tables'
    errors = []
    for factor in STEP_FACTORS:
        _, _, _, other, other_failures = trials(factor)
        errors.append(f"with the model's steps scaled by {factor:g} and the same draws and "
                      f"tables: {other} of {TRIALS} at {PASS_DBC:g} dBc or more, "
                      f"{len(other_failures)} trials gave no codes")

    # replica tables against the model's linear steps
    linear = np.arange(32) - 15.5

    def off_steps(phase_deg, gain_db):
        return (f"at most {np.max(np.abs(phase_deg - params['phase_step_deg'] * linear)):.3f} deg "
                f"and {np.max(np.abs(gain_db - params['gain_step_db'] * linear)):.4f} dB from "
                "the model's steps")

    with open(os.path.join(runs, "trimstep", "spec", "trimstep", "tt", "command.log")) as handle:
        nominal = read_code_tables(handle.read())
    replica_lines = [f"replica at tt without mismatch: {off_steps(*nominal)}; the macro's DAC "
                     "shares this bend and the model's does not, so here it adds to every "
                     "table's error"]
    for sample, phase_table, gain_table in replicas:
        phase_deg = np.degrees(phase_table)
        replica_lines.append(
            f"replica tt sample {sample}: {(phase_deg[31] - phase_deg[0]) / 31:.4f} deg and "
            f"{(gain_table[31] - gain_table[0]) / 31:.5f} dB a code, "
            f"{off_steps(phase_deg, gain_table)}")

    # transistor points: the trim bench's samples at tt, and the model at their imbalances
    checks = []
    tables = {sample: (phase_table, gain_table) for sample, phase_table, gain_table in replicas}
    for sample in (1, 2):
        log = os.path.join(runs, "trim", "spec", "trim", f"tt_sample_{sample}", "command.log")
        with open(log) as handle:
            bench = read_measures(handle.read(), ["untrimmed_gain_db", "untrimmed_phase_deg",
                                                  "trimmed_dbc"])
        if sample not in tables:
            raise RuntimeError(f"no trim-step replica of tt sample {sample} for its check")
        extra = {"gimb_db": bench["untrimmed_gain_db"], "phimb_deg": bench["untrimmed_phase_deg"]}
        wanted, image = model.one((f"check{sample}_u", 0.075, 16, 16, extra))
        g, phi = imbalance(wanted, image, 0.0)
        result = codes(g, phi, *tables[sample], measured_at=(16, 16))
        check = suppression(*model.one((f"check{sample}_t", 0.075, result.phase_code,
                                        result.gain_code, extra)))
        checks.append(f"transistor check: trim bench tt sample {sample} untrimmed "
                      f"{bench['untrimmed_gain_db']:+.3f} dB, {bench['untrimmed_phase_deg']:+.3f} "
                      f"deg, trimmed {bench['trimmed_dbc']:.2f} dBc; model at that imbalance "
                      f"with replica sample {sample} trimmed {check:.2f} dBc (codes "
                      f"{result.phase_code} {result.gain_code}), difference "
                      f"{check - bench['trimmed_dbc']:+.2f} dB")

    samples = " ".join(str(sample) for sample, _, _ in replicas)
    summary = [f"parameters: {source(runs, 'tt')}; seed {SEED}",
               f"{TRIALS} imbalances uniform within +-{PHASE_MAX} deg and +-{GAIN_MAX} dB, "
               "one trim step each (untrimmed run, procedure, trimmed run)",
               "the model's DAC has the model bench's linear steps (nominal replica, codes 0 "
               "and 31); the procedure's tables are full 32-code replica sweeps, each with "
               f"its own mismatch draw (tt samples {samples}), taken by the trials in turn",
               *replica_lines,
               f"yield {passed} of {TRIALS} at {PASS_DBC:g} dBc or more; "
               f"{len(failures)} trials gave no codes",
               spread, *errors,
               "replica runs: signoff sim signoff/roamix.toml trimstep --corner tt "
               f"--samples {len(replicas)}",
               "trim bench runs: signoff sim signoff/roamix.toml trim --corner tt --samples 2",
               *checks]
    text = head("Trim yield over random imbalances, model with replica code tables, tt",
                "make record_yield", summary + failures)
    text += ("trial phase_deg  gain_db untrim_dbc sample    ph    gn   trim_dbc\n"
             + "\n".join(rows))
    with open(output, "w") as handle:
        handle.write(text + "\n")
    print("\n".join(summary))
    return 0


def main(argv):
    records = {"power": power, "map": trim_map, "yield": trim_yield}
    if len(argv) != 4 or argv[1] not in records:
        print(__doc__)
        return 2
    return records[argv[1]](os.path.abspath(argv[2]), os.path.abspath(argv[3]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
