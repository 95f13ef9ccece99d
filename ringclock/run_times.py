"""Wall time of every bench run in a signoff output folder, from the times its files were written.

A run's time is taken from its oldest file (the command or deck that signoff writes first) to its newest, so it
leaves out the time a run waited for a free core. Prints one line a bench.
"""

import argparse
import sys
from pathlib import Path


def run_seconds(run):
    stamps = [path.stat().st_mtime for path in run.rglob("*") if path.is_file()]
    if not stamps:
        raise ValueError(f"{run}: no files")
    return max(stamps) - min(stamps)


def bench_times(spec):
    """{bench: [seconds of each run]} of the folders under spec/BENCH/RUN."""
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if runs:
            times[bench.name] = [run_seconds(run) for run in runs]
    if not times:
        raise ValueError(f"{spec}: no bench runs")
    return times


def fault_times(faults):
    """{fault: {bench: [seconds of each run]}} of the planted faults' reruns under faults/NAME/run/spec. A fault
    judged by a check other than a bench row (lvs, for instance) leaves no spec folder and is left out."""
    times = {}
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
        spec = fault / "run" / "spec"
        if spec.is_dir():
            times[fault.name] = bench_times(spec)
    return times


def line(name, seconds):
    span = f"{min(seconds):.0f} s" if len(seconds) == 1 else f"{min(seconds):.0f} to {max(seconds):.0f} s"
    return f"run time {name}: {len(seconds)} run{'s' if len(seconds) > 1 else ''}, {span} a run, " \
           f"{sum(seconds) / 60:.1f} min in all"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", type=Path, help="signoff's folder of one configuration, such as build/signoff/NAME")
    options = parser.parse_args()
    try:
        times = bench_times(options.output / "spec")
        faults = fault_times(options.output / "faults") if (options.output / "faults").is_dir() else {}
    except (OSError, ValueError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        sys.exit(1)
    for bench, seconds in times.items():
        print(line(bench, seconds))
    for fault, benches in faults.items():
        for bench, seconds in benches.items():
            print(line(f"fault {fault} {bench}", seconds))
    total = sum(map(sum, times.values())) + sum(sum(map(sum, benches.values())) for benches in faults.values())
    print(f"run time in all: {total / 60:.1f} min")


if __name__ == "__main__":
    main()
