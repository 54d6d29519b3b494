"""Leaf cells of the column: the cell pair, precharge, sense amplifier and write driver."""

CELLS = {}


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
