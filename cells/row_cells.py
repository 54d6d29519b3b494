"""Leaf cells of the decoder and the trimmed delay chain."""

CELLS = {}

CELLS["dec_address"] = ([("A", "in"), ("TRUE", "out"), ("COMPLEMENT", "out"), ("VDDP", "io"), ("VSS", "io")], [
    ("M1", "n", "ABAR", "A", "VSS", "VSS", 0.42, 0.15, 1, "input stage: minimum load on A"),
    ("M2", "p", "ABAR", "A", "VDDP", "VDDP", 0.84, 0.15, 1, "twice the n for equal edges"),
    ("M3", "n", "TRUE", "ABAR", "VSS", "VSS", 1, 0.15, 1, "drives a 50 um address line"),
    ("M4", "p", "TRUE", "ABAR", "VDDP", "VDDP", 2, 0.15, 1, "twice the n"),
    ("M5", "n", "COMPLEMENT", "A", "VSS", "VSS", 1, 0.15, 1, "matches the true line's driver"),
    ("M6", "p", "COMPLEMENT", "A", "VDDP", "VDDP", 2, 0.15, 1, "twice the n"),
])

CELLS["dec_inv"] = ([("A", "in"), ("Y", "out"), ("VDDP", "io"), ("VSS", "io")], [
    ("M1", "n", "Y", "A", "VSS", "VSS", 0.42, 0.15, 1, "static pair line: minimum size"),
    ("M2", "p", "Y", "A", "VDDP", "VDDP", 0.84, 0.15, 1, "twice the n"),
])

CELLS["dec_nand3"] = ([("A", "in"), ("B", "in"), ("C", "in"), ("Y", "out"), ("VDDP", "io"), ("VSS", "io")], [
    ("M1", "n", "Y", "A", "N1", "VSS", 1, 0.15, 1, "three in series: about 2.4x the inverter n"),
    ("M2", "n", "N1", "B", "N2", "VSS", 1, 0.15, 1, "as M1"),
    ("M3", "n", "N2", "C", "VSS", "VSS", 1, 0.15, 1, "as M1"),
    ("M4", "p", "Y", "A", "VDDP", "VDDP", 0.84, 0.15, 1, "as the inverter p"),
    ("M5", "p", "Y", "B", "VDDP", "VDDP", 0.84, 0.15, 1, "as M4"),
    ("M6", "p", "Y", "C", "VDDP", "VDDP", 0.84, 0.15, 1, "as M4"),
])

CELLS["dec_select"] = ([("A", "in"), ("BOTH", "in"), ("BLOCK", "in"), ("Y", "out"), ("VDDP", "io"), ("VSS", "io")], [
    ("M1", "n", "YB", "A", "N1", "VSS", 1.68, 0.15, 1, "row select: pulls down the output p's 6 um gate"),
    ("M2", "n", "YB", "BOTH", "N1", "VSS", 1.68, 0.15, 1, "as M1"),
    ("M3", "n", "N1", "BLOCK", "VSS", "VSS", 1.68, 0.15, 1, "block: the idle block's lines stay low as A0 moves"),
    ("M4", "p", "N2", "A", "VDDP", "VDDP", 1.68, 0.15, 1, "two in series"),
    ("M5", "p", "YB", "BOTH", "N2", "VDDP", 1.68, 0.15, 1, "as M4"),
    ("M6", "p", "YB", "BLOCK", "VDDP", "VDDP", 0.84, 0.15, 1, "block off"),
    ("M7", "n", "Y", "YB", "VSS", "VSS", 1, 0.15, 1, "8 drivers on a 25 um line; the fall only deselects"),
    ("M8", "p", "Y", "YB", "VDDP", "VDDP", 6, 0.15, 1, "rise: 8 drivers' 13 um gates settle 100 ps before the word line at sf_cold"),
])
CELLS["dec_wlen_input"] = ([("A", "in"), ("Y", "out"), ("VDDP", "io"), ("VSS", "io")], [
    ("M1", "n", "YB", "A", "VSS", "VSS", 1.26, 0.15, 1, "light load on the control's WLEN gate"),
    ("M2", "p", "YB", "A", "VDDP", "VDDP", 2.52, 0.15, 1, "twice the n"),
    ("M3", "n", "Y", "YB", "VSS", "VSS", 4, 0.15, 1, "sharp edges into the rise delay and the early line"),
    ("M4", "p", "Y", "YB", "VDDP", "VDDP", 8, 0.15, 1, "twice the n"),
])

