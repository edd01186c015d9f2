#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cdac_bench.py  group weights and DNL of the extracted array
# ---------------------------------------------------------------------------
"""Command bench of the binary array's nominal group weights.

The bottom plates BOT9 to BOT0 of the extracted array are brought out as
ports of a copy, and each is driven in turn by an AC source at 1 kHz while
the other plates and DUM are held and TOP floats on a fixed load. The gain
from the driven plate to TOP is that group's share of the whole top-plate
capacitance, wiring included, which is its weight. The plates are driven
from ideal sources because swinging VDD through the drivers also reaches the
held plates: at ff_hot the off pfets let 0.15% of VDD through, more than the
gain of group 0 itself.

The weights are scaled so that the mean unit of the 1023 binary units is one
LSB, and the DNL of every binary code transition follows from them.
"""
import os
import sys
from pathlib import Path

import numpy as np

from pecsar import decks, ngspice

BITS = 10
CELL = "pecsar_cdac"
PLATES = [f"BOT{bit}" for bit in range(BITS)]
LOAD_FF = 50.0       # comparator gate and top wiring beyond the array
FREQUENCY = 1e3      # TOP's bias pole is at 0.03 Hz
COMMON_MODE = 0.9


class BenchError(RuntimeError):
    """A netlist, run or record that cannot give the weights."""


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def plate_copy(netlist_text, cell=CELL):
    """The cell's subcircuit renamed CELL_plates, with the bottom plates as ports."""
    try:
        text, ports = decks.with_ports(netlist_text, cell, f"{cell}_plates", PLATES)
    except decks.DeckError as error:
        raise BenchError(str(error)) from error
    names = [port.lower() for port in ports]
    if names[:1] != ["top"] or "dum" not in names or "vss" not in names:
        raise BenchError(f"{cell} has ports {' '.join(ports)}, not TOP ... DUM VDD VSS")
    return text


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def deck(env, vdd):
    lines = [
        "pecsar cdac group weights, one bottom plate driven at a time",
        f".include {env['SIGNOFF_HEADER']}",
        ".include plates.spice",
        "",
        f"vdd  vdd 0 {vdd}",
        f"vcm  cm  0 {COMMON_MODE}",
        "rtop top cm 1e12",
        f"ctop top 0 {LOAD_FF}f",
    ]
    # inputs high, so that every driver's nfet agrees with its plate source
    lines += [f"vb{bit}  b{bit} 0 {vdd}" for bit in range(BITS)]
    lines += [f"vbot{bit} bot{bit} 0 dc 0 ac 0" for bit in range(BITS)]
    lines += [
        f"xdut top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 0 vdd 0 {' '.join(plate.lower() for plate in PLATES)} {CELL}_plates",
        "",
        ".control",
        "set numdgt=12",
    ]
    for bit in range(BITS):
        lines += [
            f"alter @vbot{bit}[acmag]=1",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let gain_{bit} = real(v(top))",
            f"let phase_{bit} = imag(v(top))",
            f"print gain_{bit} phase_{bit}",
            f"alter @vbot{bit}[acmag]=0",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Weights and DNL
# ---------------------------------------------------------------------------
def weights(values):
    """Gains from each bottom plate to TOP, LSB group first."""
    gains = []
    for bit in range(BITS):
        try:
            gain, phase = float(values[f"gain_{bit}"]), float(values[f"phase_{bit}"])
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"no gain of group {bit}: {error}") from error
        if not (np.isfinite(gain) and gain > 0):
            raise BenchError(f"group {bit} gives a gain of {gain!r} to TOP, not a positive one")
        # a quadrature part of 1e-3 moves the in-phase part by 5e-7
        if not abs(phase) < 1e-3 * gain:
            raise BenchError(f"group {bit} is not settled at {FREQUENCY:g} Hz: {phase!r} out of phase")
        gains.append(gain)
    return np.array(gains)


def dnl(group_weights):
    """DNL (LSB) of every code transition, the ideal LSB being the mean binary unit."""
    group_weights = np.asarray(group_weights, dtype=float)
    if group_weights.shape != (BITS,) or not np.all(np.isfinite(group_weights)) or np.any(group_weights <= 0):
        raise BenchError(f"{group_weights!r} are not {BITS} positive group weights")
    lsb = group_weights.sum() / ((1 << BITS) - 1)
    codes = np.arange(1 << BITS)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    levels = bits @ group_weights
    return np.diff(levels) / lsb - 1


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise BenchError("no values")
    return float(values[np.argmax(np.abs(values))])


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def measure(env, work):
    vdd = float(env["SIGNOFF_VDD"])
    try:
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise BenchError(str(error)) from error
    (work / "plates.spice").write_text(netlist + "\n" + plate_copy(netlist))
    (work / "weights.sp").write_text(deck(env, vdd))
    try:
        ngspice.run(work, "weights.sp")
        names = [f"{kind}_{bit}" for bit in range(BITS) for kind in ("gain", "phase")]
        values = ngspice.printed(work / "weights.log", names)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from error
    return weights(values)


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not env.get(key):
            sys.exit(f"cdac bench: {key} is not set")
    try:
        gains = measure(env, Path(env["SIGNOFF_DIR"]))
        errors = dnl(gains)
    except BenchError as error:
        sys.exit(f"cdac bench: {error}")

    lsb = gains.sum() / ((1 << BITS) - 1)
    for bit in range(BITS - 1, -1, -1):
        print(f"weight_b{bit}_lsb = {gains[bit] / lsb:.6f}")
    print(f"binary_share = {gains.sum():.6g}")
    print(f"dnl_lsb = {abs(worst(errors)):.6g}")
    print(f"dnl_signed_lsb = {worst(errors):.6g}")
    print(f"dnl_code = {int(np.argmax(np.abs(errors))) + 1}")


if __name__ == "__main__":
    main()
