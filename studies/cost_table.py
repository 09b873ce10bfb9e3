#!/usr/bin/env python3
# =============================================================================
# cost_table.py : time of each bench's runs in a whole sign-off
# =============================================================================
import os
import sys


def run_seconds(folder):
    """Seconds from the first file written in a run folder to the last."""
    times = [os.path.getmtime(os.path.join(path, name))
             for path, _, names in os.walk(folder) for name in names]
    if not times:
        raise ValueError(f"{folder}: no files, so no run time")
    return max(times) - min(times)


def bench_costs(build):
    """{(configuration, bench): (runs, seconds, longest)} below build/signoff."""
    costs = {}
    for config in sorted(os.listdir(build)):
        spec = os.path.join(build, config, "spec")
        if not os.path.isdir(spec):
            continue
        for bench in sorted(os.listdir(spec)):
            if not os.path.isdir(os.path.join(spec, bench)):
                continue
            runs = [os.path.join(spec, bench, run) for run in os.listdir(os.path.join(spec, bench))
                    if os.path.isdir(os.path.join(spec, bench, run))]
            if not runs:
                continue
            seconds = [run_seconds(run) for run in runs]
            costs[(config, bench)] = (len(runs), sum(seconds), max(seconds))
    if not costs:
        raise ValueError(f"{build}: no bench runs below it")
    return costs


def table(costs, ssb_seconds):
    if not ssb_seconds > 0:
        raise ValueError(f"ssb run of {ssb_seconds} s")
    total = sum(seconds for _, seconds, _ in costs.values())
    lines = [f"{'configuration':24s} {'bench':10s} {'runs':>5s} {'seconds':>9s} "
             f"{'longest':>8s} {'ssb runs':>9s} {'share':>6s}"]
    for (config, bench), (runs, seconds, longest) in sorted(
            costs.items(), key=lambda item: -item[1][1]):
        lines.append(f"{config:24s} {bench:10s} {runs:5d} {seconds:9.0f} {longest:8.0f} "
                     f"{seconds / ssb_seconds:9.1f} {100 * seconds / total:5.1f}%")
    lines.append(f"{'all runs':35s} {total:15.0f} {'':8s} {total / ssb_seconds:9.1f}")
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: cost_table.py BUILD_SIGNOFF_FOLDER SSB_SECONDS", file=sys.stderr)
        return 2
    print("\n".join(table(bench_costs(argv[1]), float(argv[2]))))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
