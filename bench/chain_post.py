import records
from records import need

CODES = range(8)


def compute(found):
    splits = [need(found, f"split_c{code}_mv") for code in CODES]
    steps = [high - low for low, high in zip(splits, splits[1:])]
    word_lines = [need(found, f"wl_c{code}_mv") for code in CODES]

    figures = {f"split_c{code}_mv": split for code, split in zip(CODES, splits)}
    figures["step_min_mv"] = min(steps)
    figures["step_max_mv"] = max(steps)
    # worst code: the split is frozen only once the word line is below threshold
    figures["wl_at_sae_mv"] = max(word_lines)
    return figures


if __name__ == "__main__":
    raise SystemExit(records.main(compute))
