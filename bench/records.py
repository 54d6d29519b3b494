"""Raw measurement records printed by the decks, and the figures made from them."""

import math
import os
import re
import sys

# A deck prints one line per raw measurement: "rec NAME VALUE". It sets each
# vector to MISSING before its meas, because a failed meas keeps the old value.
MISSING = 1e99
RECORD = re.compile(r"^\s*rec\s+(\S+)\s+(\S+)\s*$")


class RecordError(Exception):
    pass


def parse(lines):
    records = {}
    for line in lines:
        if not line.lstrip().startswith("rec "):
            continue
        match = RECORD.match(line)
        if not match:
            raise RecordError(f"unreadable record line: {line.rstrip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"record {name} is not a number: {text!r}")
        if not math.isfinite(value) or abs(value) >= MISSING / 10:
            raise RecordError(f"record {name} was not measured")
        if name in records:
            raise RecordError(f"record {name} appears twice")
        records[name] = value
    return records


def need(records, name):
    if name not in records:
        raise RecordError(f"record {name} is missing")
    return records[name]


def read_log(path=None):
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise RecordError("SIGNOFF_DIR is not set and no log was named")
        path = os.path.join(folder, "run.log")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return parse(handle)


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(compute, argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        records = read_log(argv[0] if argv else None)
        figures = compute(records)
    except (RecordError, OSError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    emit(figures)
    return 0
