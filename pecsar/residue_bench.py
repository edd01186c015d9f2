#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# residue_bench.py  top-plate residue on the ideal SAR path
# ---------------------------------------------------------------------------
"""Command bench of the sampling switches, arrays and comparator core. The
bottom plates follow the ideal SAR path of the held codes of the adc bench,
and the differential top-plate voltage is read just before each decision."""
import os
import sys
from pathlib import Path

from pecsar import adc_bench, codes, residue

ROOT = Path(__file__).resolve().parent.parent

HELD_CODES = adc_bench.HELD_CODES
WARMUP_CODE = codes.MID_CODE

# Register outputs of the sequencer: clock to Q, edge and output resistance
CLOCK_TO_Q = 0.35e-9
REGISTER_EDGE = 0.2e-9
REGISTER_OHMS = 500

KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_2",
             "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__and2b_4", "sky130_fd_sc_hd__mux2_1",
             "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfxtp_1"]

# Gear at reltol 1e-4 read the residues within 0.011 mV of reltol 1e-5 at tt and
# ss_cold, at under half its CPU time. ngspice's defaults were 0.084 mV off.
SIMULATOR_OPTIONS = "method=gear reltol=1e-4"

WAVES = ["TOPP", "TOPN", "CMPCLK"]


def register(levels, period, vdd):
    """PWL of a register output that takes levels[k] after clock edge k - 1, levels[0] from time 0."""
    points = [(0, levels[0] * vdd)]
    for edge, (before, after) in enumerate(zip(levels, levels[1:])):
        if before != after:
            t = period / 2 + edge * period + CLOCK_TO_Q
            points += [(t, before * vdd), (t + REGISTER_EDGE, after * vdd)]
    return adc_bench.pwl(points)


def step_table(conversions):
    """Sequencer state in every step of the run: (sample, decide, P code, N code)."""
    table = []
    for code in conversions:
        path = residue.sar_path(code)
        for step in range(residue.STEPS):
            table.append((int(step in (1, 2)), int(step >= residue.SAMPLE_STEP), path[step], path[step]))
    # the run ends in the step 0 after the last conversion
    table.append((0, 0, residue.PRESET, residue.PRESET))
    return table


def sequencer(table, period, vdd):
    """Stand-in for pecsar_sequencer: its output cells, fed on the ideal SAR path."""
    ports = ("CLK_FAST CLK_SLOW SPD RST_N CMP SE SEB CMPCLK "
             + " ".join(f"DACP{k}" for k in range(9, -1, -1)) + " "
             + " ".join(f"DACN{k}" for k in range(9, -1, -1)) + " "
             + " ".join(f"D{k}" for k in range(9, -1, -1)) + " EOC VDD VSS")
    lines = [
        f".subckt pecsar_sequencer {ports}",
        "* clock selection",
        "xmux     CLK_SLOW CLK_FAST SPD VSS VSS VDD VDD selected sky130_fd_sc_hd__mux2_1",
        "xclkbuf  selected VSS VSS VDD VDD clock sky130_fd_sc_hd__clkbuf_4",
        "",
        "* register outputs on the ideal SAR path",
    ]
    sample = [row[0] for row in table]
    decide = [row[1] for row in table]
    lines.append(f"vsample  sample_q VSS pwl({register(sample, period, vdd)})")
    lines.append(f"rsample  sample_q sample {REGISTER_OHMS}")
    lines.append(f"vdecide  decide_q VSS pwl({register(decide, period, vdd)})")
    lines.append(f"rdecide  decide_q decide {REGISTER_OHMS}")
    # The N array takes the complement of its own register, which equals the
    # P register in a conversion and differs only where the model bench steps
    # one array alone.
    for side, column in (("", 2), ("n", 3)):
        for bit in range(9, -1, -1):
            levels = [(row[column] >> bit) & 1 for row in table]
            lines.append(f"vsar{side}{bit}   sar{side}{bit}_q VSS pwl({register(levels, period, vdd)})")
            lines.append(f"rsar{side}{bit}   sar{side}{bit}_q sar{side}{bit} {REGISTER_OHMS}")
    lines += [
        "",
        "* output cells of the sequencer",
        "xcmpclk  clock decide VSS VSS VDD VDD CMPCLK sky130_fd_sc_hd__and2b_4",
        "xse      sample VSS VSS VDD VDD SE sky130_fd_sc_hd__buf_4",
        "xseb     sample VSS VSS VDD VDD SEB sky130_fd_sc_hd__inv_4",
    ]
    for bit in range(9, -1, -1):
        lines.append(f"xdacp{bit}   sar{bit} VSS VSS VDD VDD DACP{bit} sky130_fd_sc_hd__buf_2")
        lines.append(f"xdacn{bit}   sarn{bit} VSS VSS VDD VDD DACN{bit} sky130_fd_sc_hd__inv_2")
    lines += [
        "",
        "* the decision is taken by a flip-flop input, and the unused outputs are held low",
        "xcapture clock CMP VSS VSS VDD VDD captured sky130_fd_sc_hd__dfxtp_1",
    ]
    for name in [f"D{k}" for k in range(9, -1, -1)] + ["EOC"]:
        lines.append(f"r{name.lower():<7} {name} VSS 1meg")
    lines.append(".ends pecsar_sequencer")
    return lines


