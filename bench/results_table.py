"""Types out the README's table of results from a signoff run.

Reads the rows and corners of the configuration (and the file that it includes) and the figures
that the run left in spec/values.csv, and prints a Markdown table: each row with its limit and its
worst value at each corner (the range, where a row has both bounds; stretch rows are left out). A row with no value at a corner that it runs at prints 'no value'.
The column 'column' says whether the row's bench simulated the drawn column's extraction: the
configuration gives the column a layout and the bench's deck, or a project file that it includes,
places a column.
"""

import csv
import os
import sys
import tomllib


class TableError(Exception):
    pass


def load(config):
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    rows, corners = [], []
    include = settings.get("include")
    if include:
        base = os.path.dirname(os.path.dirname(os.path.abspath(config)))
        rows, corners = load(os.path.join(base, include))
    rows += settings.get("spec", [])
    corners += [corner["name"] for corner in settings.get("corner", [])]
    return rows, corners


def places_column(deck, root, seen=None):
    seen = set() if seen is None else seen
    if deck in seen or not os.path.isfile(deck):
        return False
    seen.add(deck)
    with open(deck) as handle:
        statements = []
        for line in handle:
            if line.startswith("+") and statements:
                statements[-1] += " " + line[1:]  # a continued card
            else:
                statements.append(line)
        for line in statements:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".include" and len(words) > 1:
                if places_column(os.path.join(root, words[1].strip("'\"")), root, seen):
                    return True
            elif words[0][0] in "xX" and "column" in (word.lower() for word in words[1:]):
                return True
    return False


def extracted_benches(config):
    # benches whose runs hold the drawn column's extraction
    root = os.path.dirname(os.path.dirname(os.path.abspath(config)))
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    drawn = any(cell.get("name") == "column" and cell.get("layout") for cell in settings.get("cell", []))
    if not drawn:
        return set()
    return {bench["name"] for bench in settings.get("bench", [])
            if "deck" in bench and places_column(os.path.join(root, bench["deck"]), root)}


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    if not parts:
        raise TableError(f"row {row['name']} has no limit")
    return " and ".join(parts)


def values(path):
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"unreadable line in {path}: {record}")
            corner = record["where"].split()[0].rstrip(",")
            found.setdefault((record["row"], corner), []).append((value, record.get("netlist", "")))
    if not found:
        raise TableError(f"no figures in {path}")
    return found


def worst(row, figures):
    # the value furthest on the wrong side: the highest under a max, the lowest under a min only
    pick = max if "max" in row else min
    return pick(figures, key=lambda item: item[0])


def table(rows, corners, found, extracted=frozenset()):
    lines = ["| row | limit | unit | " + " | ".join(corners) + " | netlist (signoff) | column |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in rows:
        if row.get("stretch"):
            continue
        cells, sources = [], set()
        for corner in corners:
            runs_here = row.get("corners", corners)
            if corner not in runs_here:
                cells.append("")
                continue
            figures = found.get((row["name"], corner))
            if not figures:
                cells.append("no value")
                continue
            if "min" in row and "max" in row:
                low, high = min(figures)[0], max(figures)[0]
                cells.append(f"{low:g}" if low == high else f"{low:g} to {high:g}")
            else:
                cells.append(f"{worst(row, figures)[0]:g}")
            sources.update(source for _, source in figures)
        lines.append(f"| {row['name']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {', '.join(sorted(sources)) or 'not run'} | "
                     + ("extracted" if row["figure"].split(".")[0] in extracted else "") + " |")
    return lines


def main(argv):
    config = argv[1] if len(argv) > 1 else "signoff/ardpairsram.toml"
    path = argv[2] if len(argv) > 2 else "build/signoff/ardpairsram/spec/values.csv"
    try:
        rows, corners = load(config)
        print("\n".join(table(rows, corners, values(path), extracted_benches(config))))
    except (TableError, OSError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv))
