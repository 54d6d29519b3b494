"""Figures of the retention bench: power-down supply current and the cells that lost their data."""

import cell_state
import records


def upsets(found):
    threshold = records.need(found, "v_supply") / 2
    count = 0
    for row in range(cell_state.ROWS):
        for column in range(cell_state.COLUMNS):
            pair, cell = divmod(row, 2)
            high = records.need(found, f"cell_p{pair}r{cell}_c{column}") > threshold
            count += high != cell_state.stored("opposite", column, row)
    return count


def compute(found):
    current = -records.need(found, "i_macro")
    if current <= 0:
        raise records.RecordError("the macro's supply current is not drawn from the supply")
    return {"i_pd_ua": current * 1e6, "retention_upsets": upsets(found)}


if __name__ == "__main__":
    raise SystemExit(records.main(compute))
