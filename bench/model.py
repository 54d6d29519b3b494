#!/usr/bin/env python3
"""Read-path model bench: block runs at the corner, the trim search around the model, a transistor read."""

import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import margin_post  # noqa: E402
import records  # noqa: E402

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
BUFFERS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__buf_8",
           "sky130_fd_sc_hd__inv_1"]
SUPPLY_FLOOR = 0.9  # least VDDP over VDD in the column run
VERILATOR_FLAGS = ["--binary", "--timing", "--no-sched-zero-delay", "--timescale", "1ns/1ps", "-j", "1"]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class BenchError(Exception):
    pass


# DECKS

def kit_subcircuits(names, path=KIT_CELLS):
    wanted = set(names)
    found, keep, lines = set(), False, []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in wanted:
                keep = True
                found.add(words[1])
            if keep:
                lines.append(line.rstrip("\n"))
                if words and words[0].lower() == ".ends":
                    keep = False
    missing = wanted - found
    if missing:
        raise BenchError(f"the kit's cell library lacks {sorted(missing)}")
    return "\n".join(lines) + "\n"


def compose(body_path, folder, name, extra=""):
    """Writes a run deck: the body's title, the corner, the cells, the kit's buffers, then the body."""
    with open(body_path) as handle:
        body = handle.read().splitlines()
    deck = [body[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {os.path.join(folder, 'buffers.spice')}",
            extra] + body[1:]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path


def simulate(deck, folder, name):
    log = os.path.join(folder, f"{name}.log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    start = time.monotonic()
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    print(f"model: the {name} run took {time.monotonic() - start:.0f} s", file=sys.stderr)
    with open(log, errors="replace") as handle:
        text = handle.read()
    # A failed measure is left at MISSING and caught by the records that use it.
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) and "measure" not in line]
    if status != 0 or errors:
        raise BenchError(f"ngspice failed on {name} (exit {status}): {' / '.join(errors[:3])}")
    # The header and the cells start from initial conditions, which hold only in a true operating point.
    if "Transient op finished" in text:
        raise BenchError(f"the {name} run found its operating point only by the transient fallback")
    return records.parse(text.splitlines())


# ARRAY LOADS
# The rows deck drives the array's lines into a copy of what the sixteen columns hang on them: each
# column's extracted capacitance on the line (coupling taken to ground) and the devices it gates,
# with source, drain and body at their own rail, so that every gate inverts fully once on.

