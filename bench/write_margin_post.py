#!/usr/bin/env python3
"""Cells left wrong by the write-margin bench's writes, from its records."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import records  # noqa: E402

PAIRS = 8

# CELL DATA
# Stored bit of each row before the writes, as the deck's initial conditions set it
STORED = [0, 0, 1, 1, 1, 0, 0, 1, 0, 0, 1, 1, 1, 1, 0, 0]
# Row and the bit written there: row 0 and row 3 in normal mode, pairs 4 and 6 in high-speed mode
WRITTEN = {0: 1, 3: 0, 8: 1, 9: 1, 12: 0, 13: 0}


def pulse_width(found, row):
    rise = records.need(found, f"wl{row}_rise")
    fall = records.need(found, f"wl{row}_fall")
    if fall <= rise:
        raise records.RecordError(f"word line {row} falls before it rises")
    return fall - rise


def compute(found):
    supply = records.need(found, "vdd")

    # A cell holds a bit while Q - QB has its sign and at least half the supply.
    errors = 0
    for pair in range(PAIRS):
        for cell in (0, 1):
            row = 2 * pair + cell
            before = records.need(found, f"start_p{pair}c{cell}")
            after = records.need(found, f"end_p{pair}c{cell}")
            if abs(before) < supply / 2 or (before > 0) != bool(STORED[row]):
                raise records.RecordError(f"row {row} did not start with its bit {STORED[row]}")
            wanted = WRITTEN.get(row, STORED[row])
            if abs(after) < supply / 2 or (after > 0) != bool(wanted):
                errors += 1

    shortest = min(pulse_width(found, row) for row in WRITTEN)
    return {"errors": errors, "wordline_ns": shortest * 1e9}


if __name__ == "__main__":
    sys.exit(records.main(compute))
