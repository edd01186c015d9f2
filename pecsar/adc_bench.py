#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# adc_bench.py  whole converter on transistors, held inputs
# ---------------------------------------------------------------------------
"""Command bench of the whole converter. It writes an ngspice deck around
cells/pecsar_adc.spice with the sign-off header and cell netlist, converts eight
held inputs after a reset in mid-conversion, and prints the figures of the
conversion and power rows."""
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from pecsar import codes, ngspice

ROOT = Path(__file__).resolve().parent.parent

# Held inputs at code centres, 10% to 90% of the range, two beside mid-scale
HELD_CODES = [103, 245, 380, 511, 512, 648, 790, 921]
COMMON_MODE = 0.9
SOURCE_OHMS = 1000
STEPS = 13

# Schedule in clocks of the selected period
RESET_CLOCKS = 2            # RST_N low from the start
RUN_BEFORE_RESET = 8        # then runs into a conversion
MID_RESET_CLOCKS = 2        # and is reset again with a code half decided
FIRST_STEP0 = 3             # rising edges after the release up to the first step 0
TAIL_CLOCKS = 1

# Gear at reltol 1e-4 decides half-LSB residues right and keeps the
# sequencer's flip-flops steady. The damped trapezoid with chgtol 1e-16 and
# gear at the default reltol did neither. KLU gives the same residues to a
# microvolt in a quarter less time.
SIMULATOR_OPTIONS = "method=gear reltol=1e-4 klu"

# Co-simulated sequencer
LOGIC = ROOT / "build" / "logic"
MIXED_SEQUENCER = LOGIC / "pecsar_sequencer_mixed.spice"
REGISTERS = LOGIC / "pecsar_sequencer_registers.vvp"

TRAPEZOID = getattr(np, "trapezoid", None) or np.trapz

WAVES = ["EOC"] + [f"D{i}" for i in range(9, -1, -1)] + ["TOPP", "TOPN", "IVDD"]


def schedule(period):
    """Times of the reset edges and of the step-0 edges of every conversion.
    The clock rises at period/2 + k*period."""
    edge = lambda k: period / 2 + k * period
    reset_release_1 = edge(RESET_CLOCKS) - period / 4
    reset_fall_2 = edge(RESET_CLOCKS + RUN_BEFORE_RESET) - period / 4
    reset_release_2 = edge(RESET_CLOCKS + RUN_BEFORE_RESET + MID_RESET_CLOCKS) - period / 4
    first = RESET_CLOCKS + RUN_BEFORE_RESET + MID_RESET_CLOCKS + FIRST_STEP0 - 1
    # The step 0 that ends each conversion
    step0 = [edge(first + STEPS * (n + 1)) for n in range(len(HELD_CODES))]
    stop = step0[-1] + TAIL_CLOCKS * period
    return reset_release_1, reset_fall_2, reset_release_2, edge(first), step0, stop


def first_hold(period):
    """Rising edge that ends the first sampling after the first release."""
    return period / 2 + (RESET_CLOCKS + FIRST_STEP0 + 2) * period


# The tt fast-mode run holds the power row and keeps every transistor. The
# other runs co-simulate the sequencer's registers and logic in Icarus, with
# every cell that drives or reads an analog block kept as transistors, at a
# sixth of the CPU time.
def whole_transistors(env):
    return env["SIGNOFF_CORNER"] == "tt" and float(env.get("SIGNOFF_SPD", "1")) >= 0.5


KIT_CELLS = ["sky130_fd_sc_hd__buf_2"]

# D pin of sky130_fd_sc_hd__dfxtp_1 in the kit Liberty (tt), the next stage
# of every output
OUTPUT_LOAD = "1.68f"


