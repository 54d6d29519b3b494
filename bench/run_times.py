"""Run time of each bench from a signoff run's folders.

Each ngspice run of a bench has a folder holding run.sp, written when the run starts, and run.log,
last written when it ends. The difference is the run's wall-clock time; a run is one ngspice
thread on a core of its own, so it is its CPU time as well. Prints one Markdown row per bench:
runs, total minutes and the longest run.
"""

import os
import sys


class RunTimeError(Exception):
    pass


def runs(top):
    found = []
    for folder, _, files in os.walk(top):
        if "run.sp" not in files:
            continue
        if "run.log" not in files:
            raise RunTimeError(f"{folder} has run.sp but no run.log")
        seconds = os.path.getmtime(os.path.join(folder, "run.log")) - os.path.getmtime(os.path.join(folder, "run.sp"))
        if seconds < 0:
            raise RunTimeError(f"{folder}: run.log is older than run.sp")
        parts = os.path.relpath(folder, top).split(os.sep)
        found.append((parts[0], "/".join(parts[1:]), seconds))
    if not found:
        raise RunTimeError(f"no runs under {top}")
    return found


def table(found):
    benches = {}
    for bench, where, seconds in found:
        benches.setdefault(bench, []).append((seconds, where))
    rows = ["| bench | runs | total, min | longest run, min | longest at |", "|---|---|---|---|---|"]
    for bench in sorted(benches):
        times = benches[bench]
        longest, where = max(times)
        total = sum(seconds for seconds, _ in times)
        rows.append(f"| {bench} | {len(times)} | {total / 60:.1f} | {longest / 60:.1f} | {where} |")
    return rows


def main(argv):
    top = argv[1] if len(argv) > 1 else "build/signoff/ardpairsram/spec"
    try:
        print("\n".join(table(runs(top))))
    except RunTimeError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv))
