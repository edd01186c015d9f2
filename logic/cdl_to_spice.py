#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cdl_to_spice.py  sequencer CDL to an ngspice subcircuit
# ---------------------------------------------------------------------------
"""Write the sequencer gate netlist as one ngspice subcircuit.

Usage: python3 logic/cdl_to_spice.py [CDL] [SPICE]
"""

import os
import re
import sys
from pathlib import Path

CELL = "pecsar_sequencer"
SUPPLIES = ["VPWR", "VGND"]

# Fixed port order of the subcircuit, buses from the top bit down
PORTS = (
    ["CLK_FAST", "CLK_SLOW", "SPD", "RST_N", "CAL", "CMP", "SE", "SEB", "CMPCLK", "SHORT"]
    + [f"TRIM_{k}" for k in range(6, -1, -1)]
    + [f"DACP_{k}" for k in range(9, -1, -1)]
    + [f"DACN_{k}" for k in range(9, -1, -1)]
    + [f"D_{k}" for k in range(9, -1, -1)]
    + ["EOC"]
    + SUPPLIES
)

# Wire estimate for an internal net in fF, from a block near 40 um square
WIRE_BASE_FF = 1.0
WIRE_PER_PIN_FF = 1.0


def logical_lines(text):
    """Join '+' continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def spice_name(net):
    """Map a CDL net name to one that ngspice reads, e.g. DACP[9] to DACP_9."""
    name = net.replace("\\", "")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


def kit_pin_counts(path):
    counts = {}
    for line in logical_lines(path.read_text()):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            counts[fields[1]] = len(fields) - 2
    return counts


def read_cdl(path):
    ports = None
    ended = False
    instances = []
    for line in logical_lines(path.read_text()):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if fields[1] != CELL:
                raise ValueError(f"unexpected subcircuit {fields[1]}")
            ports = fields[2:]
        elif keyword == ".ends":
            ended = True
            break
        elif ports is not None and keyword.startswith("x"):
            fields = [field for field in fields if field != "/"]
            instances.append((fields[0], fields[1:-1], fields[-1]))
        elif ports is not None:
            raise ValueError(f"unexpected line: {line}")
    if ports is None:
        raise ValueError(f"no subcircuit {CELL} in {path}")
    if not ended:
        raise ValueError(f"subcircuit {CELL} in {path} has no .ends")
    if not instances:
        raise ValueError(f"subcircuit {CELL} in {path} is empty")
    return ports, instances


def convert(cdl_path, spice_path, kit_spice):
    ports, instances = read_cdl(cdl_path)
    pins = kit_pin_counts(kit_spice)

    # Ports
    renamed = [spice_name(port) for port in ports]
    expected = set(PORTS) - set(SUPPLIES)
    if set(renamed) != expected or len(renamed) != len(expected):
        missing = sorted(expected - set(renamed))
        extra = sorted(set(renamed) - expected)
        raise ValueError(f"port mismatch, missing {missing}, extra {extra}")

    # Instances
    originals = {}
    pin_count = {}
    body = []
    for name, nets, master in instances:
        if master not in pins:
            raise ValueError(f"{name}: {master} is not a kit cell")
        if len(nets) != pins[master]:
            raise ValueError(f"{name}: {len(nets)} nets for {pins[master]} pins of {master}")
        converted = []
        for net in nets:
            new = spice_name(net)
            # ngspice folds case, so trim_6 and TRIM_6 would be one node.
            if originals.setdefault(new.lower(), net) != net:
                raise ValueError(f"nets {originals[new.lower()]} and {net} both map to {new}")
            converted.append(new)
            pin_count[new] = pin_count.get(new, 0) + 1
        body.append(f"{spice_name(name)} {' '.join(converted)} {master}")
    for supply in SUPPLIES:
        if supply not in pin_count:
            raise ValueError(f"supply {supply} is not connected")

    # Wire loads
    internal = sorted(net for net in pin_count if net not in PORTS)
    loads = []
    for index, net in enumerate(internal):
        value = WIRE_BASE_FF + WIRE_PER_PIN_FF * pin_count[net]
        loads.append(f"Cwire{index} {net} VGND {value:g}f $ estimate")

    rule = "-" * 75
    text = [
        f"* {rule}",
        f"* {spice_name(CELL)}.spice  sequencer gate netlist on sky130_fd_sc_hd",
        f"* {rule}",
        "",
        f".subckt {CELL} {' '.join(PORTS)}",
        "",
        f"* {rule}",
        "* Kit cells",
        f"* {rule}",
        *body,
        "",
        f"* {rule}",
        "* Estimated wire loads",
        f"* {rule}",
        f"* Every internal net gets an estimate of {WIRE_BASE_FF:g} fF plus "
        f"{WIRE_PER_PIN_FF:g} fF a pin,",
        "* to stand in for routing until the block is placed.",
        *loads,
        "",
        f".ends {CELL}",
    ]
    spice_path.parent.mkdir(parents=True, exist_ok=True)
    spice_path.write_text("\n".join(text) + "\n")
    return len(body), len(loads)


def main(argv):
    cdl_path = Path(argv[1] if len(argv) > 1 else "build/logic/pecsar_sequencer.cdl")
    spice_path = Path(argv[2] if len(argv) > 2 else "build/logic/pecsar_sequencer.spice")
    kit_spice = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        cells, loads = convert(cdl_path, spice_path, kit_spice)
    except (OSError, ValueError) as error:
        print(f"cdl_to_spice: {error}", file=sys.stderr)
        return 1
    print(f"{spice_path}: {cells} cells, {loads} wire loads")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