def column_subcircuit(netlist_path, name="column"):
    lines, inside = [], False
    with open(netlist_path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
                inside = True
                ports = words[2:]
                continue
            if inside and words[0].lower() == ".ends":
                return ports, lines
            if inside:
                if words[0] == "+":
                    if not lines:
                        ports += words[1:]
                    else:
                        lines[-1] += words[1:]
                else:
                    lines.append(words)
    raise BenchError(f"no subcircuit {name} in {netlist_path}")


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    if not match:
        raise BenchError(f"unreadable capacitor value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def port_load(devices, port):
    """Capacitance on a port and the transistors that it gates, from the extracted column."""
    capacitance, gates = 0.0, []
    for words in devices:
        if words[0][0] in "Cc" and port in words[1:3]:
            capacitance += parse_value(words[3])
        elif words[0][0] in "Xx" and len(words) > 5 and words[2] == port:
            model = words[5]
            if "nfet" in model:
                rail = "VSS"
            elif "pfet" in model:
                rail = "VDDP"
            else:
                continue
            gates.append((model, rail, " ".join(words[6:])))
    if capacitance <= 0.0 and not gates:
        raise BenchError(f"the extracted column has nothing on {port}")
    return capacitance, gates


def load_subcircuit(name, capacitance, gates):
    lines = [f".subckt {name} LINE VDDP VSS", f"cwire LINE VSS {capacitance:.6g}"]
    for index, (model, rail, parameters) in enumerate(gates):
        lines.append(f"xgate{index} {rail} LINE {rail} {rail} {model} {parameters}")
    lines.append(".ends")
    return lines


def array_loads(netlist_path, segment_ohm):
    """column_loads WL0 WL1 SAE PREB VDDP VSS: the array's load on two word lines of pair 0, SAE and PREB."""
    _, devices = column_subcircuit(netlist_path)
    lines = []
    for port in ("WL0", "WL1", "SAE", "PREB"):
        lines += load_subcircuit(f"load_{port.lower()}", *port_load(devices, port))
    lines.append(".subckt column_loads WL0 WL1 SAE PREB VDDP VSS")
    for line in ("WL0", "WL1"):
        previous = line
        for column in range(16):
            node = f"{line.lower()}_col{column}"
            lines.append(f"r{line.lower()}_{column} {previous} {node} {segment_ohm}")
            lines.append(f"x{line.lower()}_{column} {node} VDDP VSS load_{line.lower()}")
            previous = node
    for line in ("SAE", "PREB"):
        for column in range(16):
            lines.append(f"x{line.lower()}_{column} {line} VDDP VSS load_{line.lower()}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# BLOCK FIGURES

def mean(values):
    values = list(values)
    return sum(values) / len(values)


def column_figures(found):
    """Slopes (mV/ns), onset, resolve law and output delay (ns) from the column deck."""
    figures = {}
    for mode, name in enumerate(("normal", "fast", "dependable")):
        supply = records.need(found, f"m{mode}_vddp")
        if supply < SUPPLY_FLOOR:
            raise BenchError(f"{name} mode: VDDP fell to {supply:.3g} of VDD, so the header is not on")

        def pick(read, what):
            return records.need(found, f"m{mode}_r{read}_{what}")
        short_split = mean(pick(read, "split") for read in (0, 1))
        long_split = mean(pick(read, "split") for read in (2, 3))
        short_width = mean(pick(read, "width") for read in (0, 1))
        long_width = mean(pick(read, "width") for read in (2, 3))
        if not 0.0 < short_split < long_split or not 0.0 < short_width < long_width:
            raise BenchError(f"{name} mode: splits {short_split:.4g}, {long_split:.4g} V "
                             f"for widths {short_width:.4g}, {long_width:.4g} s do not grow")
        slope = (long_split - short_split) / (long_width - short_width)
        figures[f"slope_{name}_mv_ns"] = slope * 1e-6
        if mode == 0:
            figures["onset_ns"] = (short_width - short_split / slope) * 1e9
            short_resolve = mean(pick(read, "resolve") for read in (0, 1))
            long_resolve = mean(pick(read, "resolve") for read in (2, 3))
            figures["split_ref_mv"] = long_split * 1e3
            figures["resolve_ns"] = long_resolve * 1e9
            figures["resolve_tau_ns"] = (short_resolve - long_resolve) / math.log(long_split / short_split) * 1e9
            # Q's slower edge, since the access ends with the word's last bit
            figures["output_ns"] = max(pick(read, "output") for read in (1, 2, 3)) * 1e9
    return figures


def rows_figures(found):
    """Clock to word line, the width of each code and word line to SAE (ns) from the rows deck."""
    decode, sae, figures = [], [], {}
    for code in range(8):
        clock = records.need(found, f"clk_c{code}")
        rise = records.need(found, f"rise_c{code}")
        fall = records.need(found, f"fall_c{code}")
        if rise < 0 and fall < 0:
            figures[f"pulse_c{code}_ns"] = 0.0  # no pulse reached the far column
            continue
        if not clock < rise < fall:
            raise BenchError(f"code {code}: word line at {rise:.4g} to {fall:.4g} s after CLK at {clock:.4g} s")
        figures[f"pulse_c{code}_ns"] = (fall - rise) * 1e9
        decode.append(rise - clock)
        sae.append(records.need(found, f"sae_c{code}") - fall)
    # With no word line at any code the search can only fail, and with SAE missing after a word
    # line the access ends outside the cycle: either way the access time is unknown.
    if decode and min(sae) > 0:
        figures["decode_ns"] = mean(decode) * 1e9
        figures["sae_ns"] = mean(sae) * 1e9
    return figures


# MODEL

def parameter_file(block):
    timed = "decode_ns" in block
    pulses = ", ".join(f"{block[f'pulse_c{code}_ns']:.6f}" for code in range(8))
    offsets = ", ".join([f"{block['trip_mv']:.4f}"] * 16)
    lines = [
        f"localparam real T_DECODE_NS = {block['decode_ns'] if timed else 0.0:.6f};",
        f"localparam real PULSE_NS [8] = '{{{pulses}}};",
        f"localparam real ONSET_NS = {block['onset_ns']:.6f};",
        f"localparam real SLOPE_NORMAL_MV_NS = {block['slope_normal_mv_ns']:.4f};",
        f"localparam real SLOPE_FAST_MV_NS = {block['slope_fast_mv_ns']:.4f};",
        f"localparam real SLOPE_DEPENDABLE_MV_NS = {block['slope_dependable_mv_ns']:.4f};",
        f"localparam real T_SAE_NS = {block['sae_ns'] if timed else 0.0:.6f};",
        f"localparam real RESOLVE_NS = {block['resolve_ns']:.6f};",
        f"localparam real RESOLVE_TAU_NS = {block['resolve_tau_ns']:.6f};",
        f"localparam real SPLIT_REF_MV = {block['split_ref_mv']:.4f};",
        f"localparam real T_OUTPUT_NS = {block['output_ns']:.6f};",
        f"localparam real MR_OFFSET_MV = {block['offset_mv']:.4f};",
        f"localparam real LATCH_OFFSET_MV [16] = '{{{offsets}}};",  # the column's own trip, every column
    ]
    return "// written by bench/model.py from one corner's block runs\n" + "\n".join(lines) + "\n"


def run_model(block, folder):
    with open(os.path.join(folder, "read_path_parameters.svh"), "w") as handle:
        handle.write(parameter_file(block))
    build = os.path.join(folder, "model_obj")
    sources = [os.path.join(ROOT, path) for path in
               ("rtl/trim_search.sv", "model/read_path.sv", "bench/model_search.sv")]
    command = ["verilator", *VERILATOR_FLAGS, f"+incdir+{folder}", "--top-module", "model_search",
               "--Mdir", build, "-o", "model_search", *sources]
    log = os.path.join(folder, "model_build.log")
    with open(log, "w") as handle:
        if subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode != 0:
            raise BenchError(f"the model did not build, see {log}")
    result = subprocess.run([os.path.join(build, "model_search")], capture_output=True, text=True)
    with open(os.path.join(folder, "model_run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("the model's search run failed")
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    for name in ("code", "search_fail", "t_read_ns", "split_mv", "read_errors"):
        if name not in found:
            raise BenchError(f"the model's run printed no {name}")
    return found


# TRANSISTOR READ
READS = ((0, 0x5555), (1, 0xAAAA))  # CLK edge of each measured read and the word it returns

def transistor_read(found):
    """Worst clock-to-Q of the two measured reads, and wrong bits."""
    worst, errors = 0.0, 0
    half = records.need(found, "v_supply") / 2
    for edge, word in READS:
        clock = records.need(found, f"t_edge{edge}")
        for bit in range(16):
            crossing = records.need(found, f"t_q_e{edge}_b{bit}")
            level = records.need(found, f"q_e{edge}_b{bit}")
            if (level > half) != bool(word >> bit & 1):
                errors += 1
            if crossing < 0:
                errors += 1  # the bit never moved in the cycle
                continue
            worst = max(worst, crossing - clock)
    return worst * 1e9, errors


def transistor_splits(found, column=15):
    """The column's split at SAE in each read (mV), positive when it favours the stored bit."""
    splits = []
    for edge, word in READS:
        sign = 1.0 if word >> column & 1 else -1.0
        splits.append(sign * records.need(found, f"split_e{edge}") * 1e3)
    return splits


def split_error_pct(model_mv, transistor_mv):
    """Worst relative error of the model's split against each transistor read's."""
    if not transistor_mv or min(transistor_mv) <= 0.0:
        raise BenchError(f"the transistor splits {transistor_mv} mV do not favour the stored bits")
    return max(abs(model_mv - split) / split * 100 for split in transistor_mv)


# RUN

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            print(f"model: {name} is not set", file=sys.stderr)
            return 1
    sys.path.insert(0, os.path.join(ROOT, "spice"))
    import array_netlist

    try:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT.format(root=ROOT))
        with open(os.path.join(folder, "buffers.spice"), "w") as handle:
            handle.write(kit_subcircuits(BUFFERS))
        loads = os.path.join(folder, "column_loads.spice")
        with open(loads, "w") as handle:
            handle.write(array_loads(os.environ["SIGNOFF_NETLIST"], array_netlist.SEGMENT_OHM))

        # block runs
        block = {}
        deck = compose(os.path.join(HERE, "model_column.sp"), folder, "column", f".include {loads}")
        block.update(column_figures(simulate(deck, folder, "column")))
        deck = compose(os.path.join(HERE, "margin.sp"), folder, "margin")
        block.update(margin_post.compute(simulate(deck, folder, "margin")))
        deck = compose(os.path.join(HERE, "model_rows.sp"), folder, "rows", f".include {loads}")
        block.update(rows_figures(simulate(deck, folder, "rows")))

        # the search around the model
        model = run_model(block, folder)
        code = int(model["code"])

        # the transistors at the model's code, when the model has an access time to compare
        timed = "decode_ns" in block
        if timed:
            deck = compose(os.path.join(HERE, "model_read.sp"), folder, "read",
                           f".param code0={code & 1} code1={code >> 1 & 1} code2={code >> 2 & 1}")
            read = simulate(deck, folder, "read")
            transistor_ns, transistor_errors = transistor_read(read)
            if not transistor_errors:
                split_error = split_error_pct(model["split_mv"], transistor_splits(read))
                transistor_mv = min(transistor_splits(read))
    except (BenchError, records.RecordError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("block_* from block runs at this corner, model_* from the model, transistor_* from the whole macro")
    for name, value in block.items():
        print(f"block_{name} = {value:.6g}")
    print(f"code = {code}")
    print(f"search_fail = {int(model['search_fail'])}")
    print(f"model_split_mv = {model['split_mv']:.6g}")
    print(f"model_read_errors = {int(model['read_errors'])}")
    if not timed:
        print("model: in the rows run no code raised the far word line, or SAE did not rise within "
              "the cycle, so the model has no access time and the whole macro is not read")
        return 0
    print(f"transistor_errors = {transistor_errors}")
    print(f"t_read_ns = {model['t_read_ns']:.6g}")
    if transistor_errors:
        print("model: the transistor read went wrong, so it gives no access time to compare")
        return 0
    print(f"transistor_t_read_ns = {transistor_ns:.6g}")
    print(f"error_pct = {abs(model['t_read_ns'] - transistor_ns) / transistor_ns * 100:.6g}")
    print(f"transistor_split_mv = {transistor_mv:.6g}")
    print(f"split_error_pct = {split_error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
