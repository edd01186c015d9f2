#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# transfer.py  held-input codes and fitted code error
# ---------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
HELD_CODES = 8
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CODE_LIMIT = 1.0

HELD_LINE = re.compile(r"^input at code centre (\d+): code (\d+), error ([+-]?\d+(?:\.\d+)?) LSB$")
FIGURE_LINE = re.compile(r"^(fit_gain|fit_offset_lsb|code_error_lsb) = (\S+)$")
RUN_NAME = re.compile(r"^(.+)_spd_([01])$")


class InputError(Exception):
    pass


def read_run(log):
    """Held inputs and fit of one adc run: ([(centre, code, error)], {figure: value})."""
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        raise InputError(f"{log}: {error}") from error
    held, figures = [], {}
    for line in lines:
        match = HELD_LINE.match(line.strip())
        if match:
            held.append((int(match[1]), int(match[2]), float(match[3])))
            continue
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError as error:
                raise InputError(f"{log}: {line.strip()}: {error}") from error
            if not math.isfinite(figures[match[1]]):
                raise InputError(f"{log}: {line.strip()}: not a finite number")
    if len(held) != HELD_CODES:
        raise InputError(f"{log}: {len(held)} held-input lines, expected {HELD_CODES}")
    missing = [name for name in ("fit_gain", "fit_offset_lsb") if name not in figures]
    if missing:
        raise InputError(f"{log}: no {' or '.join(missing)} line")
    return held, figures


def read_runs(build):
    """Every adc run under build, keyed by (corner, spd)."""
    folder = build / "signoff" / "pecsar" / "spec" / "adc"
    if not folder.is_dir():
        raise InputError(f"{folder}: no adc bench output")
    runs = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        name = RUN_NAME.match(run.name)
        if not name:
            raise InputError(f"{run}: not a CORNER_spd_N run folder")
        runs[(name[1], int(name[2]))] = read_run(run / "command.log")
    if not runs:
        raise InputError(f"{folder}: no run folders")
    return runs


def corner_order(runs):
    known = [corner for corner in CORNERS if any(key[0] == corner for key in runs)]
    return known + sorted({key[0] for key in runs} - set(known))


def plot(runs, out):
    figure, (transfer, error) = plt.subplots(1, 2, figsize=(6, 3.5), dpi=100)

    # Codes against input
    transfer.plot([0, 1023], [0, 1023], color="0.6", linewidth=0.8, linestyle="--", label="ideal")
    for corner in corner_order(runs):
        colour = COLOURS.get(corner, "black")
        for spd in (1, 0):
            if (corner, spd) not in runs:
                continue
            held, figures = runs[(corner, spd)]
            centres = [centre for centre, _, _ in held]
            codes = [code for _, code, _ in held]
            label = f"{corner}, gain {figures['fit_gain']:.3f}" if spd == 1 or (corner, 1) not in runs else None
            transfer.plot(centres, codes, marker="o", linestyle="none", markersize=4,
                          markerfacecolor=colour if spd else "none", markeredgecolor=colour, label=label)
    transfer.set_xlim(0, 1023)
    transfer.set_ylim(0, 1023)
    transfer.set_xlabel("input at code centre")
    transfer.set_ylabel("output code")
    transfer.legend(fontsize=7, loc="upper left", frameon=False)

    # Error after best-fit gain and offset
    for corner in corner_order(runs):
        colour = COLOURS.get(corner, "black")
        for spd in (1, 0):
            if (corner, spd) not in runs:
                continue
            held, _ = runs[(corner, spd)]
            error.plot([centre for centre, _, _ in held], [value for _, _, value in held],
                       marker="o", markersize=4, linewidth=0.8, color=colour,
                       markerfacecolor=colour if spd else "none",
                       label=f"{corner}, {'fast' if spd else 'slow'}")
    for limit in (-CODE_LIMIT, CODE_LIMIT):
        error.axhline(limit, color="0.4", linewidth=0.8, linestyle=":")
    error.axhline(0, color="0.8", linewidth=0.6)
    error.set_xlim(0, 1023)
    error.set_ylim(-1.2, 1.2)
    error.set_xlabel("input at code centre")
    error.set_ylabel("error after gain and offset fit (LSB)")
    error.legend(fontsize=6, ncol=2, loc="lower center", frameon=False)

    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the adc bench's held-input conversions.")
    parser.add_argument("build", type=Path, help="build folder holding signoff/pecsar")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "adc_transfer.png")
    args = parser.parse_args()
    try:
        runs = read_runs(args.build)
    except InputError as error:
        sys.exit(f"transfer.py: {error}")
    plot(runs, args.out)
    print(f"transfer.py: {args.out} from {len(runs)} runs, {args.out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
