import records
from records import need

CODES = range(8)


def compute(found):
    splits = [need(found, f"split_c{code}_mv") for code in CODES]
    steps = [high - low for low, high in zip(splits, splits[1:])]
    word_lines = [need(found, f"wl_c{code}_mv") for code in CODES]
    wloff = [need(found, f"wloff_c{code}_ps") for code in CODES]
    saep = [need(found, f"saep_c{code}_ps") for code in CODES]

    figures = {f"split_c{code}_mv": split for code, split in zip(CODES, splits)}
    figures["step_min_mv"] = min(steps)
    figures["step_max_mv"] = max(steps)
    # far word line at SAE, worst code: the split is frozen only below threshold
    figures["wl_at_sae_mv"] = max(word_lines)
    for code, delay in zip(CODES, wloff):
        figures[f"t_wloff_c{code}_ns"] = delay / 1e3
    figures["t_saep_ns"] = max(saep) / 1e3
    return figures


if __name__ == "__main__":
    raise SystemExit(records.main(compute))
