#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# timing.py  calibration and first conversion timing diagram
# ---------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

# The column order and the schedule are the adc bench's own, so that the
# diagram cannot drift from the deck that wrote the record.
from pecsar import adc_bench, codes, decks  # noqa: E402

LOGIC = ["SE", "SHORT", "CMPCLK", "EOC"]
TRIM_BITS = 7
CALIBRATED_TITLE = "calibrated after each release"
SUPPLY_LINE = re.compile(r"^vvdd\s+vdd\s+0\s+(\S+)\s*$", re.M)


class InputError(Exception):
    pass


def read_deck(deck):
    """Supply of the held-input deck, which must be a calibrated one."""
    try:
        text = deck.read_text()
    except OSError as error:
        raise InputError(f"{deck}: {error}") from error
    title = text.split("\n", 1)[0]
    if CALIBRATED_TITLE not in title:
        raise InputError(f"{deck}: '{title}' is not a run with CAL high")
    match = SUPPLY_LINE.search(text)
    if not match:
        raise InputError(f"{deck}: no vvdd line")
    try:
        vdd = float(match[1])
    except ValueError as error:
        raise InputError(f"{deck}: vvdd {match[1]}: {error}") from error
    if not 1.0 < vdd < 2.5:
        raise InputError(f"{deck}: vvdd {vdd} V is no supply of this converter")
    return vdd


def read_run(run):
    """Waveforms, supply and clock period of one calibrated fast-mode held-input adc run."""
    vdd = read_deck(run / "adc.sp")
    try:
        time, signals = codes.read_waveforms(run / "waves.dat",
                                             adc_bench.WAVES + adc_bench.CALIBRATION_WAVES)
    except codes.RecordError as error:
        raise InputError(str(error)) from error
    for key, values in signals.items():
        if not np.all(np.isfinite(values)):
            raise InputError(f"{run / 'waves.dat'}: {key} is not finite")
    period = decks.clock_period({"SIGNOFF_SPD": "1"})
    return time, signals, vdd, period


def trim_code(signals, vdd):
    """Trim code as a number at every time point."""
    code = np.zeros(len(signals["SE"]), dtype=int)
    for bit in range(TRIM_BITS):
        code |= (signals[f"TRIM{bit}"] > vdd / 2).astype(int) << bit
    return code


def window(time, period):
    """Second release of RST_N, the instants to mark and the span drawn, in s."""
    _, _, release, first_step0, step0, _ = adc_bench.schedule(period, True)
    start, stop = release - period, step0[0] + period
    if time[0] > start or time[-1] < stop:
        raise InputError(f"the record spans {time[0] * 1e9:.0f} to {time[-1] * 1e9:.0f} ns, "
                         f"not {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    marks = {"RST_N released": release, "first step 0": first_step0,
             "input sampled": first_step0 + 3 * period, "first EOC": step0[0]}
    return release, start, stop, marks


def edges_after(time, release, period):
    """Time in clocks, with rising edge n after the release at n."""
    first = math.ceil((release - period / 2) / period)
    return (time - (period / 2 + (first - 1) * period)) / period


def plot(time, signals, vdd, period, label, out):
    release, start, stop, marks = window(time, period)
    shown = (time >= start) & (time <= stop)
    x = edges_after(time[shown], release, period)
    code = trim_code(signals, vdd)[shown]

    shorted = signals["SHORT"][shown] > vdd / 2
    if not shorted.any():
        raise InputError("SHORT never rises after the release, so the run did not calibrate")
    decisions = codes.rising_edges(time[shown][shorted], signals["CMPCLK"][shown][shorted], vdd / 2)

    figure, (logic, trim, top) = plt.subplots(3, 1, figsize=(6, 5), dpi=100, sharex=True,
                                              gridspec_kw={"height_ratios": [2.2, 1, 1.2]})

    # Logic levels, one lane a signal
    for lane, name in enumerate(reversed(LOGIC)):
        logic.plot(x, lane + 0.8 * signals[name][shown] / vdd, color="tab:blue", linewidth=0.8)
    logic.set_yticks([lane + 0.4 for lane in range(len(LOGIC))])
    logic.set_yticklabels(list(reversed(LOGIC)), fontsize=7)
    logic.set_ylim(-0.2, len(LOGIC))
    logic.set_title(f"{label}, CAL high, {len(decisions)} decisions while shorted", fontsize=8)

    # Trim code
    trim.step(x, code, where="post", color="tab:green", linewidth=0.9)
    trim.axhline(decks.UNTRIMMED, color="0.6", linewidth=0.6, linestyle="--")
    trim.set_ylim(-4, 131)
    trim.set_yticks([0, 32, 64, 96, 127])
    trim.set_ylabel("trim code", fontsize=7)
    trim.annotate(f"{code[-1]}", (x[-1], code[-1]), xytext=(-12, 4), textcoords="offset points",
                  fontsize=7, color="tab:green")

    # Differential top plate
    top.plot(x, signals["TOPP"][shown] - signals["TOPN"][shown], color="tab:red", linewidth=0.8)
    top.axhline(0, color="0.8", linewidth=0.6)
    top.set_ylabel("TOPP - TOPN (V)", fontsize=7)
    top.set_xlabel("rising edges after the release of RST_N", fontsize=8)

    for name, instant in marks.items():
        position = edges_after(np.array([instant]), release, period)[0]
        for axis in (logic, trim, top):
            axis.axvline(position, color="0.4", linewidth=0.6, linestyle=":")
        logic.annotate(name, (position, len(LOGIC) - 0.05), rotation=90, fontsize=6,
                       ha="right", va="top", color="0.3")

    top.set_xlim(x[0], x[-1])
    top.set_xticks(np.arange(0, math.floor(x[-1]) + 1, 2))
    for axis in (logic, trim, top):
        axis.tick_params(labelsize=7)

    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    plt.close(figure)
    return int(code[-1]), len(decisions)


def main():
    parser = argparse.ArgumentParser(description="Draw the calibration and first conversion "
                                                 "of the adc bench's calibrated held-input run.")
    parser.add_argument("build", type=Path, help="build folder holding signoff/pecsar")
    parser.add_argument("--corner", default="tt", help="corner of the run, tt by default")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "calibration_timing.png")
    args = parser.parse_args()
    run = args.build / "signoff" / "pecsar" / "spec" / "adc" / f"{args.corner}_spd_1"
    try:
        if not run.is_dir():
            raise InputError(f"{run}: no adc run folder")
        time, signals, vdd, period = read_run(run)
        code, decisions = plot(time, signals, vdd, period, f"{args.corner}, fast mode", args.out)
    except InputError as error:
        sys.exit(f"timing.py: {error}")
    print(f"timing.py: {args.out} from {run}, trim code {code}, {decisions} decisions, "
          f"{args.out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
