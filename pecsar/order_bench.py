#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# order_bench.py  held inputs converted in an order that swings the plates
# ---------------------------------------------------------------------------
"""Command bench of the whole converter with held inputs in an order that puts
codes far from mid-scale before the codes beside it. Two runs, each released
once with CAL low, convert their inputs in turn, and the eight code centres
among them are read as the worst code error after a best-fit gain and offset."""
import os
import sys
from pathlib import Path

import numpy as np

from pecsar import adc_bench, codes, decks, ngspice

# Inputs of each run in the order converted: code centres, or the full-scale
# inputs +VDD and -VDD, which are converted but left out of the fit
FULL_SCALE = {"+VDD": 1.0, "-VDD": -1.0}
RUNS = [[45, 965, 190, 830, 330], [690, 511, 512, "+VDD", "-VDD"]]


def level(entry, vdd):
    """Differential input of an entry of RUNS."""
    return FULL_SCALE[entry] * vdd if entry in FULL_SCALE else codes.centre_input(entry, vdd)


def run_deck(env, top, entries):
    vdd = float(env["SIGNOFF_VDD"])
    period = decks.clock_period(env)
    release, starts, ends, stop = adc_bench.plain_schedule(period, len(entries))

    # The first input from time 0, each next one a quarter clock after the step 0
    # that ends the conversion before it
    moves = [(time + period / 4, level(entry, vdd)) for time, entry in zip(ends[:-1], entries[1:])]
    vinp, vinn = decks.input_points(level(entries[0], vdd), moves)
    saves = adc_bench.output_saves()
    title = (f"pecsar_adc held inputs {' '.join(str(entry) for entry in entries)}, "
             f"{'fast' if decks.fast_mode(env) else 'slow'} mode, CAL low")
    text = adc_bench.converter_deck(env, top, True, title, vinp, vinn,
                                    adc_bench.single_reset(release, vdd), saves, stop)
    return text, ends


def words(time, signals, period, ends, vdd):
    """Codes at the scheduled ends of the conversions; every EOC must be on schedule."""
    eoc = codes.rising_edges(time, signals["EOC"], vdd / 2)
    if len(eoc) != len(ends) or np.max(np.abs(eoc - np.array(ends))) > period / 4:
        raise codes.RecordError("EOC edges " + " ".join(f"{t * 1e9:.0f}" for t in eoc)
                                + " ns differ from the schedule " + " ".join(f"{t * 1e9:.0f}" for t in ends))
    return codes.decode_words(time, signals, vdd, period / 2)


def figures(converted, vdd):
    """Worst code error of the code centres after a best-fit gain and offset, and each code.
    converted is a list of (entry, code) in the order of the runs."""
    centres = [(entry, code) for entry, code in converted if entry not in FULL_SCALE]
    inputs = [codes.centre_input(entry, vdd) for entry, _ in centres]
    worst, errors, gain, offset = codes.best_fit_error(inputs, [code for _, code in centres], vdd)
    for (entry, code), error in zip(centres, errors):
        print(f"input at code centre {entry}: code {code}, error {error:+.2f} LSB")
    for entry, code in converted:
        if entry in FULL_SCALE:
            print(f"input at {entry}: code {code}")
    return {"code_error_lsb": worst, "fit_gain": gain, "fit_offset_lsb": offset}


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not env.get(key):
            sys.exit(f"order bench: {key} is not set")
    work = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    period = decks.clock_period(env)
    runs = []
    try:
        for number, entries in enumerate(RUNS):
            folder = adc_bench.run_folder(env, work / f"run{number}")
            text, ends = run_deck(env, adc_bench.mixed_top(folder), entries)
            (folder / "order.sp").write_text(text)
            runs.append((decks.Background(folder, "order"), folder, entries, ends))
        print("sequencer registers and logic in Icarus (d_cosim), cells at the analog blocks as transistors")
        for run, _, entries, _ in runs:
            adc_bench.collect(run, "inputs " + " ".join(str(entry) for entry in entries))
    except ngspice.SimulationError as error:
        for run, *_ in runs:
            run.stop()
        sys.exit(f"order bench: {error}")

    converted = []
    try:
        for _, folder, entries, ends in runs:
            time, signals = adc_bench.read(folder, ["EOC"] + adc_bench.BITS)
            converted += list(zip(entries, words(time, signals, period, ends, vdd)))
        results = figures(converted, vdd)
    except codes.RecordError as error:
        sys.exit(f"order bench: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