CELLS["dec_mux_replica"] = ([("DIRECT", "in"), ("OUT", "out"), ("VDDP", "io"), ("VSS", "io")], [
    ("M1", "n", "PICKB", "VSS", "N1", "VSS", 1.26, 0.15, 1, "copy of chain_mux with its bit at 0"),
    ("M2", "n", "N1", "VSS", "VSS", "VSS", 1.26, 0.15, 1, "as M1"),
    ("M3", "p", "PICKB", "VSS", "VDDP", "VDDP", 1.26, 0.15, 1, "as chain_mux"),
    ("M4", "p", "PICKB", "VSS", "VDDP", "VDDP", 1.26, 0.15, 1, "as chain_mux"),
    ("M5", "n", "PASSB", "VDDP", "N2", "VSS", 1.26, 0.15, 1, "bypass branch as in the chain"),
    ("M6", "n", "N2", "DIRECT", "VSS", "VSS", 1.26, 0.15, 1, "as M5"),
    ("M7", "p", "PASSB", "DIRECT", "VDDP", "VDDP", 1.26, 0.15, 1, "as chain_mux"),
    ("M8", "p", "PASSB", "VDDP", "VDDP", "VDDP", 1.26, 0.15, 1, "as chain_mux"),
    ("M9", "n", "OUT", "PICKB", "N3", "VSS", 0.42, 0.15, 1, "output NAND, small n: little charge at N3 on the bypass path"),
    ("M10", "n", "N3", "PASSB", "VSS", "VSS", 0.42, 0.15, 1, "as M9"),
    ("M11", "p", "OUT", "PICKB", "VDDP", "VDDP", 1.68, 0.15, 1, "as chain_mux"),
    ("M12", "p", "OUT", "PASSB", "VDDP", "VDDP", 1.68, 0.15, 1, "as M11"),
    ("M13", "p", "VDDP", "OUT", "VDDP", "VDDP", 0.42, 0.15, 1, "light dummy load: trims code 0 below the shortest pulse"),
    ("M14", "n", "VSS", "OUT", "VSS", "VSS", 0.42, 0.15, 1, "as M13"),
])