def converter_lines(vdd, clock, fast):
    """Clock, mode and reset of the converter, whose sequencer is the stand-in below."""
    outputs = " ".join(f"D{i}" for i in range(9, -1, -1))
    return [
        "* Clocks and mode through kit buffers on their own supply",
        f"vckf ckf_src 0 {clock if fast else 0}",
        f"vcks cks_src 0 {0 if fast else clock}",
        f"vspd spd_src 0 {vdd if fast else 0}",
        "xbufckf ckf_src 0 0 vclk vclk clk_fast sky130_fd_sc_hd__buf_2",
        "xbufcks cks_src 0 0 vclk vclk clk_slow sky130_fd_sc_hd__buf_2",
        "xbufspd spd_src 0 0 vclk vclk spd sky130_fd_sc_hd__buf_2",
        "rrst rst_n vclk 1k",
        "",
        "* Converter with its sequencer replaced by the stand-in below",
        f"xadc vinp vinn clk_fast clk_slow spd rst_n {outputs} EOC vdd 0 pecsar_adc",
        "",
    ]


def deck(env, held_codes=HELD_CODES, options=SIMULATOR_OPTIONS):
    vdd = float(env["SIGNOFF_VDD"])
    fast = float(env.get("SIGNOFF_SPD", "1")) >= 0.5
    period = 100e-9 if fast else 1000e-9
    edge_time = 1e-9
    conversions = [WARMUP_CODE] + list(held_codes)
    table = step_table(conversions)
    stop = period / 2 + (len(table) - 2) * period + period / 4

    # Each input moves a quarter clock into the step 0 before its conversion
    moves = [period / 2 + (number * residue.STEPS - 1) * period + period / 4
             for number in range(1, len(held_codes) + 1)]
    vinp, vinn = adc_bench.held_inputs(WARMUP_CODE, zip(moves, held_codes), vdd)

    clock = adc_bench.clock_source(vdd, period, edge_time)
    lines = [
        f"pecsar top-plate residue, {'fast' if fast else 'slow'} mode",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'cells' / 'pecsar_adc.spice'}",
        ".include bench_cells.spice",
        "",
        *adc_bench.source_lines(vdd, vinp, vinn),
        *converter_lines(vdd, clock, fast),
    ]
    lines += sequencer(table, period, vdd)
    saves = ["v(xadc.TOPP)", "v(xadc.TOPN)", "v(xadc.CMPCLK)"]
    lines += adc_bench.run_lines(saves, options, period, stop)
    return "\n".join(lines) + "\n", period, vdd


def report(figures, errors, held_codes):
    for code, row, worst in zip(held_codes, errors, residue.worst_by_code(errors)):
        values = " ".join(f"{1e3 * e:+.3f}" for e in row)
        print(f"code {code}: errors of bits 7 to 0 in mV {values}, worst {1e3 * worst:+.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(env, work, held_codes=HELD_CODES, options=SIMULATOR_OPTIONS):
    """Simulate in work and return the figures and errors; exits on a failed simulation."""
    adc_bench.kit_cells(env["SIGNOFF_NETLIST"], work / "bench_cells.spice", KIT_CELLS)
    text, period, vdd = deck(env, held_codes, options)
    (work / "residue.sp").write_text(text)
    (work / "waves.dat").unlink(missing_ok=True)

    adc_bench.simulate(work, "residue")

    try:
        time, signals = codes.read_waveforms(work / "waves.dat", WAVES)
        return residue.evaluate(time, signals, vdd, period, held_codes, WARMUP_CODE)
    except codes.RecordError as error:
        sys.exit(f"residue bench: {error}")


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not env.get(key):
            sys.exit(f"residue bench: {key} is not set")
    figures, errors = run(env, Path(env["SIGNOFF_DIR"]))
    report(figures, errors, HELD_CODES)


if __name__ == "__main__":
    main()
