"""Figures of the power bench: supply current at the searched code, on one row at a time and on
an address walk, and at code 7, and the reads it checks."""

import records
from macro_post import level, number

PAIRS, BITS = 20, 16  # eight row pairs and eight walk pairs at the searched code, then four at code 7
PHASES = ("row pairs at the searched code", "address walk at the searched code", "row pairs at code 7")


def expected(pair):
    # the three parts of the schedule each start with N
    return 0xAAAA if pair % 2 == 0 else 0x5555


def read_errors(found):
    threshold = records.need(found, "v_supply") / 2
    errors = 0
    for pair in range(PAIRS):
        for bit in range(BITS):
            high = records.need(found, f"q_k{pair}_b{bit}") > threshold
            errors += high != bool(expected(pair) >> bit & 1)
    return errors


def current_ua(found, phase):
    current = -records.need(found, f"i_macro_p{phase}")
    if current <= 0:
        raise records.RecordError(f"the macro's current at the {PHASES[phase]} is not drawn from the supply")
    return current * 1e6


def compute(found):
    supply = records.need(found, "v_supply")
    if records.need(found, "stopped") != 1:
        raise records.RecordError("the run stopped before the schedule finished")
    if not level(found, "done", supply) or level(found, "fail", supply):
        raise records.RecordError("the trim search settled no code")
    return {
        "code": number(found, "fuse", 3, supply),
        "i_rows_ua": current_ua(found, 0),
        "i_walk_ua": current_ua(found, 1),
        "i_avg_ua": max(current_ua(found, 0), current_ua(found, 1)),
        "i_code7_ua": current_ua(found, 2),
        "read_errors": read_errors(found),
    }


if __name__ == "__main__":
    raise SystemExit(records.main(compute))
