# ---------------------------------------------------------------------------
# test_split_sequencer.py  sequencer split for d_cosim
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "logic"))
import split_sequencer as split  # noqa: E402

CASES = Path(__file__).parent / "cases"
BUILD = ROOT / "build" / "logic"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


def kit_liberty():
    return split.read_liberty(Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                              / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / split.LIBERTY)


def synthesised():
    path = BUILD / "pecsar_sequencer.v"
    assert path.exists(), f"{path} is missing, run make logic first"
    return split.read_verilog(path)


# Liberty pins

def test_pin_directions_and_capacitance():
    cells = split.read_liberty(CASES / "split_cells.lib")
    assert cells["sky130_fd_sc_hd__inv_1"]["A"] == {"direction": "input", "capacitance": "0.0023"}
    assert cells["sky130_fd_sc_hd__inv_1"]["Y"]["direction"] == "output"
    assert cells["sky130_fd_sc_hd__dfrtp_1"]["CLK"]["capacitance"] == "0.0018"


def test_empty_liberty_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library ("empty") {\n}\n')
    with pytest.raises(ValueError, match="no cells"):
        split.read_liberty(path)


# Split of the synthesised netlist

def test_bridged_nets():
    ports, _, instances = synthesised()
    inputs, outputs, loads, _ = split.split(ports, instances, kit_liberty())
    assert inputs == ["CAL", "CMP", "RST_N", "clock"]
    # Synthesis may name a trim register's net after logic that shares it
    trim = {split.net_key(connections["A"]) for _, name, connections in instances
            if name.startswith("\\trim_driver")}
    assert len(trim) == 7
    assert set(outputs) == ({f"sar_{k}" for k in range(10)} | {f"D_{k}" for k in range(10)}
                            | {"EOC", "sample", "decide", "shorted"} | trim)
    # 46 flip-flop clock pins near 1.8 fF each (the run-up counter has three
    # bits), and the clock gate is not among them
    clock = loads["clock"]
    assert len(clock) == 46
    assert sum(c for _, _, c in clock) == pytest.approx(0.0822, abs=0.003)
    assert all(master != "sky130_fd_sc_hd__and2b_4" for master, _, _ in clock)


def test_missing_kept_cell_fails():
    ports, _, instances = synthesised()
    without = [item for item in instances if item[1] != "clock_mux"]
    with pytest.raises(ValueError, match="clock_mux"):
        split.split(ports, without, kit_liberty())


def test_net_with_two_drivers_fails():
    ports, _, instances = synthesised()
    master, name, connections = next(item for item in instances if item[1] == "se_driver")
    doubled = instances + [(master, "extra_driver", dict(connections))]
    with pytest.raises(ValueError, match="2 drivers"):
        split.split(ports, doubled, kit_liberty())


def test_split_rejoined_passes_the_logic_bench(tmp_path):
    """The co-simulated registers with the kept cells in Verilog again must
    pass the sequencer testbench as the whole gate netlist does."""
    ports, wires, instances = synthesised()
    registers = BUILD / f"{split.REGISTERS}.v"
    assert registers.exists(), f"{registers} is missing, run make logic first"
    inputs, outputs, _, verilog = split.split(ports, instances, kit_liberty())

    lines = [f"module pecsar_sequencer ({', '.join(ports)});"]
    for port, (kind, high) in ports.items():
        lines.append(f"    {kind} {'' if high is None else f'[{high}:0] '}{port};")
    lines += [f"    {wire}" for wire in wires]
    for master, name, connections in instances:
        if name.lstrip("\\") in split.KEPT:
            pins = ", ".join(f".{pin}({net} )" for pin, net in connections.items())
            lines.append(f"    {master} {name} ({pins});")
    bits = lambda nets: ", ".join(verilog[net] + " " for net in nets)
    lines += [f"    {split.REGISTERS} registers (.inputs({{{bits(inputs)}}}), .outputs({{{bits(outputs)}}}));",
              "endmodule", ""]
    joined = tmp_path / "joined.v"
    joined.write_text("\n".join(lines))

    binary = tmp_path / "tb"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-DGATE_LEVEL", "-DFUNCTIONAL", f"-DUNIT_DELAY={split.CLOCK_TO_Q}",
         "-o", str(binary), str(ROOT / "logic/tb/tb_pecsar_sequencer.sv"), str(joined), str(registers),
         "-l", str(MODELS / "primitives.v"), "-l", str(MODELS / "sky130_fd_sc_hd.v")],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert int(figures["checks"]) > 300
    assert figures["failures"] == "0"
    assert figures["unknown_outputs"] == "0"