CELLS["dec_block_driver"] = ([("A", "in"), ("BLOCK", "in"), ("Y", "out"), ("VDDP", "io"), ("VSS", "io")], [
    ("M1", "n", "YB", "A", "N1", "VSS", 4, 0.15, 1, "A next to the output: edges start at once"),
    ("M2", "n", "N1", "BLOCK", "VSS", "VSS", 4, 0.15, 1, "block select, settled before WLEN"),
    ("M3", "p", "YB", "A", "VDDP", "VDDP", 4, 0.15, 1, "rise as the stack's fall"),
    ("M4", "p", "YB", "BLOCK", "VDDP", "VDDP", 2, 0.15, 1, "holds an idle block off"),
    ("M5", "n", "Y", "YB", "VSS", "VSS", 8, 0.15, 1, "four pair gates on 25 um of met2: edges near 25 ps"),
    ("M6", "p", "Y", "YB", "VDDP", "VDDP", 16, 0.15, 1, "twice the n"),
])
CELLS["dec_pair_gate"] = ([("PAIR", "in"), ("EARLY", "in"), ("LATE", "in"), ("Y", "out"), ("VDDP", "io"), ("VSS", "io")], [
    ("M1", "n", "Y", "EARLY", "N1", "VSS", 4, 0.15, 1, "EARLY next to the output: the pulse ends without charging N1"),
    ("M2", "n", "N1", "LATE", "N2", "VSS", 4, 0.15, 1, "LATE starts the pulse; two drivers' inputs, 31 fF"),
    ("M3", "n", "N2", "PAIR", "VSS", "VSS", 4, 0.15, 1, "static pair select"),
    ("M4", "p", "Y", "LATE", "VDDP", "VDDP", 3, 0.15, 1, "LATE p, as PAIR's"),
    ("M5", "p", "Y", "EARLY", "VDDP", "VDDP", 4, 0.15, 1, "ends the pulse"),
    ("M6", "p", "Y", "PAIR", "VDDP", "VDDP", 3, 0.15, 1, "static pair select"),
])
CELLS["dec_wl_driver"] = ([("PAIRB", "in"), ("SELECT", "in"), ("CLAMP", "in"), ("WL", "out"), ("VDDP", "io"), ("VSS", "io")], [
    ("M1", "n", "PAIR", "PAIRB", "VSS", "VSS", 4, 0.15, 1, "fan-out 3 into the NAND: passes short pulses"),
    ("M2", "p", "PAIR", "PAIRB", "VDDP", "VDDP", 8, 0.15, 1, "twice the n"),
    ("M3", "n", "WLB", "PAIR", "N1", "VSS", 12, 0.15, 1, "pair next to the output, select static"),
    ("M4", "n", "N1", "SELECT", "VSS", "VSS", 12, 0.15, 1, "two in series: a sharp WLB fall"),
    ("M5", "p", "WLB", "PAIR", "VDDP", "VDDP", 20, 0.15, 1, "WL fall delay equal to its rise"),
    ("M6", "p", "WLB", "SELECT", "VDDP", "VDDP", 1, 0.15, 1, "only holds an unselected row off"),
    ("M7", "n", "WL", "WLB", "VSS", "VSS", 10, 0.15, 1, "WL below 0.3 V soon after WLEN falls"),
    ("M8", "p", "WL", "WLB", "VDDP", "VDDP", 40, 0.15, 1, "far-column rise near 30 ps, self-loaded beyond"),
    ("M9", "n", "WL", "CLAMP", "VSS", "VSS", 0.42, 0.15, 1, "clamp, gate on VDD: sinks the floating driver's leakage"),
])

CELLS["chain_unit"] = ([("IN", "in"), ("OUT", "out"), ("VDDP", "io"), ("VSS", "io")], [
    ("M1", "p", "SLOW", "IN", "VDDP", "VDDP", 1.26, 0.15, 1, "resets SLOW quickly"),
    ("M2", "n", "SLOW", "IN", "LEG", "VSS", 1.26, 0.15, 1, "switch, input load as a mux input"),
    ("M3", "n", "LEG", "VDDP", "MID1", "VSS", 0.42, 0.4, 1, "access replica"),
    ("M4", "n", "MID1", "VDDP", "VSS", "VSS", 0.42, 0.15, 1, "pull-down replica"),
    ("M5", "n", "LEG", "VDDP", "MID2", "VSS", 0.42, 0.4, 1, "second leg"),
    ("M6", "n", "MID2", "VDDP", "VSS", "VSS", 0.42, 0.15, 1, "as M4"),
    ("M9", "n", "LEG", "VDDP", "MID3", "VSS", 0.42, 0.4, 1, "three legs: about 100 mV of split a unit on the drawn bitline"),
    ("M10", "n", "MID3", "VDDP", "VSS", "VSS", 0.42, 0.15, 1, "as M4"),
    ("M7", "n", "OUT", "SLOW", "N3", "VSS", 0.42, 0.15, 1, "restoring NAND, one input high: edges as a mux output"),
    ("M8", "n", "N3", "VDDP", "VSS", "VSS", 0.42, 0.15, 1, "as M7, gate high"),
    ("M13", "p", "OUT", "SLOW", "VDDP", "VDDP", 1.68, 0.15, 1, "restoring p, as the mux output"),
    ("M14", "p", "OUT", "VDDP", "VDDP", "VDDP", 1.68, 0.15, 1, "gate high, drain load as the mux"),
    ("M11", "n", "VSS", "OUT", "VSS", "VSS", 1.26, 0.15, 1, "dummy gate: each chain node drives two inputs"),
    ("M12", "p", "VDDP", "OUT", "VDDP", "VDDP", 1.26, 0.15, 1, "as M11"),
    ("C1", "mim", "SLOW", "VSS", 1, 1, "MIM as on the bitline: tracks its capacitance"),
])

