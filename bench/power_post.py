"""Figures of the power bench: average supply current and the reads it checks."""

import records

READS, BITS = 10, 16
CHECKER = 0x5555


def expected(row):
    return CHECKER if row % 2 == 0 else CHECKER ^ 0xFFFF


def read_errors(found):
    threshold = records.need(found, "v_supply") / 2
    errors = 0
    for row in range(READS):
        for bit in range(BITS):
            high = records.need(found, f"q_r{row}_b{bit}") > threshold
            errors += high != bool(expected(row) >> bit & 1)
    return errors


def compute(found):
    current = -records.need(found, "i_macro")
    if current <= 0:
        raise records.RecordError("the macro's supply current is not drawn from the supply")
    return {"i_avg_ua": current * 1e6, "read_errors": read_errors(found)}


if __name__ == "__main__":
    raise SystemExit(records.main(compute))
