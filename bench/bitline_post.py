import records
from records import RecordError, need

# the fast read must start from equal bitlines
RESIDUE_LIMIT_MV = 5.0


def rise_time(found, name):
    start = need(found, f"rise10_{name}_ps")
    end = need(found, f"rise90_{name}_ps")
    if end <= start:
        raise RecordError(f"word line {name} reaches 90% before 10%")
    return end - start


def compute(found):
    residue = need(found, "residue_mv")
    if abs(residue) > RESIDUE_LIMIT_MV:
        raise RecordError(f"bitlines {residue:.1f} mV apart before the fast read")

    wl_normal = need(found, "wl_normal_ps")
    wl_even = need(found, "wl_even_ps")
    wl_odd = need(found, "wl_odd_ps")
    t_normal = need(found, "split_normal_ps") - wl_normal
    t_fast = need(found, "split_fast_ps") - min(wl_even, wl_odd)
    if t_normal <= 0 or t_fast <= 0:
        raise RecordError("100 mV split before the word line's 50%")

    edge = max(rise_time(found, name) for name in ("normal", "even", "odd"))
    wlen_to_wl = wl_normal - need(found, "wlen_rise_ps")
    wlen_to_off = need(found, "wl_off_ps") - need(found, "wlen_fall_ps")
    if wlen_to_wl <= 0 or wlen_to_off <= 0:
        raise RecordError("word line moves before WLEN")
    return {
        "t_normal_ns": t_normal / 1e3,
        "t_fast_ns": t_fast / 1e3,
        "ratio": t_fast / t_normal,
        "edge_ps": edge,
        "skew_ps": abs(wl_even - wl_odd),
        "t_wlen_wl_ns": wlen_to_wl / 1e3,
        "t_wlen_off_ns": wlen_to_off / 1e3,
    }


if __name__ == "__main__":
    raise SystemExit(records.main(compute))
