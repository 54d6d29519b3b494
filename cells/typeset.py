#!/usr/bin/env python3
"""Types out the xschem schematics of the leaf cells from the device tables of the *_cells.py modules.

The .sch files it writes are generated: edit a table and rerun `python3 cells/typeset.py`.
Devices are connected by net labels; each carries its junction areas and a short reason.
The column's four cells are drawn by hand and have no table.
"""

import importlib
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
STEP_X, STEP_Y, COLUMNS = 320, 200, 4


def junctions(width, fingers):
    # shared drains between fingers, 0.29 um of diffusion past the gate
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return (drains * finger * 0.29, 2 * drains * (finger + 0.29),
            sources * finger * 0.29, 2 * sources * (finger + 0.29))


def mim(x, y, row):
    name, _, top, bottom, width, length, reason = row
    return [
        f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={width:g} L={length:g} "
        f"MF=1 spiceprefix=X}}",
        f"C {{devices/lab_pin.sym}} {x} {y - 30} 0 1 {{name=l_{name}_t lab={top}}}",
        f"C {{devices/lab_pin.sym}} {x} {y + 30} 0 1 {{name=l_{name}_u lab={bottom}}}",
        f"T {{{reason}}} {x + 30} {y + 40} 0 0 0.15 0.15 {{}}",
    ]


def device(index, row):
    x = 200 + (index % COLUMNS) * STEP_X
    y = 100 + (index // COLUMNS) * STEP_Y
    if row[1] == "mim":
        return mim(x, y, row)
    name, kind, drain, gate, source, body, width, length, fingers, reason = row
    ad, pd, as_, ps = junctions(width, fingers)
    model = "nfet_01v8" if kind == "n" else "pfet_01v8"
    top, bottom = (drain, source) if kind == "n" else (source, drain)  # pfet symbol has D at the bottom
    lines = [
        f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length:g} W={width:g} nf={fingers} mult=1 "
        f"ad={ad:.4g} pd={pd:.4g} as={as_:.4g} ps={ps:.4g} nrd=0 nrs=0 sa=0 sb=0 sd=0 model={model} spiceprefix=X}}",
        f"C {{devices/lab_pin.sym}} {x + 20} {y - 30} 0 1 {{name=l_{name}_t lab={top}}}",
        f"C {{devices/lab_pin.sym}} {x - 20} {y} 0 0 {{name=l_{name}_g lab={gate}}}",
        f"C {{devices/lab_pin.sym}} {x + 20} {y + 30} 0 1 {{name=l_{name}_u lab={bottom}}}",
        f"C {{devices/lab_pin.sym}} {x + 20} {y} 0 1 {{name=l_{name}_b lab={body}}}",
        f"T {{{reason}}} {x + 30} {y + 40} 0 0 0.15 0.15 {{}}",
    ]
    return lines


def schematic(ports, rows):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {typed out by cells/typeset.py from its table; edit the table, not this file} 0 -120 0 0 0.3 0.3 {}"]
    symbols = {"in": "ipin", "out": "opin", "io": "iopin"}
    for number, (port, direction) in enumerate(ports):
        lines.append(f"C {{devices/{symbols[direction]}.sym}} 0 {number * 40} 0 0 {{name=p{number + 1} lab={port}}}")
    for index, row in enumerate(rows):
        lines += device(index, row)
    return "\n".join(lines) + "\n"


def inverter(prefix, node_in, node_out, wn, wp, reason_n, reason_p, supply="VDDP", ln=0.15, lp=0.15, fn=1, fp=1):
    return [
        (f"MN{prefix}", "n", node_out, node_in, "VSS", "VSS", wn, ln, fn, reason_n),
        (f"MP{prefix}", "p", node_out, node_in, supply, supply, wp, lp, fp, reason_p),
    ]


