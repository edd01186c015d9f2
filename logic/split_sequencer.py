#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# split_sequencer.py  sequencer split for ngspice digital co-simulation
# ---------------------------------------------------------------------------
"""Split the synthesised sequencer into its registers and logic, run in Icarus
through ngspice's d_cosim, and the kit cells that drive or read an analog
block, which stay transistors.

Usage: python3 logic/split_sequencer.py [VERILOG] [SPICE] [OUTPUT_FOLDER]
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cdl_to_spice import CELL, PORTS, spice_name  # noqa: E402

REGISTERS = "pecsar_sequencer_registers"
MIXED = "pecsar_sequencer_mixed"
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# Cells that touch the comparator, the switches or the arrays
KEPT = (["clock_mux", "clock_buffer", "cmpclk_gate", "se_driver", "seb_driver", "short_driver"]
        + [f"trim_driver[{k}].driver" for k in range(7)]
        + [f"dac_driver[{k}].{side}_driver" for k in range(10) for side in ("p", "n")])

# Bridge timing. A dfrtp_1 switches about 0.3 ns after the clock with a
# 50 ps edge into a few fF (kit Liberty, tt). The 0.3 ns is split between the
# input bridge, the Verilog flip-flop and the d_cosim output. A d_cosim delay
# of 1 ps let ngspice step back behind the Icarus time ("time reversal").
CLOCK_TO_Q = "#0.1"
EDGE = "50p"
BRIDGE_DELAY = "100p"


# ---------------------------------------------------------------------------
# Liberty pins
# ---------------------------------------------------------------------------
def read_liberty(path):
    """Direction and capacitance (pF) of every signal pin, by cell."""
    cells, cell, pin, depth, pin_depth = {}, None, None, 0, None
    for line in path.read_text().splitlines():
        text = line.strip()
        match = re.match(r'cell\s*\(\s*"?([\w]+)"?\s*\)\s*\{', text)
        if match:
            cell = cells.setdefault(match.group(1), {})
        match = re.match(r'pin\s*\(\s*"?([\w]+)"?\s*\)\s*\{', text)
        if match and cell is not None:
            pin = cell.setdefault(match.group(1), {})
            pin_depth = depth
        if pin is not None and depth == pin_depth + 1:
            match = re.match(r"(direction|capacitance)\s*:\s*\"?([\w.]+)\"?\s*;", text)
            if match:
                pin[match.group(1)] = match.group(2)
        depth += text.count("{") - text.count("}")
        if pin is not None and depth <= pin_depth:
            pin = None
    if not cells:
        raise ValueError(f"{path}: no cells")
    return cells


# ---------------------------------------------------------------------------
# Gate netlist
# ---------------------------------------------------------------------------
def read_verilog(path):
    """Ports, wire declarations and instances of the synthesised module."""
    text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.S)
    match = re.search(rf"\bmodule\s+{CELL}\s*\((.*?)\);(.*?)\bendmodule", text, flags=re.S)
    if not match:
        raise ValueError(f"{path}: no module {CELL}")
    body = match.group(2)

    ports, wires = {}, []
    for kind, width, names in re.findall(r"^\s*(input|output|wire)\s+(\[\d+:\d+\]\s+)?([^;]+);", body, flags=re.M):
        for name in [n.strip() for n in names.split(",")]:
            if kind == "wire":
                end = " " if name.startswith("\\") else ""
                wires.append(f"wire {width or ''}{name}{end};")
                continue
            high = int(width.strip()[1:].split(":")[0]) if width else None
            ports[name] = (kind, high)

    instances = []
    pattern = r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\);"
    for master, name, pins in re.findall(pattern, body, flags=re.M | re.S):
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", pins):
            net = net.strip()
            if not re.fullmatch(r"\\\S+|\w+(\[\d+\])?", net):
                raise ValueError(f"{name.strip()}: pin {pin} is tied to {net}, not to a net")
            connections[pin] = net
        instances.append((master, name.strip(), connections))
    if not instances:
        raise ValueError(f"{path}: no kit cells in {CELL}")
    if re.search(r"^\s*assign\b", body, flags=re.M):
        raise ValueError(f"{path}: assign statements are not expected")
    return ports, wires, instances


def net_key(net):
    return spice_name(net.strip())


def port_bits(ports):
    """Port nets by direction, one name a bit."""
    bits = {"input": [], "output": []}
    for name, (kind, high) in ports.items():
        names = [name] if high is None else [f"{name}[{k}]" for k in range(high, -1, -1)]
        bits[kind] += [net_key(n) for n in names]
    return bits


# ---------------------------------------------------------------------------
# Split
# ---------------------------------------------------------------------------
def split(ports, instances, liberty):
    """Registers and logic against kept cells, with the nets between them."""
    names = {name.lstrip("\\") for _, name, _ in instances}
    missing = [name for name in KEPT if name not in names]
    if missing:
        raise ValueError(f"kept cells not in the netlist: {', '.join(missing)}")

    bits = port_bits(ports)
    drivers, readers = {}, {}
    for net in bits["input"]:
        drivers.setdefault(net, []).append(("port", None, None))
    for net in bits["output"]:
        readers.setdefault(net, []).append(("port", None, None))
    verilog = {}
    for master, name, connections in instances:
        side = "kept" if name.lstrip("\\") in KEPT else "logic"
        for pin, net in connections.items():
            direction = liberty.get(master, {}).get(pin, {}).get("direction")
            if direction not in ("input", "output"):
                raise ValueError(f"{name}: no direction for pin {pin} of {master} in the Liberty")
            key = net_key(net)
            verilog[key] = net
            table = drivers if direction == "output" else readers
            table.setdefault(key, []).append((side, master, pin))

    inputs, outputs, loads = [], [], {}
    for net in sorted(set(drivers) | set(readers)):
        sources = drivers.get(net, [])
        sinks = readers.get(net, [])
        if len(sources) != 1:
            raise ValueError(f"net {net} has {len(sources)} drivers")
        source = sources[0][0]
        logic_sinks = [(master, pin) for side, master, pin in sinks if side == "logic"]
        if source != "logic" and logic_sinks:
            inputs.append(net)
            loads[net] = [(master, pin, float(liberty[master][pin]["capacitance"])) for master, pin in logic_sinks]
        if source == "logic" and any(side != "logic" for side, _, _ in sinks):
            outputs.append(net)
    if not inputs or not outputs:
        raise ValueError("the split has no inputs or no outputs")
    if len(outputs) > 32 or len(inputs) > 32:
        raise ValueError("a d_cosim vector port carries at most 32 bits")
    return inputs, outputs, loads, verilog


# ---------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------
RULE = "-" * 75


def write_registers(path, wires, instances, inputs, outputs, verilog):
    lines = [
        f"// {RULE}",
        f"// {REGISTERS}.v  sequencer registers and logic for d_cosim",
        f"// {RULE}",
        "// Generated by logic/split_sequencer.py from the synthesised netlist.",
        "",
        "`timescale 1ns / 1ps",
        "",
        f"module {REGISTERS} (inputs, outputs);",
        f"    input  [{len(inputs) - 1}:0] inputs;",
        f"    output [{len(outputs) - 1}:0] outputs;",
        "",
        *[f"    {wire}" for wire in wires],
        "",
        "    // Bridged nets, first listed is the most significant bit",
        f"    assign {{{', '.join(verilog[n] + ' ' for n in inputs)}}} = inputs;",
        f"    assign outputs = {{{', '.join(verilog[n] + ' ' for n in outputs)}}};",
        "",
    ]
    for master, name, connections in instances:
        if name.lstrip("\\") in KEPT:
            continue
        pins = ", ".join(f".{pin}({net} )" for pin, net in connections.items())
        lines.append(f"    {master} {name} ({pins});")
    lines += ["", "endmodule", ""]
    path.write_text("\n".join(lines))


def write_mixed(path, spice_lines, inputs, outputs, loads):
    kept = {"X" + spice_name(name) for name in KEPT}
    cells, wires, found = [], [], set()
    for line in spice_lines:
        words = line.split()
        if words and words[0] in kept:
            cells.append(line)
            found.add(words[0])
    missing = sorted(kept - found)
    if missing:
        raise ValueError(f"kept cells not in the transistor netlist: {', '.join(missing)}")
    nets = set(inputs) | set(outputs) | {net for cell in cells for net in cell.split()[1:-1]}
    for line in spice_lines:
        words = line.split()
        if words and words[0].lower().startswith("cwire") and words[1] in nets:
            wires.append(line)

    digital_in = [f"{net}_d" for net in inputs]
    digital_out = [f"{net}_d" for net in outputs]
    text = [
        f"* {RULE}",
        f"* {MIXED}.spice  sequencer with co-simulated registers",
        f"* {RULE}",
        "* Generated by logic/split_sequencer.py from the synthesised netlist.",
        "* The registers and logic run in Icarus on the kit's Verilog models;",
        "* every cell that drives or reads an analog block stays transistors.",
        "",
        f".subckt {MIXED} {' '.join(PORTS)}",
        "",
        f"* {RULE}",
        "* Kit cells at the analog blocks",
        f"* {RULE}",
        *cells,
        "",
        f"* {RULE}",
        "* Registers and logic in Icarus",
        f"* {RULE}",
        "* Thresholds at half the supply, from the vdd parameter of the corner.",
        f".model {REGISTERS}_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}"
        f" rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}",
        f".model {REGISTERS}_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
        f" t_rise={EDGE} t_fall={EDGE}",
        "* The bench places the compiled registers in its run folder.",
        f".model {REGISTERS} d_cosim simulation=\"ivlng\" sim_args=[\"{REGISTERS}.vvp\"]"
        f" delay={BRIDGE_DELAY}",
        f"abridge_in [{' '.join(inputs)}] [{' '.join(digital_in)}] {REGISTERS}_in",
        f"aregisters [{' '.join(digital_in)}] [{' '.join(digital_out)}] {REGISTERS}",
        f"abridge_out [{' '.join(digital_out)}] [{' '.join(outputs)}] {REGISTERS}_out",
        "",
        f"* {RULE}",
        "* Input pins of the co-simulated cells",
        f"* {RULE}",
        "* Capacitance of each pin that the bridged nets feed, from the kit",
        f"* Liberty ({LIBERTY}).",
    ]
    for index, net in enumerate(inputs):
        pins = loads[net]
        total = sum(c for _, _, c in pins) * 1e3
        kinds = sorted({f"{master.replace('sky130_fd_sc_hd__', '')}.{pin}" for master, pin, _ in pins})
        text.append(f"Cpin{index} {net} VGND {total:.2f}f $ {len(pins)} pins: {' '.join(kinds)}")
    text += [
        "",
        f"* {RULE}",
        "* Estimated wire loads, as in the transistor netlist",
        f"* {RULE}",
        *wires,
        "",
        f".ends {MIXED}",
        "",
    ]
    path.write_text("\n".join(text))


def compile_registers(folder):
    """Compile the registers on the kit's functional Verilog models."""
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY={CLOCK_TO_Q}", "-s", REGISTERS,
               "-o", str(folder / f"{REGISTERS}.vvp"), str(folder / f"{REGISTERS}.v"),
               "-l", str(models / "primitives.v"), "-l", str(models / "sky130_fd_sc_hd.v")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"iverilog failed:\n{result.stdout}{result.stderr}")


def main(argv):
    verilog_path = Path(argv[1] if len(argv) > 1 else "build/logic/pecsar_sequencer.v")
    spice_path = Path(argv[2] if len(argv) > 2 else "build/logic/pecsar_sequencer.spice")
    folder = Path(argv[3] if len(argv) > 3 else "build/logic")
    liberty_path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBERTY
    try:
        liberty = read_liberty(liberty_path)
        ports, wires, instances = read_verilog(verilog_path)
        inputs, outputs, loads, verilog = split(ports, instances, liberty)
        folder.mkdir(parents=True, exist_ok=True)
        write_registers(folder / f"{REGISTERS}.v", wires, instances, inputs, outputs, verilog)
        compile_registers(folder)
        write_mixed(folder / f"{MIXED}.spice", spice_path.read_text().splitlines(), inputs, outputs, loads)
    except (OSError, ValueError, KeyError) as error:
        print(f"split_sequencer: {error}", file=sys.stderr)
        return 1
    kept = len(KEPT)
    print(f"{folder}: {len(instances) - kept} cells co-simulated, {kept} kept as transistors")
    print(f"  inputs  {' '.join(inputs)}")
    print(f"  outputs {' '.join(outputs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
