import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/trim_search.sv", "model/read_path.sv", "tests/rtl/trim_bench.sv"]
TOP = "trim_bench"
FLAGS = ["--binary", "--timing", "--no-sched-zero-delay", "-j", "1", "--timescale", "1ns/1ps"]

FIGURES = ("cases", "failures")
FIGURE = re.compile(r"^(\w+) = (.*)$")
CASE = re.compile(r"^case (\w+): (pass|MISS), (first pass at code [0-7]|no code passes), ")


class BenchError(Exception):
    pass


def read_output(lines):
    figures = {}
    case_lines = []
    outcomes = set()  # first passes that the model's reads showed, codes 0 to 7 and none
    misses = 0
    for line in lines:
        line = line.rstrip()
        if line.startswith("case "):
            match = CASE.match(line)
            if not match:
                raise BenchError(f"unreadable case line: {line!r}")
            case_lines.append(line)
            outcomes.add(match.group(3))
            misses += match.group(2) == "MISS"
            continue

        match = FIGURE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, text = match.groups()
        if not re.fullmatch(r"\d+", text):
            raise BenchError(f"{name} is not a count: {text!r}")
        if name in figures:
            raise BenchError(f"{name} is printed twice")
        figures[name] = int(text)

    for name in FIGURES:
        if name not in figures:
            raise BenchError(f"no {name} line")

    # the counts must agree with the case lines
    if figures["cases"] != len(outcomes):
        raise BenchError(f"cases = {figures['cases']} but the case lines show {len(outcomes)} first passes")
    if figures["failures"] != misses:
        raise BenchError(f"failures = {figures['failures']} but {misses} cases missed")
    return figures, case_lines


def run(folder):
    build = os.path.join(folder, "obj_dir")
    verilator = os.environ.get("VERILATOR", "verilator")
    command = [verilator, *FLAGS, "--top-module", TOP, "--Mdir", build, *SOURCES]

    # COMPILE
    log_path = os.path.join(folder, "compile.log")
    with open(log_path, "w") as log:
        compiled = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    binary = os.path.join(build, "V" + TOP)
    if compiled.returncode != 0 or not os.path.isfile(binary):
        with open(log_path, errors="replace") as log:
            sys.stderr.write(log.read()[-4000:])
        raise BenchError(f"compile failed (exit {compiled.returncode}), see {log_path}")

    # The precompiled headers hold about 150 MB of every run folder and serve no later build.
    for name in os.listdir(build):
        if name.endswith(".gch"):
            os.remove(os.path.join(build, name))

    # RUN
    result = subprocess.run([binary], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "bench.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
        raise BenchError(f"bench run failed (exit {result.returncode})")
    return result.stdout.splitlines()


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        folder = tempfile.mkdtemp(prefix="trim_bench_")
        print(f"trim_bench: running in {folder}", file=sys.stderr)
    os.makedirs(folder, exist_ok=True)
    try:
        lines = run(os.path.abspath(folder))
        figures, case_lines = read_output(lines)
    except (BenchError, OSError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1

    # first wrong check of each missed case, then the cases and the figures
    for line in lines:
        if line.startswith("check "):
            print(line)
    for line in case_lines:
        print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
