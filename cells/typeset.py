#!/usr/bin/env python3
"""Types out the xschem schematics of the control, io and header leaf cells from the tables below.

The .sch files it writes are generated: edit a table here and rerun `python3 cells/typeset.py`.
Devices are connected by net labels; each carries its junction areas and a short reason.
"""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
STEP_X, STEP_Y, COLUMNS = 320, 200, 4


def junctions(width, fingers):
    # shared drains between fingers, 0.29 um of diffusion past the gate
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return (drains * finger * 0.29, 2 * drains * (finger + 0.29),
            sources * finger * 0.29, 2 * sources * (finger + 0.29))


def capacitor(x, y, row):
    name, _, top, bottom, body, model, reason = row
    return [
        f"C {{sky130_fd_pr/vpp_cap.sym}} {x} {y} 0 0 {{name={name} model={model} mult=1 spiceprefix=X}}",
        f"C {{devices/lab_pin.sym}} {x} {y - 30} 0 1 {{name=l_{name}_t lab={top}}}",
        f"C {{devices/lab_pin.sym}} {x} {y + 30} 0 1 {{name=l_{name}_u lab={bottom}}}",
        f"C {{devices/lab_pin.sym}} {x - 20} {y + 10} 0 0 {{name=l_{name}_b lab={body}}}",
        f"T {{{reason}}} {x + 30} {y + 40} 0 0 0.15 0.15 {{}}",
    ]