CELLS["chain_mux"] = ([("DELAYED", "in"), ("DIRECT", "in"), ("SELECT", "in"), ("SELECTB", "in"), ("OUT", "out"), ("VDDP", "io"), ("VSS", "io")], [
    ("M1", "n", "PICKB", "SELECT", "N1", "VSS", 1.26, 0.15, 1, "select next to the output, so both branches load alike"),
    ("M2", "n", "N1", "DELAYED", "VSS", "VSS", 1.26, 0.15, 1, "two in series"),
    ("M3", "p", "PICKB", "DELAYED", "VDDP", "VDDP", 1.26, 0.15, 1, "restores between accesses"),
    ("M4", "p", "PICKB", "SELECT", "VDDP", "VDDP", 1.26, 0.15, 1, "as M3"),
    ("M5", "n", "PASSB", "SELECTB", "N2", "VSS", 1.26, 0.15, 1, "bypass branch, a copy of the delayed one"),
    ("M6", "n", "N2", "DIRECT", "VSS", "VSS", 1.26, 0.15, 1, "as M2"),
    ("M7", "p", "PASSB", "DIRECT", "VDDP", "VDDP", 1.26, 0.15, 1, "as M3"),
    ("M8", "p", "PASSB", "SELECTB", "VDDP", "VDDP", 1.26, 0.15, 1, "as M3"),
    ("M9", "n", "OUT", "PICKB", "N3", "VSS", 0.42, 0.15, 1, "output NAND, small n: little charge at N3 on the bypass path"),
    ("M10", "n", "N3", "PASSB", "VSS", "VSS", 0.42, 0.15, 1, "as M9"),
    ("M11", "p", "OUT", "PICKB", "VDDP", "VDDP", 1.68, 0.15, 1, "parallel: same rise from either branch"),
    ("M12", "p", "OUT", "PASSB", "VDDP", "VDDP", 1.68, 0.15, 1, "as M11"),
])

CELLS["chain_inv"] = ([("A", "in"), ("Y", "out"), ("VDDP", "io"), ("VSS", "io")], [
    ("M1", "n", "Y", "A", "VSS", "VSS", 0.42, 0.15, 1, "minimum size"),
    ("M2", "p", "Y", "A", "VDDP", "VDDP", 0.84, 0.15, 1, "twice the n"),
])

CELLS["chain_driver"] = ([("A", "in"), ("Y", "out"), ("VDDP", "io"), ("VSS", "io")], [
    ("M1", "n", "Y", "A", "VSS", "VSS", 1, 0.15, 1, "drives the SAE buffer"),
    ("M2", "p", "Y", "A", "VDDP", "VDDP", 2, 0.15, 1, "twice the n"),
])

CELLS["chain_sae_stage"] = ([("A", "in"), ("Y", "out"), ("VDDP", "io"), ("VSS", "io")], [
    ("M1", "n", "Y", "A", "VSS", "VSS", 0.42, 0.15, 1, "logic delay, tracks the decoder"),
    ("M2", "p", "Y", "A", "VDDP", "VDDP", 0.84, 0.15, 1, "twice the n"),
    ("M3", "n", "VSS", "Y", "VSS", "VSS", 0.84, 0.15, 1, "gate load: fan-out of 3"),
    ("M4", "p", "VDDP", "Y", "VDDP", "VDDP", 1.68, 0.15, 1, "as M3"),
])
