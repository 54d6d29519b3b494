"""Leaf cells of the control, the output bits and the power-down header."""

from typeset import flop, gate, inverter, transmission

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
# The control's clock tree gives every flop both phases, so the flops have no clock inverters.
CELLS["ctl_dff"] = ([("D", "in"), ("CKB", "in"), ("CKI", "in"), ("Q", "out"), ("VDDP", "io"), ("VSS", "io")],
                    flop(False, phases=("CKB", "CKI")))
CELLS["ctl_dffr"] = ([("D", "in"), ("CKB", "in"), ("CKI", "in"), ("R", "in"), ("Q", "out"), ("VDDP", "io"),
                      ("VSS", "io")], flop(True, phases=("CKB", "CKI")))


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
