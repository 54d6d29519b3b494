#!/usr/bin/env python3

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["tests/rtl/trim_search_reset_tb.sv", "rtl/trim_search.sv"]
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
FIGURE = "unknown_outputs"


class ResetTestError(Exception):
    pass


def unknown_outputs(text):
    values = []
    for line in text.splitlines():
        if not line.startswith(FIGURE):
            continue
        match = re.fullmatch(rf"{FIGURE} = (\d+)", line.strip())
        if not match:
            raise ResetTestError(f"unparsed line: {line.strip()!r}")
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise ResetTestError(f"expected one '{FIGURE} = N' line, found {len(values)}")
    return values[0]


def step(command, folder, log_name):
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True)
    except OSError as error:
        raise ResetTestError(f"{command[0]}: {error}") from error
    with open(os.path.join(folder, log_name), "w") as log:
        log.write(done.stdout)
    if done.returncode != 0:
        sys.stderr.write(done.stdout)
        raise ResetTestError(f"{command[0]} exited with {done.returncode}")
    return done.stdout


def run(folder, root=ROOT):
    sources = [os.path.join(root, source) for source in SOURCES]
    program = os.path.join(folder, "trim_search_reset_tb.vvp")
    step([IVERILOG, "-g2012", "-Wall", "-Wno-timescale", "-o", program, *sources], folder, "iverilog.log")
    return unknown_outputs(step([VVP, "-n", program], folder, "vvp.log"))


def main(argv):
    if len(argv) > 2:
        sys.stderr.write("usage: reset_test.py [RUN_FOLDER]\n")
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        folder = tempfile.mkdtemp(prefix="reset_test_")
    os.makedirs(folder, exist_ok=True)
    try:
        count = run(os.path.abspath(folder))
    except ResetTestError as error:
        sys.stderr.write(f"reset test: {error}\n")
        return 1
    print(f"{FIGURE} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
