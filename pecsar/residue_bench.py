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

from pecsar import codes, decks, residue

HELD_CODES = decks.HELD_CODES
WARMUP_CODE = codes.MID_CODE

WAVES = ["TOPP", "TOPN", "CMPCLK"]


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


def deck(env, held_codes=HELD_CODES, options=decks.RESIDUE_OPTIONS):
    vdd = float(env["SIGNOFF_VDD"])
    fast = float(env.get("SIGNOFF_SPD", "1")) >= 0.5
    period = 100e-9 if fast else 1000e-9
    conversions = [WARMUP_CODE] + list(held_codes)
    table = step_table(conversions)
    stop = period / 2 + (len(table) - 2) * period + period / 4

    # Each input moves a quarter clock into the step 0 before its conversion
    moves = [period / 2 + (number * residue.STEPS - 1) * period + period / 4
             for number in range(1, len(held_codes) + 1)]
    vinp, vinn = decks.held_inputs(WARMUP_CODE, zip(moves, held_codes), vdd)
    title = f"pecsar top-plate residue, {'fast' if fast else 'slow'} mode"
    saves = ["v(xadc.TOPP)", "v(xadc.TOPN)", "v(xadc.CMPCLK)"]
    return decks.stand_in_deck(env, title, vinp, vinn, table, period, stop, saves, options), period, vdd


def report(figures, errors, held_codes):
    for code, row, worst in zip(held_codes, errors, residue.worst_by_code(errors)):
        values = " ".join(f"{1e3 * e:+.3f}" for e in row)
        print(f"code {code}: errors of bits 7 to 0 in mV {values}, worst {1e3 * worst:+.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(env, work, held_codes=HELD_CODES, options=decks.RESIDUE_OPTIONS):
    """Simulate in work and return the figures and errors; exits on a failed simulation."""
    try:
        decks.kit_cells(env["SIGNOFF_NETLIST"], work / "bench_cells.spice", decks.STAND_IN_CELLS)
    except decks.DeckError as error:
        sys.exit(f"residue bench: {error}")
    text, period, vdd = deck(env, held_codes, options)
    (work / "residue.sp").write_text(text)
    (work / "waves.dat").unlink(missing_ok=True)

    decks.simulate(work, "residue")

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
