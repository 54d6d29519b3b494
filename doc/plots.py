#!/usr/bin/env python3
"""Writes the datasheet's plots from the output of a signoff run of signoff/ardpairsram.toml.

Usage: plots.py SPEC_FOLDER OUT_FOLDER RUN_NAME
SPEC_FOLDER is the run's spec folder (build/signoff/ardpairsram/spec). RUN_NAME goes into each
plot's caption, so that a plot names the run that made it.
"""

import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot", "sf_cold"]
RECORD = re.compile(r"^rec (split_c(\d)_mv) (\S+)$")


# RAW FILES

def read_raw(path):
    """Vectors of an ngspice binary raw file of a transient, by name."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.index(b"Binary:\n")
    lines = data[:marker].decode().splitlines()
    count = points = 0
    names = []
    for index, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [entry.split()[1] for entry in lines[index + 1:index + 1 + count]]
    if not names or not points:
        raise ValueError(f"{path} is not a transient raw file")
    values = np.frombuffer(data[marker + 8:], dtype=np.float64, count=points * count)
    return dict(zip(names, values.reshape(points, count).T))


def first_rise(time, values, level, after):
    above = np.nonzero((time > after) & (values > level))[0]
    if not len(above):
        raise ValueError("no rising crossing")
    return time[above[0]]


# PLOTS

def read_waves(spec, out, run):
    waves = read_raw(os.path.join(spec, "model", "tt", "model_read.raw"))
    time = waves["time"]
    clock = waves["v(clk)"]
    edge = first_rise(time, clock, clock.max() / 2, 20e-9)  # edge 1 reads row 1
    window = (time > edge - 0.5e-9) & (time < edge + 3.5e-9)
    shown = [("v(clk)", "CLK"), ("v(xmacro.xarray.wl1_col15)", "WL1, far column"),
             ("v(xmacro.xarray.xc15.bl)", "BL"), ("v(xmacro.xarray.xc15.blb)", "BLB"),
             ("v(xmacro.sae)", "SAE"), ("v(q15)", "Q15")]
    figure, axis = plt.subplots(figsize=(7, 4))
    for name, label in shown:
        axis.plot((time[window] - edge) * 1e9, waves[name][window], label=label)
    axis.set_xlabel("time from CLK rise (ns)")
    axis.set_ylabel("V")
    axis.set_title("Normal-mode read at tt, searched code (schematic, extracted column)")
    axis.legend(loc="center right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"model bench, transistor read, {run}", fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "read_tt.png"), dpi=110)


def split_codes(spec, out, run):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        splits = {}
        with open(os.path.join(spec, "chain", corner, "run.log")) as handle:
            for line in handle:
                match = RECORD.match(line.strip())
                if match:
                    splits[int(match.group(2))] = float(match.group(3))
        if sorted(splits) != list(range(8)):
            raise ValueError(f"chain run at {corner} lacks some codes")
        axis.plot(range(8), [splits[code] for code in range(8)], marker="o", label=corner)
    axis.axhline(100, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("split at SAE (mV)")
    axis.set_title("Frozen bitline split, far column (schematic, extracted column)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"chain bench, {run}", fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "split_codes.png"), dpi=110)


def dependable_ratio(spec, out, run):
    with open(os.path.join(spec, "values.csv")) as handle:
        ratios = [float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "dependable_ratio"]
    if len(ratios) != 40:
        raise ValueError(f"{len(ratios)} dependable-ratio samples, 40 expected")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.hist(ratios, bins=12, color="tab:blue")
    axis.axvline(0.70, color="tab:red", linestyle="--", label="limit 0.70")
    axis.axvline(0.60, color="grey", linestyle=":", label="stretch 0.60")
    axis.set_xlabel("dependable-mode peak rise over normal mode's")
    axis.set_ylabel("samples")
    axis.set_title("Dependable ratio, 40 mismatch samples, 125 C, 1.62 V (schematic)")
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, f"disturb bench, {run}", fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "dependable_ratio.png"), dpi=110)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    spec, out, run = argv
    try:
        read_waves(spec, out, run)
        split_codes(spec, out, run)
        dependable_ratio(spec, out, run)
    except (OSError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
