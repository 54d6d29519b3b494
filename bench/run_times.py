"""Run time of each bench from a signoff run's folders.

Each ngspice run of a bench has a folder holding run.sp, written when the run starts, and run.log,
last written when it ends. The difference is the run's wall-clock time; a run is one ngspice
thread on a core of its own, so it is its CPU time as well. A command bench's folder holds
command.log.cmd and command.log instead, and its tools run one after another on one thread.
Prints one Markdown row per bench: runs, total minutes and the longest run, then the same
over all runs.
"""

import os
import sys


class RunTimeError(Exception):
    pass


def runs(top):
    found = []
    for folder, _, files in os.walk(top):
        if "run.sp" in files:
            start, end = "run.sp", "run.log"
        elif "command.log.cmd" in files:
            start, end = "command.log.cmd", "command.log"
        else:
            continue
        if end not in files:
            raise RunTimeError(f"{folder} has {start} but no {end}")
        seconds = os.path.getmtime(os.path.join(folder, end)) - os.path.getmtime(os.path.join(folder, start))
        if seconds < 0:
            raise RunTimeError(f"{folder}: {end} is older than {start}")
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
    longest, bench, where = max((seconds, bench, where) for bench, where, seconds in found)
    total = sum(seconds for _, _, seconds in found)
    rows.append(f"| all | {len(found)} | {total / 60:.1f} | {longest / 60:.1f} | {bench} {where} |")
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
