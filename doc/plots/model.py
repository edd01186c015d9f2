#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  model DNL, INL and spectrum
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
LINEARITY_HEADER = ["code", "dnl_lsb", "inl_lsb", "dnl_p99_lsb", "inl_p99_lsb"]
# The frequency is in fractions of the sample rate
SPECTRUM_HEADERS = [["frequency_fs", "power_dbfs"]]
DNL_LIMIT = 0.7
INL_LIMIT = 1.0
FLOOR_DBFS = -140.0

SNDR_LINE = re.compile(r"^sndr_db = (\S+)$")
RUN_NAME = re.compile(r"^(.+)_spd_1$")


class InputError(Exception):
    pass


def read_table(path, headers):
    """Columns of a CSV file with exactly one of the given headers, as float arrays."""
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise InputError(f"{path}: {error}") from error
    header = lines[0].split(",") if lines else []
    if header not in headers:
        raise InputError(f"{path}: header is not {' or '.join(','.join(h) for h in headers)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise InputError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise InputError(f"{path}:{number}: {error}") from error
        for name, value in zip(header, values):
            if not math.isfinite(value):
                raise InputError(f"{path}:{number}: {name} is {value}")
        rows.append(values)
    if len(rows) < 2:
        raise InputError(f"{path}: {len(rows)} data rows")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(header)}


def read_linearity(path):
    table = read_table(path, [LINEARITY_HEADER])
    code = table["code"]
    if np.any(code != np.round(code)) or np.any(np.diff(code) <= 0):
        raise InputError(f"{path}: codes are not rising integers")
    for name in ("dnl_p99_lsb", "inl_p99_lsb"):
        if np.any(table[name] < 0):
            raise InputError(f"{path}: {name} is negative, but it is a percentile of magnitudes")
    return table


def read_spectrum(path):
    table = read_table(path, SPECTRUM_HEADERS)
    frequency = table["frequency_fs"]
    if frequency[0] < 0 or np.any(np.diff(frequency) <= 0):
        raise InputError(f"{path}: frequencies are not rising from 0 or above")
    if frequency[-1] > 0.5:
        raise InputError(f"{path}: frequencies above half the sample rate")
    return table


def read_sndr(log):
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        raise InputError(f"{log}: {error}") from error
    for line in lines:
        match = SNDR_LINE.match(line.strip())
        if match:
            try:
                value = float(match[1])
            except ValueError as error:
                raise InputError(f"{log}: {line.strip()}: {error}") from error
            if not math.isfinite(value):
                raise InputError(f"{log}: {line.strip()}: not a finite number")
            return value
    raise InputError(f"{log}: no sndr_db line")


def model_runs(build):
    """Fast-mode model run folders under build, keyed by corner."""
    folder = build / "signoff" / "pecsar" / "spec" / "model"
    if not folder.is_dir():
        raise InputError(f"{folder}: no model bench output")
    runs = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        name = RUN_NAME.match(run.name)
        if name:
            runs[name[1]] = run
    if not runs:
        raise InputError(f"{folder}: no fast-mode run folders")
    return runs


def choose_corner(runs, corner):
    """The corner asked for, or else the one with the lowest SNDR."""
    if corner:
        if corner not in runs:
            raise InputError(f"no model run at {corner} (runs at {', '.join(runs)})")
        return corner, read_sndr(runs[corner] / "command.log")
    sndr = {name: read_sndr(run / "command.log") for name, run in runs.items()}
    worst = min(sndr, key=sndr.get)
    return worst, sndr[worst]


def plot_linearity(table, corner, out):
    figure, (dnl, inl) = plt.subplots(2, 1, figsize=(6, 3.5), dpi=100, sharex=True)
    code = table["code"]

    for axis, name, limit in ((dnl, "dnl", DNL_LIMIT), (inl, "inl", INL_LIMIT)):
        p99 = table[f"{name}_p99_lsb"]
        axis.fill_between(code, -p99, p99, color="tab:blue", alpha=0.25, linewidth=0,
                          label="99th percentile over the arrays")
        axis.plot(code, table[f"{name}_lsb"], color="tab:blue", linewidth=0.5, label="first array")
        for level in (-limit, limit):
            axis.axhline(level, color="0.3", linewidth=0.8, linestyle=":")
        top = max(limit, float(np.max(p99)), float(np.max(np.abs(table[f"{name}_lsb"])))) * 1.15
        axis.set_ylim(-top, top)
        axis.set_ylabel(f"{name.upper()} (LSB)")

    dnl.set_title(f"model, {corner}, fast mode", fontsize=8)
    dnl.legend(fontsize=6, loc="upper right", ncol=2, frameon=False)
    inl.set_xlim(code[0], code[-1])
    inl.set_xlabel("code")

    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def plot_spectrum(table, corner, out):
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    power = table["power_dbfs"]
    floor = max(FLOOR_DBFS, float(np.min(power)) - 10)
    frequency, label = table["frequency_fs"], "frequency / sample rate"

    axis.plot(frequency, np.maximum(power, floor), color="tab:blue", linewidth=0.6)
    axis.set_xlim(0, frequency[-1])
    axis.set_ylim(floor, 5)
    axis.set_xlabel(label)
    axis.set_ylabel("power (dBFS)")
    axis.set_title(f"model, {corner}, fast mode, first array", fontsize=8)

    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the model bench's DNL, INL and spectrum.")
    parser.add_argument("build", type=Path, help="build folder holding signoff/pecsar")
    parser.add_argument("--corner", help="corner to plot, by default the one with the lowest SNDR")
    parser.add_argument("--out-dir", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    try:
        corner, sndr = choose_corner(model_runs(args.build), args.corner)
        run = args.build / "signoff" / "pecsar" / "spec" / "model" / f"{corner}_spd_1"
        linearity = read_linearity(run / "model_dnl_inl.csv")
        spectrum = read_spectrum(run / "model_spectrum.csv")
    except InputError as error:
        sys.exit(f"model.py: {error}")

    args.out_dir.mkdir(parents=True, exist_ok=True)
    outputs = [args.out_dir / "model_dnl_inl.png", args.out_dir / "model_spectrum.png"]
    plot_linearity(linearity, corner, outputs[0])
    plot_spectrum(spectrum, corner, outputs[1])
    for out in outputs:
        print(f"model.py: {out} from {run}, {out.stat().st_size // 1024} kB")
    print(f"model.py: sndr_db at {corner} is {sndr:.2f} dB")


if __name__ == "__main__":
    main()
