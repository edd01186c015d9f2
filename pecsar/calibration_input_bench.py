#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# calibration_input_bench.py  calibration against a held input
# ---------------------------------------------------------------------------
"""Command bench of the calibration's input short. The sampling switches,
arrays and comparator core go through the sequencer's calibration with a
differential input held from the start: zero, +VDD and -VDD, one run each,
all three at once. A stand-in sequencer drives SE, SEB, SHORT, CMPCLK and the
arrays as the sequencer does after a release with CAL high, and a stopped
transient takes the comparator's decisions and sets the trim code in their
place. Each run reads the top-plate difference before every decision and the
trim code found."""
import os
import sys
from pathlib import Path

import numpy as np

from pecsar import calibration, calibration_bench, codes, decks, ngspice, residue

PRESET = residue.PRESET
VOTES = calibration.VOTES
DECISIONS = (calibration.TRIM_BITS - 1) * VOTES

# Steps after the release, counted in rising edges: two sampling clocks, one
# with SE and SHORT low, four settling clocks, then the search
SAMPLE_EDGES = (3, 4)
SHORT_EDGE = 6
SETTLE_CLOCKS = 4
FIRST_DECISION = SHORT_EDGE + SETTLE_CLOCKS
LAST_STEP = FIRST_DECISION + DECISIONS

# held differential inputs, in units of VDD
INPUTS = {"together": 0, "high": 1, "low": -1}

WAVES = ["TOPP", "TOPN", "CMPCLK"]

# The difference is read this long before CMPCLK's edge, ahead of the
# comparator's kickback, which a read across the edge would take in.
READ_AHEAD = 1e-9


class BenchError(RuntimeError):
    """A run or a record that cannot give the figures."""


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def step_table():
    """Sequencer state in every step from the release: (sample, decide, P code, N code),
    and SHORT's level. The arrays hold the preset code throughout."""
    table, short = [], []
    for step in range(LAST_STEP + 1):
        table.append((int(step in SAMPLE_EDGES), int(FIRST_DECISION <= step < LAST_STEP), PRESET, PRESET))
        short.append(int(SHORT_EDGE <= step < LAST_STEP))
    return table, short


def decision_instants(period):
    """Times at which CMPCLK rises for the decisions of the search."""
    return np.array([step * period for step in range(FIRST_DECISION, LAST_STEP)])


def deck(env, held):
    """The run with the differential input held at held (V) from the start."""
    vdd = float(env["SIGNOFF_VDD"])
    period = decks.clock_period(env)
    table, short = step_table()
    control = calibration_bench.Script(period, vdd, output="v(xadc.CMP)", trim="v.xadc.xseq.vtb",
                                       first_end=FIRST_DECISION * period + period / 2)
    control.search()
    stop = LAST_STEP * period
    vinp, vinn = decks.input_points(held, [])
    title = f"pecsar calibration with {held:+.4f} V held, {'fast' if decks.fast_mode(env) else 'slow'} mode"
    saves = [f"v(xadc.{name})" for name in WAVES + ["CMP"]]
    return decks.stand_in_deck(env, title, vinp, vinn, table, period, stop, saves, short=short, control=control)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def differences(time, signals, vdd, period):
    """Top-plate difference (V) just before each rising CMPCLK of the search."""
    missing = [name for name in WAVES if name not in signals]
    if missing:
        raise BenchError(f"missing waveforms: {', '.join(missing)}")
    expected = decision_instants(period)
    try:
        edges = residue.on_schedule(codes.rising_edges(time, signals["CMPCLK"], 0.1 * vdd),
                                    expected, period, "decision")
    except codes.RecordError as error:
        raise BenchError(str(error)) from error
    return np.interp(edges - READ_AHEAD, time, signals["TOPP"] - signals["TOPN"])


def figures(runs):
    """Row figures from the runs, a name from INPUTS to (final code, differences in V).
    The difference left is the largest at the first decision with a full-scale input."""
    if set(runs) != set(INPUTS):
        raise BenchError(f"runs {', '.join(sorted(runs))}, expected {', '.join(sorted(INPUTS))}")
    together = runs["together"][0]
    held = [name for name in INPUTS if INPUTS[name]]
    results = {
        "left_mv": max(abs(runs[name][1][0]) for name in held) * 1e3,
        "left_together_mv": abs(runs["together"][1][0]) * 1e3,
        "code_shift": max(abs(runs[name][0] - together) for name in held),
    }
    for name in INPUTS:
        results[f"code_{name}"] = runs[name][0]
    return results


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def run(env, work):
    """Start the three runs at once and return (final code, differences) by name."""
    vdd, period = float(env["SIGNOFF_VDD"]), decks.clock_period(env)
    started = {}
    try:
        for name, level in INPUTS.items():
            folder = work / name
            folder.mkdir(parents=True, exist_ok=True)
            decks.kit_cells(env["SIGNOFF_NETLIST"], folder / "bench_cells.spice", decks.STAND_IN_CELLS)
            (folder / "calibration.sp").write_text(deck(env, level * vdd))
            (folder / "waves.dat").unlink(missing_ok=True)
            started[name] = decks.Background(folder, "calibration")
        runs = {}
        for name, process in started.items():
            cpu, _ = process.collect()
            code = ngspice.printed(process.log, ["final_code"])["final_code"]
            time, signals = codes.read_waveforms(work / name / "waves.dat", WAVES + ["CMP"])
            runs[name] = (int(code), differences(time, signals, vdd, period))
            print(f"{name}: ngspice CPU time {cpu:.1f} s, log in {name}/calibration.log")
        return runs
    except (decks.DeckError, ngspice.SimulationError, codes.RecordError) as error:
        raise BenchError(str(error)) from error
    finally:
        for process in started.values():
            process.stop()


def report(runs):
    for name, (code, left) in runs.items():
        votes = " ".join(f"{1e3 * value:+.4f}" for value in left)
        print(f"{name}: code {code}, difference before each decision in mV {votes}")
    for name, value in figures(runs).items():
        print(f"{name} = {value:.6g}")


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not env.get(key):
            sys.exit(f"calibration input bench: {key} is not set")
    try:
        report(run(env, Path(env["SIGNOFF_DIR"])))
    except BenchError as error:
        sys.exit(f"calibration input bench: {error}")


if __name__ == "__main__":
    main()
