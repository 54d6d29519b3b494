#!/usr/bin/env python3
"""Margin-read offset and sense trip from the margin bench's records."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import records  # noqa: E402

SUPPLY_FLOOR = 0.9


def bracket(found, name, reach):
    low = records.need(found, f"{name}_lo")
    high = records.need(found, f"{name}_hi")
    # An end that never moved was never simulated, so the trip may lie beyond it.
    if not -reach * (1 - 1e-4) < low < high < reach * (1 - 1e-4):
        raise records.RecordError(f"{name} trip is outside the pulse range +-{reach:g} s")


def compute(found):
    # VDDP at SAE over VDD: a header that never woke leaves the periphery unpowered.
    for name in ("vddp_off", "vddp_on"):
        if records.need(found, name) < SUPPLY_FLOOR:
            raise records.RecordError(f"{name} is {found[name]:.3g} of VDD: the header is not on")
    reach = records.need(found, "xmax")
    bracket(found, "off", reach)
    bracket(found, "on", reach)
    split_off = records.need(found, "split_off")
    split_on = records.need(found, "split_on")
    return {
        "offset_mv": (split_on - split_off) * 1e3,
        "trip_mv": split_off * 1e3,
    }


if __name__ == "__main__":
    sys.exit(records.main(compute))
