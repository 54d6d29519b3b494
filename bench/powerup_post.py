"""Figure of the power-up bench: wrong bits of the first read, over both starting states."""

import records

BITS = 16
WRITTEN = 0x5555


def compute(found):
    errors = 0
    for state in (0, 1):
        threshold = records.need(found, f"v_supply_s{state}") / 2
        awake = records.need(found, f"vddp_start_s{state}") > threshold
        if awake != (state == 0):
            raise records.RecordError(f"state {state} did not start as set")
        for bit in range(BITS):
            high = records.need(found, f"q_s{state}_b{bit}") > threshold
            errors += high != bool(WRITTEN >> bit & 1)
    return {"errors": errors}


if __name__ == "__main__":
    raise SystemExit(records.main(compute))