def gate(prefix, a, b, node_out, kind, wn, wp, reason_n, reason_p, supply="VDDP", lp=0.15):
    # two-input NAND or NOR; series stack labelled by its middle node
    middle = f"x{prefix}"
    if kind == "nand":
        return [
            (f"MN{prefix}a", "n", node_out, a, middle, "VSS", wn, 0.15, 1, reason_n),
            (f"MN{prefix}b", "n", middle, b, "VSS", "VSS", wn, 0.15, 1, reason_n),
            (f"MP{prefix}a", "p", node_out, a, supply, supply, wp, lp, 1, reason_p),
            (f"MP{prefix}b", "p", node_out, b, supply, supply, wp, lp, 1, reason_p),
        ]
    return [
        (f"MN{prefix}a", "n", node_out, a, "VSS", "VSS", wn, 0.15, 1, reason_n),
        (f"MN{prefix}b", "n", node_out, b, "VSS", "VSS", wn, 0.15, 1, reason_n),
        (f"MP{prefix}a", "p", middle, a, supply, supply, wp, lp, 1, reason_p),
        (f"MP{prefix}b", "p", node_out, b, middle, supply, wp, lp, 1, reason_p),
    ]


def transmission(prefix, a, b, on_high, on_low, reason, supply="VDDP", lp=0.15):
    return [
        (f"MN{prefix}", "n", b, on_high, a, "VSS", 0.42, 0.15, 1, reason),
        (f"MP{prefix}", "p", b, on_low, a, supply, 0.42, lp, 1, reason),
    ]


def flop(reset, supply="VDDP", lp=0.15, prefix="", d="D", clock="CLK", r="R", q="Q", phases=None):
    # positive edge; reset (high) forces Q low through the master NAND and the slave NOR.
    # With phases (CLK complement, CLK) from outside, the flop has no clock inverters of its own.
    def p(name):
        return prefix + name
    k = dict(supply=supply, lp=lp)
    if phases:
        clock_b, clock_i = phases
        rows = []
    else:
        clock_b, clock_i = p("ckb"), p("cki")
        rows = inverter(p("ck0"), clock, clock_b, 0.42, 0.84, "local clock", "local clock", **k)
        rows += inverter(p("ck1"), clock_b, clock_i, 0.42, 0.84, "local clock", "local clock", **k)
    rows += transmission(p("in"), d, p("m"), clock_b, clock_i, "master input", **k)
    if reset:
        rows += inverter(p("rb"), r, p("rb"), 0.42, 0.84, "reset complement", "reset complement", **k)
        rows += gate(p("m"), p("m"), p("rb"), p("mb"), "nand", 0.84, 0.84, "master, reset forces high", "master",
                     **k)
    else:
        rows += inverter(p("m"), p("m"), p("mb"), 0.42, 0.84, "master", "master", **k)
    rows += inverter(p("mf"), p("mb"), p("mf"), 0.42, 0.42, "weak keeper", "weak keeper", **k)
    rows += transmission(p("mk"), p("mf"), p("m"), clock_i, clock_b, "master keeper", **k)
    rows += transmission(p("sl"), p("mb"), p("s"), clock_i, clock_b, "slave input", **k)
    if reset:
        rows += gate(p("s"), p("s"), r, p("sb"), "nor", 0.42, 1.68, "slave, reset forces low", "slave", **k)
    else:
        rows += inverter(p("s"), p("s"), p("sb"), 0.42, 0.84, "slave", "slave", **k)
    rows += inverter(p("sf"), p("sb"), p("sf"), 0.42, 0.42, "weak keeper", "weak keeper", **k)
    rows += transmission(p("sk"), p("sf"), p("s"), clock_b, clock_i, "slave keeper", **k)
    rows += inverter(p("q"), p("s"), q, 0.84, 1.68, "drives a block input", "matches pull-down", **k)
    return rows


def main():
    sys.path.insert(0, HERE)
    for module in ("control_cells", "row_cells"):
        for name, (ports, rows) in importlib.import_module(module).CELLS.items():
            with open(os.path.join(HERE, f"{name}.sch"), "w") as handle:
                handle.write(schematic(ports, rows))


if __name__ == "__main__":
    main()
