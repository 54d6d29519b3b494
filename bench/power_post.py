"""Figures of the power bench: supply current at the searched code on one row at a time, on an
address walk and on busy pairs, and at code 7, and the reads it checks."""

import records
from macro_post import level, number

PAIRS, BITS = 28, 16  # eight row pairs and eight walk pairs at the searched code, four at code 7, eight busy pairs
PHASES = ("row pairs at the searched code", "address walk at the searched code", "row pairs at code 7",
          "busy pairs at the searched code")


def expected(pair):
    # every read flips Q, from N on the first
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
    searched = [current_ua(found, phase) for phase in (0, 1, 3)]
    return {
        "code": number(found, "fuse", 3, supply),
        "i_rows_ua": searched[0],
        "i_walk_ua": searched[1],
        "i_busy_ua": searched[2],
        "i_avg_ua": max(searched),
        "i_code7_ua": current_ua(found, 2),
        "read_errors": read_errors(found),
    }


if __name__ == "__main__":
    raise SystemExit(records.main(compute))
