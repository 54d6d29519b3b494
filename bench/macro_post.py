"""Figures of the macro bench: good reads, searched code, normal-mode read access and bitline split."""

import records

BITS = 16
CHECKER = 0x5555
NORMAL_READS = {31: CHECKER, 32: CHECKER ^ 0xFFFF, 33: CHECKER, 34: CHECKER ^ 0xFFFF,
                39: CHECKER, 40: CHECKER ^ 0xFFFF, 41: CHECKER, 42: CHECKER ^ 0xFFFF}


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
    for edge in NORMAL_READS:
        start = records.need(found, f"t_edge_e{edge}")
        last = max(records.need(found, f"t_q_e{edge}_b{bit}") for bit in range(BITS))
        if last <= start:
            raise records.RecordError(f"Q moves before the edge of read {edge}")
        worst = max(worst, last - start)
    return worst


def least_split(found):
    least = None
    for edge, word in NORMAL_READS.items():
        for column in range(BITS):
            bitline = records.need(found, f"bl_e{edge}_c{column}")
            complement = records.need(found, f"blb_e{edge}_c{column}")
            split = bitline - complement if word >> column & 1 else complement - bitline
            least = split if least is None else min(least, split)
    return least


def compute(found):
    supply = records.need(found, "v_supply")
    return {
        "good_reads": number(found, "good", 5, supply),
        "code": number(found, "fuse", 3, supply),
        "done": level(found, "done", supply),
        "fail": level(found, "fail", supply),
        "t_read_ns": read_access(found) * 1e9,
        "split_mv": least_split(found) * 1e3,
    }


if __name__ == "__main__":
    raise SystemExit(records.main(compute))
