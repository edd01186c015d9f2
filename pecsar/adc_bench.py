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

from pecsar import codes, decks, model, model_bench

ROOT = Path(__file__).resolve().parent.parent

HELD_CODES = decks.HELD_CODES
STEPS = 13

# Schedule in clocks of the selected period
RESET_CLOCKS = 2            # RST_N low from the start
RUN_BEFORE_RESET = 8        # then runs into a conversion
MID_RESET_CLOCKS = 2        # and is reset again with a code half decided
FIRST_STEP0 = 3             # rising edges after the release up to the first step 0
TAIL_CLOCKS = 1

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


def deck(env, top):
    vdd = float(env["SIGNOFF_VDD"])
    fast = float(env.get("SIGNOFF_SPD", "1")) >= 0.5
    period = 100e-9 if fast else 1000e-9
    edge_time = decks.EDGE_TIME
    release_1, fall_2, release_2, first_step0, step0, stop = schedule(period)

    # Input held through each conversion, moved a quarter clock after each step 0
    moves = [time + period / 4 for time in [first_step0] + step0[:-1]]
    vinp, vinn = decks.held_inputs(None, zip(moves, HELD_CODES), vdd)

    rst = [(0, 0), (release_1, 0), (release_1 + edge_time, vdd),
           (fall_2, vdd), (fall_2 + edge_time, 0), (release_2, 0), (release_2 + edge_time, vdd)]
    clock = decks.clock_source(vdd, period, edge_time)

    outputs = [f"D{i}" for i in range(9, -1, -1)] + ["EOC"]
    lines = [
        f"pecsar_adc held-input conversions, {'fast' if fast else 'slow'} mode",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *([] if whole_transistors(env) else [f".include {MIXED_SEQUENCER}"]),
        f".include {top}",
        ".include bench_cells.spice",
        "",
        *decks.source_lines(vdd, vinp, vinn),
        *decks.converter_lines(vdd, clock, fast, rst),
        "* Outputs loaded by the D pin of a kit flip-flop",
    ]
    for name in outputs:
        lines.append(f"cload_{name.lower()} {name} 0 {OUTPUT_LOAD}")
    saves = ["v(EOC)"] + [f"v(D{i})" for i in range(9, -1, -1)] + ["v(xadc.TOPP)", "v(xadc.TOPN)", "i(vvdd)"]
    lines += decks.run_lines(saves, decks.CONVERTER_OPTIONS, period, stop)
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


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not env.get(key):
            sys.exit(f"adc bench: {key} is not set")
    work = Path(env["SIGNOFF_DIR"])
    try:
        decks.kit_cells(env["SIGNOFF_NETLIST"], work / "bench_cells.spice", KIT_CELLS)
    except decks.DeckError as error:
        sys.exit(f"adc bench: {error}")
    whole = whole_transistors(env)
    top = ROOT / "cells" / "pecsar_adc.spice" if whole else mixed_top(work)
    text, period, step0, vdd = deck(env, top)
    (work / "adc.sp").write_text(text)
    if whole:
        print("sequencer: every transistor")
    else:
        print("sequencer: registers and logic in Icarus (d_cosim), cells at the analog blocks as transistors")

    # model parameters from the block runs at this corner and mode
    try:
        params, _ = model_bench.measure(env, work / "model", full=False)
    except model_bench.ERRORS as error:
        sys.exit(f"adc bench: model runs: {error}")
    inputs = [codes.centre_input(code, vdd) for code in HELD_CODES]
    predicted = model.held_codes(params, inputs)

    decks.simulate(work, "adc", f"{'fast' if period < 500e-9 else 'slow'} mode, ")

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