def device(index, row):
    x = 200 + (index % COLUMNS) * STEP_X
    y = 100 + (index // COLUMNS) * STEP_Y
    if row[1] == "vpp":
        return capacitor(x, y, row)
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


PORTS_2 = [("A", "in"), ("Y", "out"), ("VDDP", "io"), ("VSS", "io")]
CELLS = {}

# GATES
CELLS["ctl_inv1"] = (PORTS_2, inverter("", "A", "Y", 0.42, 0.84, "minimum", "matches pull-down"))
CELLS["ctl_inv4"] = (PORTS_2, inverter("", "A", "Y", 1.68, 3.36, "fanout 4", "matches pull-down", fn=2, fp=2))
CELLS["ctl_inv16"] = (PORTS_2, inverter("", "A", "Y", 6.72, 13.44, "drives a 16-column line",
                                        "matches pull-down", fn=4, fp=8))
CELLS["ctl_nand2"] = ([("A", "in"), ("B", "in"), ("Y", "out"), ("VDDP", "io"), ("VSS", "io")],
                      gate("", "A", "B", "Y", "nand", 0.84, 0.84, "stack of two", "single pull-up"))
CELLS["ctl_nor2"] = ([("A", "in"), ("B", "in"), ("Y", "out"), ("VDDP", "io"), ("VSS", "io")],
                     gate("", "A", "B", "Y", "nor", 0.42, 1.68, "single pull-down", "stack of two"))
CELLS["ctl_nand3"] = ([("A", "in"), ("B", "in"), ("C", "in"), ("Y", "out"), ("VDDP", "io"), ("VSS", "io")], [
    ("MNa", "n", "Y", "A", "xa", "VSS", 1.26, 0.15, 1, "stack of three"),
    ("MNb", "n", "xa", "B", "xb", "VSS", 1.26, 0.15, 1, "stack of three"),
    ("MNc", "n", "xb", "C", "VSS", "VSS", 1.26, 0.15, 1, "stack of three"),
    ("MPa", "p", "Y", "A", "VDDP", "VDDP", 0.84, 0.15, 1, "single pull-up"),
    ("MPb", "p", "Y", "B", "VDDP", "VDDP", 0.84, 0.15, 1, "single pull-up"),
    ("MPc", "p", "Y", "C", "VDDP", "VDDP", 0.84, 0.15, 1, "single pull-up"),
])

# FLIP-FLOPS
def flop(reset, supply="VDDP", lp=0.15, prefix="", d="D", clock="CLK", r="R", q="Q"):
    # positive edge; reset (high) forces Q low through the master NAND and the slave NOR
    def p(name):
        return prefix + name
    k = dict(supply=supply, lp=lp)
    rows = inverter(p("ck0"), clock, p("ckb"), 0.42, 0.84, "local clock", "local clock", **k)
    rows += inverter(p("ck1"), p("ckb"), p("cki"), 0.42, 0.84, "local clock", "local clock", **k)
    rows += transmission(p("in"), d, p("m"), p("ckb"), p("cki"), "master input", **k)
    if reset:
        rows += inverter(p("rb"), r, p("rb"), 0.42, 0.84, "reset complement", "reset complement", **k)
        rows += gate(p("m"), p("m"), p("rb"), p("mb"), "nand", 0.84, 0.84, "master, reset forces high", "master",
                     **k)
    else:
        rows += inverter(p("m"), p("m"), p("mb"), 0.42, 0.84, "master", "master", **k)
    rows += inverter(p("mf"), p("mb"), p("mf"), 0.42, 0.42, "weak keeper", "weak keeper", **k)
    rows += transmission(p("mk"), p("mf"), p("m"), p("cki"), p("ckb"), "master keeper", **k)
    rows += transmission(p("sl"), p("mb"), p("s"), p("cki"), p("ckb"), "slave input", **k)
    if reset:
        rows += gate(p("s"), p("s"), r, p("sb"), "nor", 0.42, 1.68, "slave, reset forces low", "slave", **k)
    else:
        rows += inverter(p("s"), p("s"), p("sb"), 0.42, 0.84, "slave", "slave", **k)
    rows += inverter(p("sf"), p("sb"), p("sf"), 0.42, 0.42, "weak keeper", "weak keeper", **k)
    rows += transmission(p("sk"), p("sf"), p("s"), p("ckb"), p("cki"), "slave keeper", **k)
    rows += inverter(p("q"), p("s"), q, 0.84, 1.68, "drives a block input", "matches pull-down", **k)
    return rows


CELLS["ctl_dff"] = ([("D", "in"), ("CLK", "in"), ("Q", "out"), ("VDDP", "io"), ("VSS", "io")], flop(False))
CELLS["ctl_dffr"] = ([("D", "in"), ("CLK", "in"), ("R", "in"), ("Q", "out"), ("VDDP", "io"), ("VSS", "io")],
                     flop(True))


# WRITE TIMER
def write_timer():
    rows = []
    node = "A"
    for stage in range(4):
        out = f"t{stage}"
        if stage % 2 == 0:
            rows += inverter(f"t{stage}", node, out, 0.42, 0.84, "long: slow fall sets the pulse",
                             "fast reset", ln=2.5)
        else:
            rows += inverter(f"t{stage}", node, out, 0.84, 1.0, "fast reset",
                             "long: slow rise sets the pulse", lp=1.5)
        node = out
    rows += inverter("o1", node, "ob", 0.42, 0.84, "squares the edge", "squares the edge")
    rows += inverter("o2", "ob", "Y", 0.84, 1.68, "drives the control gates", "matches pull-down")
    return rows


CELLS["ctl_wtimer"] = (PORTS_2, write_timer())


# OUTPUT BIT
def output_bit():
    rows = inverter("set", "SOB", "set", 0.84, 0.42, "low threshold: ignores the latch's common dip",
                    "weak, sets the low threshold")
    rows += inverter("clr", "SO", "clr", 0.84, 0.42, "low threshold: ignores the latch's common dip",
                     "weak, sets the low threshold")
    # net names are case-blind in SPICE, so the latch nodes must not be called q
    rows += gate("lq", "clr", "heldb", "held", "nor", 0.42, 1.68, "latch", "stack of two")
    rows += gate("lb", "set", "held", "heldb", "nor", 0.42, 1.68, "latch", "stack of two")
    rows += inverter("d1", "held", "qd", 0.42, 0.84, "isolates the latch", "matches pull-down")
    rows += inverter("d2", "qd", "Q", 1.68, 3.36, "20 fF pin load", "matches pull-down", fn=2, fp=2)
    return rows


CELLS["io_bit"] = ([("SO", "in"), ("SOB", "in"), ("Q", "out"), ("VDDP", "io"), ("VSS", "io")], output_bit())


# HEADER
def header():
    # every PMOS on VDD is 0.25 um long: a minimum-length one leaks a thousand times more at ff_hot
    a = dict(supply="VDD", lp=0.25)
    rows = inverter("pdb", "PD", "pdb", 0.42, 0.84, "power-down complement", "always on", **a)
    rows += flop(True, prefix="f", d="PD", clock="CLK", r="pdb", q="pdq", **a)
    rows += inverter("pdqb", "pdq", "pdqb", 0.42, 0.84, "always on", "always on", **a)
    rows += inverter("g1a", "pdq", "g1b", 0.42, 0.84, "always on", "always on", **a)
    rows += inverter("g1", "g1b", "g1", 0.84, 1.68, "drives the first header", "always on", **a)
    rows.append(("MPh1", "p", "VDDP", "g1", "VDD", "VDD", 16.0, 0.25, 4,
                 "first step: bounds the inrush into VDDP"))
    rows += inverter("sns", "VDDP", "vlow", 0.42, 1.0, "weak: trips with VDDP near 1 V",
                     "strong: raises the trip point", **a)
    rows += inverter("ok", "vlow", "ok", 0.42, 0.84, "always on", "always on", **a)
    rows += gate("on", "pdq", "off", "on", "nor", 0.42, 1.68, "second step latch", "always on", **a)
    rows += gate("off", "ok", "on", "off", "nor", 0.42, 1.68, "second step latch", "always on", **a)
    rows += inverter("g2a", "on", "g2b", 0.42, 0.84, "always on", "always on", **a)
    rows += inverter("g2b", "g2b", "g2c", 1.68, 3.36, "taper", "taper", fn=2, fp=2, **a)
    rows += inverter("g2", "g2c", "g2", 6.72, 13.44, "drives 120 um of header gate", "taper", fn=4, fp=8, **a)
    rows.append(("MPh2", "p", "VDDP", "g2", "VDD", "VDD", 120.0, 0.25, 30,
                 "second step: 15 ohm against the periphery's peak current"))
    rows += inverter("r1", "on", "r1", 0.42, 0.84, "ready delay", "always on", ln=1.0, **a)
    rows += inverter("r2", "r1", "rdy", 0.42, 0.84, "ready delay", "always on", **a)
    rows += inverter("c1", "CLK", "clkb", 0.42, 0.84, "release clock", "always on", **a)
    rows += inverter("c2", "clkb", "clkd", 0.42, 0.84, "release clock", "always on", **a)
    rows += transmission("rl", "rdy", "x", "clkd", "clkb", "releases while CLK is high", **a)
    rows += gate("xb", "x", "pdqb", "xb", "nand", 0.84, 0.84, "power-down forces reset", "always on", **a)
    rows += inverter("xk", "xb", "xk", 0.42, 0.42, "weak keeper", "weak keeper", **a)
    rows += transmission("xt", "xk", "x", "clkb", "clkd", "keeper while CLK is low", **a)
    rows += inverter("rst", "xb", "RSTB", 0.84, 1.68, "drives the control reset", "always on", **a)
    rows += inverter("cl1", "xb", "clb", 0.42, 0.84, "always on", "always on", **a)
    rows += inverter("cl2", "clb", "CLAMP", 1.68, 3.36, "drives 16 clamp gates", "always on", fn=2, fp=2, **a)
    return rows


CELLS["header"] = ([("PD", "in"), ("CLK", "in"), ("RSTB", "out"), ("CLAMP", "out"), ("VDD", "io"),
                    ("VDDP", "io"), ("VSS", "io")], header())


# COLUMN CELLS
def cell_pair():
    rows = []
    ratio = (0.42 / 0.15) / (0.42 / 0.40)
    for cell in (0, 1):
        q, qb, wl = f"Q{cell}", f"QB{cell}", f"WL{cell}"
        rows += [
            (f"MA{cell}", "n", "BL", wl, q, "VSS", 0.42, 0.40, 1, "access: longer than minimum, sets the cell current"),
            (f"MAB{cell}", "n", "BLB", wl, qb, "VSS", 0.42, 0.40, 1, "access: matches MA"),
            (f"MN{cell}", "n", q, qb, "VSS", "VSS", 0.42, 0.15, 1, f"pull-down: cell ratio {ratio:.2f}"),
            (f"MNB{cell}", "n", qb, q, "VSS", "VSS", 0.42, 0.15, 1, f"pull-down: cell ratio {ratio:.2f}"),
            (f"MP{cell}", "p", q, qb, "VDD", "VDD", 0.42, 0.50, 1, "pull-up: weak for writes, L 0.50 for leakage"),
            (f"MPB{cell}", "p", qb, q, "VDD", "VDD", 0.42, 0.50, 1, "pull-up: matches MP"),
        ]
    rows += [
        ("MT", "n", "Q0", "CTRL", "Q1", "VSS", 1.68, 0.15, 1, "tie: 4x the pull-down's W/L for the dependable ratio"),
        ("MTB", "n", "QB0", "CTRL", "QB1", "VSS", 1.68, 0.15, 1, "tie: matches MT"),
    ]
    return rows


CELLS["bitpair"] = ([("BL", "io"), ("BLB", "io"), ("WL0", "in"), ("WL1", "in"), ("CTRL", "in"), ("VDD", "io"),
                     ("VSS", "io")], cell_pair())

CELLS["precharge"] = ([("BL", "io"), ("BLB", "io"), ("PREB", "in"), ("VDDP", "io")], [
    ("MPL", "p", "BL", "PREB", "VDDP", "VDDP", 0.84, 0.15, 1,
     "precharge: restores a write swing well inside 4 ns at ss_cold"),
    ("MPR", "p", "BLB", "PREB", "VDDP", "VDDP", 0.84, 0.15, 1, "matches MPL"),
    ("MEQ", "p", "BL", "PREB", "BLB", "VDDP", 0.42, 0.15, 1, "equaliser: evens out the two precharge devices"),
])


def sense_latch():
    rows = [
        ("MTAIL", "n", "TAIL", "SAE", "VSS", "VSS", 2.0, 0.15, 1, "tail: resolves 100 mV well inside 0.3 ns at ss_cold"),
        ("MIL", "n", "XL", "BL", "TAIL", "VSS", 4.0, 0.50, 1, "input: long and wide for a low offset"),
        ("MIR", "n", "XR", "BLB", "TAIL", "VSS", 4.0, 0.50, 1, "input: matches MIL"),
        ("MNL", "n", "SOB", "SO", "XL", "VSS", 2.0, 0.30, 1, "latch: long for a low offset"),
        ("MNR", "n", "SO", "SOB", "XR", "VSS", 2.0, 0.30, 1, "latch: matches MNL"),
        ("MPL", "p", "SOB", "SO", "VDDP", "VDDP", 1.68, 0.30, 1, "latch: holds the high side"),
        ("MPR", "p", "SO", "SOB", "VDDP", "VDDP", 1.68, 0.30, 1, "latch: matches MPL"),
        ("MRL", "p", "SOB", "SAE", "VDDP", "VDDP", 0.42, 0.15, 1, "reset: output high"),
        ("MRR", "p", "SO", "SAE", "VDDP", "VDDP", 0.42, 0.15, 1, "reset: output high"),
        ("MXL", "p", "XL", "SAE", "VDDP", "VDDP", 0.42, 0.15, 1, "reset: clears the input pair's drains"),
        ("MXR", "p", "XR", "SAE", "VDDP", "VDDP", 0.42, 0.15, 1, "reset: matches MXL"),
        ("MPM", "p", "PLATE", "MRS", "VDDP", "VDDP", 0.42, 0.15, 1, "plate driver: steps the plate on MRS"),
        ("MNM", "n", "PLATE", "MRS", "VSS", "VSS", 0.42, 0.15, 1, "plate driver"),
    ]
    for index in range(3):
        rows.append((f"CM{index}", "vpp", "PLATE", "BL", "VSS", "cap_vpp_01p8x01p8_m1m2_noshield",
                     "margin-read: three of 0.78 fF against the 53 fF bitline"))
        rows.append((f"CD{index}", "vpp", "VDDP", "BLB", "VSS", "cap_vpp_01p8x01p8_m1m2_noshield",
                     "dummy: gives BLB the same load"))
    return rows


CELLS["sense_amp"] = ([("BL", "io"), ("BLB", "io"), ("SAE", "in"), ("MRS", "in"), ("SO", "out"), ("SOB", "out"),
                       ("VDDP", "io"), ("VSS", "io")], sense_latch())

CELLS["write_driver"] = ([("BL", "io"), ("BLB", "io"), ("WEN", "in"), ("D", "in"), ("VDDP", "io"), ("VSS", "io")], [
    ("MWL", "n", "BL", "WEN", "NL", "VSS", 1.5, 0.15, 1, "write: flips a high-speed pair well inside 1 ns at sf_cold"),
    ("MDL", "n", "NL", "DB", "VSS", "VSS", 1.5, 0.15, 1, "in series with MWL"),
    ("MWR", "n", "BLB", "WEN", "NR", "VSS", 1.5, 0.15, 1, "matches MWL"),
    ("MDR", "n", "NR", "D", "VSS", "VSS", 1.5, 0.15, 1, "matches MDL"),
    ("MPD", "p", "DB", "D", "VDDP", "VDDP", 0.84, 0.15, 1, "data inverter"),
    ("MND", "n", "DB", "D", "VSS", "VSS", 0.42, 0.15, 1, "data inverter"),
])


def main():
    for name, (ports, rows) in CELLS.items():
        with open(os.path.join(HERE, f"{name}.sch"), "w") as handle:
            handle.write(schematic(ports, rows))


if __name__ == "__main__":
    main()
