"""Figures of the macro bench: good reads, searched code, normal-mode read access and bitline split."""

import records

BITS = 16
CHECKER = 0x5555
# schedule step of each normal-mode read at the searched code, and its word
NORMAL_READS = {4: CHECKER ^ 0xFFFF, 5: CHECKER, 6: CHECKER ^ 0xFFFF, 7: CHECKER,
                12: CHECKER ^ 0xFFFF, 13: CHECKER, 14: CHECKER ^ 0xFFFF, 15: CHECKER}


def level(found, name, supply):
    # a status output of the sequencer, through a bridge: it must sit at a rail
    value = records.need(found, name) / supply
    if 0.1 < value < 0.9:
        raise records.RecordError(f"status {name} is between the rails")
    return int(value > 0.5)


def number(found, prefix, width, supply):
    return sum(level(found, f"{prefix}{bit}", supply) << bit for bit in range(width))


def read_access(found):
    worst = 0.0
    for step in NORMAL_READS:
        start = records.need(found, f"t_edge_s{step}")
        last = max(records.need(found, f"t_q_s{step}_b{bit}") for bit in range(BITS))
        if last <= start:
            raise records.RecordError(f"Q moves before the edge of step {step}")
        worst = max(worst, last - start)
    return worst


def least_split(found):
    least = None
    for step, word in NORMAL_READS.items():
        for column in range(BITS):
            bitline = records.need(found, f"bl_s{step}_c{column}")
            complement = records.need(found, f"blb_s{step}_c{column}")
            split = bitline - complement if word >> column & 1 else complement - bitline
            least = split if least is None else min(least, split)
    return least


def select_margin(found):
    # the last addressed-block line to settle at the far driver, to the word line's start
    settled = max(records.need(found, f"t_{line}_settled") for line in ("even1", "odd1", "pair4"))
    return records.need(found, "t_wl8_rise") - settled


def compute(found):
    supply = records.need(found, "v_supply")
    if records.need(found, "stopped") != 1:
        raise records.RecordError("the run stopped before the schedule finished")
    return {
        "good_reads": number(found, "good", 5, supply),
        "code": number(found, "fuse", 3, supply),
        "done": level(found, "done", supply),
        "fail": level(found, "fail", supply),
        "t_read_ns": read_access(found) * 1e9,
        "split_mv": least_split(found) * 1e3,
        "select_margin_ps": select_margin(found) * 1e12,
    }


if __name__ == "__main__":
    raise SystemExit(records.main(compute))