def kit_cells(netlist, target, cells=KIT_CELLS):
    """Write the bench's own kit cells that the sign-off netlist does not already hold."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    defined = set()
    for line in Path(netlist).read_text().split("\n"):
        if line.lower().startswith(".subckt"):
            defined.add(line.split()[1].lower())
    wanted = [c for c in cells if c.lower() not in defined]
    copies, keep = [], False
    for line in kit.read_text().split("\n"):
        words = line.split()
        if words[:1] == [".subckt"] and words[1] in wanted:
            keep = True
            wanted.remove(words[1])
        if keep:
            copies.append(line)
        if keep and words[:1] == [".ends"]:
            keep = False
    if wanted:
        raise SystemExit(f"adc bench: kit cells not found: {' '.join(wanted)}")
    Path(target).write_text("\n".join(copies) + "\n")


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def clock_source(vdd, period, edge_time):
    """Clock with its rising edge centred on period/2 + k*period."""
    return (f"pulse(0 {vdd} {period / 2 - edge_time / 2:.6g} {edge_time} {edge_time} "
            f"{period / 2 - edge_time:.6g} {period:.6g})")


def input_points(start, moves):
    """PWL points of VINP and VINN about the common mode, at the differential input start
    from time 0 and then moved over 2 ns to each level of moves, a (time, volts) list."""
    vinp, vinn = [(0, COMMON_MODE + start / 2)], [(0, COMMON_MODE - start / 2)]
    for time, vdiff in moves:
        vinp += [(time, vinp[-1][1]), (time + 2e-9, COMMON_MODE + vdiff / 2)]
        vinn += [(time, vinn[-1][1]), (time + 2e-9, COMMON_MODE - vdiff / 2)]
    return vinp, vinn


def held_inputs(first_code, moves, vdd):
    """Input points at the centre of first_code from time 0 (mid-scale when None), then
    at the centre of each code of moves, a (time, code) list."""
    start = 0.0 if first_code is None else codes.centre_input(first_code, vdd)
    return input_points(start, [(time, codes.centre_input(code, vdd)) for time, code in moves])


def source_lines(vdd, vinp, vinn):
    """Supplies and the inputs through the source resistance."""
    return [
        "* Supplies: VDD feeds the converter alone",
        f"vvdd vdd 0 {vdd}",
        f"vclk vclk 0 {vdd}",
        "",
        "* Inputs through the source resistance",
        f"vinp inp_src 0 pwl({pwl(vinp)})",
        f"vinn inn_src 0 pwl({pwl(vinn)})",
        f"rsrcp inp_src vinp {SOURCE_OHMS}",
        f"rsrcn inn_src vinn {SOURCE_OHMS}",
        "",
    ]


def run_lines(saves, options, period, stop):
    """Transient to stop, stepping at most a twentieth of a clock, writing saves to waves.dat."""
    return [
        "",
        f".save {' '.join(saves)}",
        f".option {options}",
        f".tran {period / 200:.6g} {stop:.6g} 0 {period / 20:.6g}",
        ".control",
        "run",
        f"wrdata waves.dat {' '.join(saves)}",
        ".endc",
        ".end",
    ]


def deck(env, top):
    vdd = float(env["SIGNOFF_VDD"])
    fast = float(env.get("SIGNOFF_SPD", "1")) >= 0.5
    period = 100e-9 if fast else 1000e-9
    edge_time = 1e-9
    release_1, fall_2, release_2, first_step0, step0, stop = schedule(period)

    # Input held through each conversion, moved a quarter clock after each step 0
    moves = [time + period / 4 for time in [first_step0] + step0[:-1]]
    vinp, vinn = held_inputs(None, zip(moves, HELD_CODES), vdd)

    rst = [(0, 0), (release_1, 0), (release_1 + edge_time, vdd),
           (fall_2, vdd), (fall_2 + edge_time, 0), (release_2, 0), (release_2 + edge_time, vdd)]
    clock = clock_source(vdd, period, edge_time)
    clock_fast = clock if fast else "0"
    clock_slow = "0" if fast else clock
    spd = vdd if fast else 0

    outputs = " ".join(f"D{i}" for i in range(9, -1, -1))
    lines = [
        f"pecsar_adc held-input conversions, {'fast' if fast else 'slow'} mode",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *([] if whole_transistors(env) else [f".include {MIXED_SEQUENCER}"]),
        f".include {top}",
        ".include bench_cells.spice",
        "",
        *source_lines(vdd, vinp, vinn),
        "* Clocks and controls through kit buffers on their own supply",
        f"vckf ckf_src 0 {clock_fast}",
        f"vcks cks_src 0 {clock_slow}",
        f"vrst rst_src 0 pwl({pwl(rst)})",
        f"vspd spd_src 0 {spd}",
        "xbufckf ckf_src 0 0 vclk vclk clk_fast sky130_fd_sc_hd__buf_2",
        "xbufcks cks_src 0 0 vclk vclk clk_slow sky130_fd_sc_hd__buf_2",
        "xbufrst rst_src 0 0 vclk vclk rst_n sky130_fd_sc_hd__buf_2",
        "xbufspd spd_src 0 0 vclk vclk spd sky130_fd_sc_hd__buf_2",
        "",
        "* Converter",
        f"xadc vinp vinn clk_fast clk_slow spd rst_n {outputs} EOC vdd 0 pecsar_adc",
        "",
        "* Outputs loaded by the D pin of a kit flip-flop",
    ]
    for name in outputs.split() + ["EOC"]:
        lines.append(f"cload_{name.lower()} {name} 0 {OUTPUT_LOAD}")
    saves = ["v(EOC)"] + [f"v(D{i})" for i in range(9, -1, -1)] + ["v(xadc.TOPP)", "v(xadc.TOPN)", "i(vvdd)"]
    lines += run_lines(saves, SIMULATOR_OPTIONS, period, stop)
    return "\n".join(lines) + "\n", period, step0, vdd


def evaluate(time, signals, period, step0, vdd, power=True):
    """Figures of the run from its waveforms."""
    words = codes.decode_words(time, signals, vdd, period / 2)
    eoc_edges = codes.rising_edges(time, signals["EOC"], vdd / 2)
    for edge, word in zip(eoc_edges, words):
        print(f"EOC at {edge * 1e9:.0f} ns: code {word}")
    if len(words) < len(HELD_CODES):
        raise codes.RecordError(f"{len(words)} conversions read, {len(HELD_CODES)} expected")
    # Every EOC must fall at its scheduled step 0, or the inputs were not held
    expected = np.array(step0)
    if len(eoc_edges) != len(expected) or np.max(np.abs(eoc_edges - expected)) > period / 4:
        raise codes.RecordError("EOC edges " + " ".join(f"{t * 1e9:.0f}" for t in eoc_edges)
                                + " ns differ from the schedule " + " ".join(f"{t * 1e9:.0f}" for t in expected))
    measured = words
    inputs = [codes.centre_input(code, vdd) for code in HELD_CODES]
    worst, errors, gain, offset = codes.best_fit_error(inputs, measured, vdd)

    # The top plates float at an arbitrary operating point until they are
    # first sampled, and the co-simulated registers start at 0 before their
    # reset takes effect, so the extremes are taken from the first hold on.
    sampled = time >= first_hold(period)
    top = np.concatenate([signals["TOPP"][sampled], signals["TOPN"][sampled]])

    figures = {
        "code_error_lsb": worst,
        "fit_gain": gain,
        "fit_offset_lsb": offset,
        "topplate_min_v": float(top.min()),
        "topplate_max_v": float(top.max()),
    }
    figures["topplate_headroom_v"] = vdd + 0.3 - figures["topplate_max_v"]
    figures["topplate_floor_v"] = figures["topplate_min_v"] + 0.3

    # Power over the whole conversions after the first
    if power:
        window = (time >= eoc_edges[0]) & (time <= eoc_edges[-1])
        charge = TRAPEZOID(-signals["IVDD"][window], time[window])
        figures["power_uw"] = vdd * charge / (time[window][-1] - time[window][0]) * 1e6

    for index, (code, word, error) in enumerate(zip(HELD_CODES, measured, errors)):
        figures[f"code_{index}"] = word
        print(f"input at code centre {code}: code {word}, error {error:+.2f} LSB")
    return figures


def mixed_top(work):
    """Top level with the co-simulated sequencer, and its registers in the run folder."""
    for path in (MIXED_SEQUENCER, REGISTERS):
        if not path.exists():
            sys.exit(f"adc bench: {path} is missing, run make logic first")
    shutil.copy(REGISTERS, work / REGISTERS.name)
    text = (ROOT / "cells" / "pecsar_adc.spice").read_text()
    text, count = re.subn(r"(?<=\s)pecsar_sequencer[ \t]*$", "pecsar_sequencer_mixed", text, flags=re.M)
    if count != 1:
        sys.exit("adc bench: the sequencer instance of pecsar_adc was not found")
    top = work / "pecsar_adc_mixed.spice"
    top.write_text(text)
    return top


def simulate(work, name, note=""):
    """Run name.sp in work and print its CPU time; exits on a failed simulation."""
    try:
        cpu = ngspice.run(work, f"{name}.sp")
    except ngspice.SimulationError as error:
        sys.exit(f"{name} bench: {error}")
    print(f"ngspice CPU time {cpu:.1f} s, {note}log in {name}.log")


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not env.get(key):
            sys.exit(f"adc bench: {key} is not set")
    work = Path(env["SIGNOFF_DIR"])
    kit_cells(env["SIGNOFF_NETLIST"], work / "bench_cells.spice")
    whole = whole_transistors(env)
    top = ROOT / "cells" / "pecsar_adc.spice" if whole else mixed_top(work)
    text, period, step0, vdd = deck(env, top)
    (work / "adc.sp").write_text(text)
    if whole:
        print("sequencer: every transistor")
    else:
        print("sequencer: registers and logic in Icarus (d_cosim), cells at the analog blocks as transistors")

    # Model parameters from the block runs at this corner and mode, in a folder of their own.
    # model_bench builds its decks from this module's parts, so it is imported here.
    from pecsar import model, model_bench
    try:
        params, _ = model_bench.measure(env, work / "model", full=False)
    except model_bench.ERRORS as error:
        sys.exit(f"adc bench: model runs: {error}")
    inputs = [codes.centre_input(code, vdd) for code in HELD_CODES]
    predicted = model.held_codes(params, inputs)

    simulate(work, "adc", f"{'fast' if period < 500e-9 else 'slow'} mode, ")

    # The co-simulated logic draws nothing from VDD, so only the whole run gives power
    try:
        time, signals = codes.read_waveforms(work / "waves.dat", WAVES)
        figures = evaluate(time, signals, period, step0, vdd, power=whole)
        measured = [figures[f"code_{index}"] for index in range(len(HELD_CODES))]
        figures["model_error_lsb"] = model.worst_difference(predicted, measured)
    except codes.RecordError as error:
        sys.exit(f"adc bench: {error}")
    for code, word, guess in zip(HELD_CODES, measured, predicted):
        print(f"model at code centre {code}: code {guess}, transistors {word}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
