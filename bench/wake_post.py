"""Figures of the wake bench: PD release to the valid output of the first read, and the reads after it."""

import records

BITS = 16
CHECKER = 0x5555
EXPECTED = {1: CHECKER ^ 0xFFFF, 3: CHECKER, 4: CHECKER ^ 0xFFFF, 5: CHECKER}
FAILED_NS = 1000.0  # printed when the first read is wrong, so that the row fails with a visible figure


def wrong_bits(found, edge, threshold):
    word = EXPECTED[edge]
    return sum((records.need(found, f"q_e{edge}_b{bit}") > threshold) != bool(word >> bit & 1)
               for bit in range(BITS))


def compute(found):
    threshold = records.need(found, "v_supply") / 2
    released = records.need(found, "t_pd")
    read = records.need(found, "t_edge1")
    sampled = records.need(found, "t_edge2")
    if not released < read < sampled:
        raise records.RecordError("PD does not fall before the read edge")
    valid = None
    for bit in range(BITS):
        crossing = records.need(found, f"t_q_b{bit}")
        if crossing == -1:
            continue  # the bit did not move after PD fell
        if not released <= crossing <= sampled:
            raise records.RecordError(f"Q{bit} crosses outside the wake window")
        if crossing >= read:
            valid = crossing if valid is None else max(valid, crossing)
    # A bit that last crossed before the read edge came up right; the read is timed by the bits it changed.
    if valid is None:
        raise records.RecordError("the first read changed no bit of Q, so it cannot be timed")
    first = wrong_bits(found, 1, threshold)
    later = sum(wrong_bits(found, edge, threshold) for edge in (3, 4, 5))
    wake = (valid - released) * 1e9 if first == 0 else FAILED_NS
    return {"t_wake_ns": wake, "wake_errors": first, "later_errors": later}


if __name__ == "__main__":
    raise SystemExit(records.main(compute))
