#!/usr/bin/env python3
"""Dependable-mode disturb ratio and upset count from the disturb bench's records."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import records  # noqa: E402

PAIRS = 8


def compute(found):
    supply = records.need(found, "vdd")
    normal = records.need(found, "normal_peak") - records.need(found, "normal_base")
    dependable = records.need(found, "dependable_peak") - records.need(found, "dependable_base")
    if normal <= 0:
        raise records.RecordError("the normal read shows no rise on the stored-low node")

    # A cell holds its data while Q - QB keeps its sign and at least half the supply.
    upsets = 0
    for pair in range(PAIRS):
        for row in (0, 1):
            before = records.need(found, f"start_p{pair}c{row}")
            after = records.need(found, f"end_p{pair}c{row}")
            if abs(before) < supply / 2:
                raise records.RecordError(f"pair {pair} row {row} started with no data")
            if after * before <= 0 or abs(after) < supply / 2:
                upsets += 1
    return {"ratio": dependable / normal, "upsets": upsets}


if __name__ == "__main__":
    sys.exit(records.main(compute))
