#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py  block runs at the corner, then the model
# ---------------------------------------------------------------------------
import concurrent.futures
import functools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from pecsar import codes, decks, model, ngspice, noise_bench
from pecsar.codes import RecordError

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Records and seeds
# ---------------------------------------------------------------------------
ARRAYS = 200
ARRAY_SEED = 20261224
NOISE_SEED = 7
SINE_SAMPLES = 4096
SINE_CYCLES = 2047          # prime, just under Nyquist
SINE_DBFS = -0.5
RAMP_PER_CODE = 32
SNDR_PERCENTILE = 1         # sndr_db is met by 99% of the arrays
UNIT_COUNT = 200
UNIT = "sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5"

# Differential input levels of the residue windows, as fractions of VDD. The
# outer pair lies just past the -0.5 dBFS sine's peak, 0.944 of a full scale
# that the drawn arrays' attenuation puts at about 0.93 VDD.
RESIDUE_LEVELS = [-0.95, -0.8, -0.6, -0.4, -0.2, 0.2, 0.4, 0.6, 0.8, 0.95]

# The residue codes are chosen for this attenuation, so that the top plates
# end within a few LSB of zero as they do at the last decisions.
READ_ATTENUATION = 0.975

# Residue windows in each record of the weight run after the toggles' record, so
# that the three records are of about the same length
RESIDUE_WINDOWS = 5
RESIDUE_DEGREE = 3
PLATE_CHARGE_POWERS = (2, 3)

SWITCH_LEVELS = [0.1, 0.5, 0.9, 1.3, 1.7]
PRESET = model.PRESET


class BenchError(RuntimeError):
    pass


# Everything that stops the block runs or the model
ERRORS = (BenchError, RecordError, ngspice.SimulationError, noise_bench.BenchError, decks.DeckError)


def simulate(work, name):
    cpu = ngspice.run(work, f"{name}.sp")
    print(f"{name}: ngspice CPU time {cpu:.1f} s, log in {Path(work).name}/{name}.log")


def kit_cells_used(lines):
    """The sky130_fd_sc_hd cells that the lines of a deck instantiate, comments left out."""
    names = set()
    for line in lines:
        if not line.lstrip().startswith("*"):
            names.update(re.findall(r"\bsky130_fd_sc_hd__\w+", line.split(";")[0]))
    return sorted(names)


def plain_deck(env, deck, work, name):
    """A project deck with the sign-off header, netlist and the kit cells it uses in
    front of it. Its own .param lines for values that the header sets are dropped."""
    body = (ROOT / deck).read_text().split("\n")[1:]
    decks.kit_cells(env["SIGNOFF_NETLIST"], work / "kit_cells.spice", kit_cells_used(body))
    body = [line for line in body if not re.match(r"\s*\.param\s+(spd|vdd)\s*=", line, re.I)]
    lines = [f"{name} for the converter model",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             ".include kit_cells.spice"] + body
    (work / f"{name}.sp").write_text("\n".join(lines) + "\n")
    simulate(work, name)


# ---------------------------------------------------------------------------
# Unit capacitor mismatch
# ---------------------------------------------------------------------------
def unit_capacitors(env, work):
    """Mean and relative sigma of UNIT_COUNT unit instances with the kit's mismatch on.
    Each is read from its current at 1 MHz, C = Im(I) / (2 pi f)."""
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    header, count = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", header)
    if count != 1:
        raise BenchError("the sign-off header has no '.param MC_MM_SWITCH=0' line to switch on")
    (work / "unit_header.spice").write_text(header)
    lines = ["pecsar unit capacitor mismatch",
             ".include unit_header.spice",
             "vdrive drive 0 dc 0 ac 1"]
    for index in range(UNIT_COUNT):
        lines.append(f"vprobe{index} drive plate{index} 0")
        lines.append(f"xunit{index} plate{index} 0 {UNIT}")
    probes = " ".join(f"imag(i(vprobe{index}))" for index in range(UNIT_COUNT))
    lines += [".control", "ac lin 1 1meg 1meg", f"wrdata units.dat {probes}", ".endc", ".end"]
    (work / "units.sp").write_text("\n".join(lines) + "\n")
    simulate(work, "units")
    try:
        row = np.loadtxt(work / "units.dat", ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"units.dat: {error}") from error
    if row.shape != (1, 2 * UNIT_COUNT):
        raise BenchError(f"units.dat holds {row.shape} values, expected one row of {2 * UNIT_COUNT}")
    return unit_statistics(np.abs(row[0, 1::2]) / (2 * np.pi * 1e6))


def unit_statistics(capacitance):
    """Mean and relative sigma of the unit instances; a zero sigma means mismatch was off."""
    capacitance = np.asarray(capacitance, dtype=float)
    if capacitance.size < 2 or not np.all(np.isfinite(capacitance)):
        raise BenchError(f"{capacitance.size} unit readings cannot give a sigma")
    mean = float(np.mean(capacitance))
    if not mean > 0:
        raise BenchError("the unit capacitors read no capacitance")
    sigma = float(np.std(capacitance, ddof=1) / mean)
    if not sigma > 0:
        raise BenchError("the unit capacitors show no mismatch, so the mismatch switch did not act")
    return mean, sigma


# ---------------------------------------------------------------------------
# Group weights, sampling and residue on the converter's own top plates
# ---------------------------------------------------------------------------
def weight_schedule(vdd):
    """The weight run's records, each (register rows (sample, decide, P code, N code), the
    input of each row, the rows to read: sampled levels, group toggles and residue codes).

    The first record samples zero and toggles every group in both arrays at once, as a
    conversion moves them. The MSB is also toggled in each array alone, which shifts the
    top plates' common mode, to compare the two reads. The residue windows follow in
    records of RESIDUE_WINDOWS each. Every window samples afresh, so each record starts
    from its own operating point and the records run at once."""
    records = []

    def start():
        records.append(([], [], {"sampled": [], "toggles": [], "residues": []}))
        return records[-1]

    def window(level):
        rows, inputs, reads = records[-1]
        for sample in (0, 1, 1, 0):
            rows.append((sample, 0, PRESET, PRESET))
            inputs.append(level)
        reads["sampled"].append((len(rows) - 1, level))

    def toggle(code_p, code_n, side, bit):
        rows, inputs, reads = records[-1]
        rows.append((0, 0, code_p, code_n))
        inputs.append(0.0)
        rows.append((0, 0, PRESET, PRESET))
        inputs.append(0.0)
        reads["toggles"].append((len(rows) - 2, side, bit))

    start()
    window(0.0)
    for bit in range(model.BITS - 1, -1, -1):
        toggle(PRESET ^ (1 << bit), PRESET ^ (1 << bit), "both", bit)
    msb = PRESET ^ (1 << (model.BITS - 1))
    toggle(msb, PRESET, "p", model.BITS - 1)
    toggle(PRESET, msb, "n", model.BITS - 1)

    for number, fraction in enumerate(RESIDUE_LEVELS):
        if number % RESIDUE_WINDOWS == 0:
            start()
        rows, inputs, reads = records[-1]
        level = fraction * vdd
        window(level)
        code = int(np.clip(np.floor(codes.ideal_code(level * READ_ATTENUATION, vdd)), 0, codes.FULL_CODE - 1))
        rows.append((0, 0, code, code))
        inputs.append(level)
        reads["residues"].append((len(rows) - 1, level, code))

    # each record ends in a row that is not read, since its run stops a quarter clock into it
    for rows, inputs, _ in records:
        rows.append((0, 0, PRESET, PRESET))
        inputs.append(0.0)
    return records


def weight_deck(env, vdd, period, rows, inputs):
    """The converter with the stand-in sequencer on the step of the mode."""
    # Inputs move a quarter clock into the hold row that starts each window
    moves = [(period / 2 + (row - 1) * period + period / 4, inputs[row])
             for row in range(1, len(rows)) if inputs[row] != inputs[row - 1]]
    points_p, points_n = decks.input_points(inputs[0], moves)
    stop = period / 2 + (len(rows) - 2) * period + period / 4
    saves = ["v(xadc.TOPP)", "v(xadc.TOPN)"]
    return decks.stand_in_deck(env, "pecsar group weights, sampling and residue",
                               points_p, points_n, rows, period, stop, saves)


def stand_in_env(env, work):
    """env with SIGNOFF_NETLIST on a copy in work without the sequencer, whose
    place the stand-in takes, and the stand-in's kit cells in bench_cells.spice."""
    netlist = work / "cells_without_sequencer.spice"
    netlist.write_text(decks.without_subcircuit(Path(env["SIGNOFF_NETLIST"]).read_text(), "pecsar_sequencer"))
    decks.kit_cells(netlist, work / "bench_cells.spice", decks.STAND_IN_CELLS)
    return dict(env, SIGNOFF_NETLIST=str(netlist))


def group_weights(env, work, record):
    """Reads of one record of the weight run in work."""
    vdd = float(env["SIGNOFF_VDD"])
    period = decks.clock_period(env)
    rows, inputs, reads = record
    (work / "weights.sp").write_text(weight_deck(stand_in_env(env, work), vdd, period, rows, inputs))
    (work / "waves.dat").unlink(missing_ok=True)
    simulate(work, "weights")
    time, signals = codes.read_waveforms(work / "waves.dat", ["TOPP", "TOPN"])
    return weight_reads(time, signals["TOPP"] - signals["TOPN"], vdd, period, reads)


def read_at(time, difference, row, period):
    """Differential top-plate voltage at the decision instant of a row, the middle of its step."""
    at = row * period
    if at > time[-1]:
        raise RecordError(f"record ends at {time[-1] * 1e9:.0f} ns, before row {row}")
    return float(np.interp(at, time, difference))


def weight_reads(time, difference, vdd, period, reads):
    """Top-plate values of one record of the weight run at its reads: before, at and
    after each toggle, the sampled windows, the residue codes, and the settling of the
    MSB toggle of both arrays where the record holds it."""
    found = {"toggles": [], "sampled": [], "residues": [], "settle": None}
    for row, side, bit in reads["toggles"]:
        before, toggled, after = (read_at(time, difference, r, period) for r in (row - 1, row, row + 1))
        found["toggles"].append((side, bit, before, toggled, after))
        if side == "both" and bit == model.BITS - 1:
            found["settle"] = settle_time(time, difference, row, period, toggled - before, vdd)
    found["sampled"] = [(level, read_at(time, difference, row, period)) for row, level in reads["sampled"]]
    found["residues"] = [(level, code, read_at(time, difference, row, period))
                         for row, level, code in reads["residues"]]
    return found


def weights_from_reads(records, period):
    """Weights of both arrays, sampling gain and offset, residue and DAC settling from the
    reads of every record of the weight run."""
    toggles = [read for found in records for read in found["toggles"]]
    sampled = [read for found in records for read in found["sampled"]]
    residue_reads = [read for found in records for read in found["residues"]]
    settles = [found["settle"] for found in records if found["settle"] is not None]
    both = np.zeros(model.BITS)
    alone = {}
    for side, bit, before, toggled, after in toggles:
        # bit 9 is cleared from the preset, the others are set, and a set bit lowers TOPP - TOPN
        sign = -1.0 if bit == model.BITS - 1 else 1.0
        weight = sign * ((before - toggled) + (after - toggled)) / 2
        if weight <= 0:
            name = "both arrays" if side == "both" else f"the {side.upper()} array"
            raise RecordError(f"group {bit} of {name} moves the top plates the wrong way")
        if side == "both":
            both[model.BITS - 1 - bit] = weight
        else:
            alone[side] = weight
    if len(settles) != 1 or set(alone) != {"p", "n"} or not np.all(both > 0):
        raise RecordError("the records lack a group toggle of the weight run")
    zero = [value for level, value in sampled if level == 0.0]
    if len(zero) != 1:
        raise RecordError(f"{len(zero)} sampled windows at zero input, one expected")

    levels, values = np.array(sampled).T
    gain, offset = np.polyfit(levels, values, 1)

    # residue against the linear top plate, e(v) = v_read - (g v + o - sum (b - p) w)
    preset = np.array([(PRESET >> b) & 1 for b in range(model.BITS - 1, -1, -1)])
    residue_levels, residues, cleared = [0.0], [zero[0] - offset], [0.0]
    for level, code, value in residue_reads:
        bits = np.array([(code >> b) & 1 for b in range(model.BITS - 1, -1, -1)])
        linear = gain * level + offset - (bits - preset) @ both
        residue_levels.append(level)
        residues.append(value - linear)
        cleared.append(float(preset[0] - bits[0]))
    coefficients, msb_step, misfit = residue_fit(residue_levels, residues, cleared)
    fitted = np.polynomial.polynomial.polyval(residue_levels, coefficients) + msb_step * np.array(cleared)
    charge, charge_misfit = plate_charge_fit(levels, values, gain, offset, coefficients)

    # The MSB moves the plates from the sampled level in a conversion and from mid-scale
    # in its toggle, so its weight in a conversion is the toggle's plus the fitted step.
    # Each array is given half of the joint weight, since a toggle of one array alone
    # also moves the top plates' common mode.
    weights = both.copy()
    weights[0] += msb_step
    settle_ns, tau = settles[0]
    return {
        "weights_p": weights / 2, "weights_n": weights / 2,
        "msb_toggle": both[0], "msb_alone_p": alone["p"], "msb_alone_n": alone["n"], "msb_step": msb_step,
        "sampling_gain": float(gain), "sampling_offset": float(offset),
        "residue": coefficients, "residue_points": list(zip(residue_levels, residues)),
        "residue_fitted": fitted, "residue_misfit": misfit,
        "plate_charge": charge, "plate_charge_misfit": charge_misfit,
        "settling_tau": tau, "msb_settle_ns": settle_ns,
        "settle_time": period / 2 - decks.CLOCK_TO_Q,
    }


def residue_fit(levels, residues, cleared, degree=RESIDUE_DEGREE):
    """Least-squares fit of residues = e(v) + s c, where c is 1 where the read's code has
    the preset MSB cleared and s is the step of the MSB's weight. Returns the coefficients
    of e(v), constant first, s and the worst misfit at the measured levels."""
    levels, residues, cleared = (np.asarray(x, dtype=float) for x in (levels, residues, cleared))
    if not levels.shape == residues.shape == cleared.shape or len(levels) < degree + 4:
        raise RecordError(f"{len(residues)} residues at {len(levels)} levels cannot check a fit of degree {degree}")
    if not np.all(np.isfinite(residues)):
        raise RecordError("the residues are not finite")
    if not 0 < np.sum(cleared) < len(cleared):
        raise RecordError("the residue reads need codes with the MSB both set and cleared")
    basis = np.column_stack([levels ** power for power in range(degree + 1)] + [cleared])
    solution, *_ = np.linalg.lstsq(basis, residues, rcond=None)
    misfit = residues - basis @ solution
    return solution[:-1], float(solution[-1]), float(np.max(np.abs(misfit)))


def plate_charge_fit(levels, sampled, gain, offset, residue, powers=PLATE_CHARGE_POWERS):
    """Nonlinear charge h(x) of the top plates from the sampled windows.

    A sampled window is read at the first decision with the plates at their sampled
    level x = g v, while e(v) was read with the plates moved back near the common mode,
    so e(v) = e_s(v) + h(g v) and each window gives h(g v) = e(v) - (v_s - g v - o).
    The weights are read near zero, so h has no constant or linear term. Returns the
    coefficients of 1, x, x^2 and x^3 and the worst misfit in V."""
    levels, sampled = (np.asarray(x, dtype=float) for x in (levels, sampled))
    if levels.shape != sampled.shape or len(levels) < len(powers) + 2:
        raise RecordError(f"{len(sampled)} sampled windows cannot give a plate charge of {len(powers)} terms")
    if not np.all(np.isfinite(sampled)):
        raise RecordError("the sampled windows are not finite")
    plate = gain * levels
    charge = np.polynomial.polynomial.polyval(levels, residue) - (sampled - plate - offset)
    basis = np.column_stack([plate ** power for power in powers])
    solution, *_ = np.linalg.lstsq(basis, charge, rcond=None)
    coefficients = np.zeros(max(powers) + 1)
    coefficients[list(powers)] = solution
    return coefficients, float(np.max(np.abs(charge - basis @ solution)))


def settle_time(time, difference, row, period, step, vdd):
    """Time from the register edge until the move stays within 0.25 LSB of its value at the
    decision, and the time constant that gives, tau = t / ln(|dv| / 0.25 LSB)."""
    edge = period / 2 + (row - 1) * period + decks.CLOCK_TO_Q
    final = read_at(time, difference, row, period)
    window = (time >= edge) & (time <= row * period)
    outside = np.abs(difference[window] - final) > 0.25 * 2 * vdd / codes.FULL_CODE
    if not np.any(outside):
        raise RecordError("the MSB move shows no settling in the record")
    last = time[window][np.nonzero(outside)[0][-1]]
    settle = last - edge
    return settle * 1e9, settle / math.log(abs(step) / (0.25 * 2 * vdd / codes.FULL_CODE))


# ---------------------------------------------------------------------------
# Hold instant on input ramps
# ---------------------------------------------------------------------------
# Differential levels of the ramp windows as fractions of VDD, out to those of
# the model's sine points (0.67 of full scale). One side ramps at
# a time through each level in both directions while the other is held.
APERTURE_LEVELS = [-0.65, -0.325, 0.0, 0.325, 0.65]
APERTURE_DEGREE = 2
APERTURE_PERIOD = 100e-9
APERTURE_LEAD = 180e-9      # ramp start before the scheduled hold
APERTURE_TAIL = 10e-9       # ramp end after the read
# The model's full scale over VDD, 0.906 to 0.935 on the weight runs of the three
# corners of the sign-off run on 284d245, which put the ramps' slope within 2% of
# the model sine's. The lag that the ramps read does not follow the slope: rising
# and falling ramps of one level read the same lag within 0.11 ns there (0.07 ns
# at tt and ss_cold, 0.11 ns at ff_hot).
RAMP_FULL_SCALE = 0.92


def ramp_slope(vdd):
    """Single-ended slope of a -0.5 dBFS near-Nyquist sine at 45 degrees in fast mode, for
    a full scale of RAMP_FULL_SCALE VDD. The slope is set before the weight run, so
    that the ramp runs go beside it."""
    rate = 1.0 / (model.STEPS * APERTURE_PERIOD)
    frequency = SINE_CYCLES * rate / SINE_SAMPLES
    amplitude = RAMP_FULL_SCALE * vdd * 10 ** (SINE_DBFS / 20)
    return amplitude * 2 * np.pi * frequency * math.cos(math.pi / 4) / 2


def aperture_schedule(vdd, slope, levels=APERTURE_LEVELS):
    """Register rows, single-ended input points of both sides and the windows to read.

    Every level has one held window and four ramp windows (P up, P down, N up, N down).
    A window samples for two rows and is read in the row after its hold, 50 ns after
    it as in a conversion. Each ramp passes the held level at the scheduled hold."""
    period = APERTURE_PERIOD
    rows = [(0, 0, PRESET, PRESET)]
    points = {"p": [(0.0, decks.COMMON_MODE)], "n": [(0.0, decks.COMMON_MODE)]}
    windows = []

    def move(side, time, value):
        points[side] += [(time, points[side][-1][1]), (time + 2e-9, value)]

    for fraction in levels:
        level = fraction * vdd
        held = {"p": decks.COMMON_MODE + level / 2, "n": decks.COMMON_MODE - level / 2}
        for side, direction in ((None, 0), ("p", 1), ("p", -1), ("n", 1), ("n", -1)):
            first = len(rows)
            rows += [(1, 0, PRESET, PRESET), (1, 0, PRESET, PRESET), (0, 0, PRESET, PRESET),
                     (0, 0, PRESET, PRESET)]
            hold = period / 2 + (first + 1) * period + decks.CLOCK_TO_Q
            start = hold - APERTURE_LEAD
            for name in ("p", "n"):
                if name == side:
                    move(name, start - 2e-9, held[name] - direction * slope * APERTURE_LEAD)
                    stop = (first + 2) * period + APERTURE_TAIL
                    points[name].append((stop, held[name] + direction * slope * (stop - hold)))
                elif points[name][-1][1] != held[name]:
                    move(name, start - 2e-9, held[name])
            windows.append({"row": first + 2, "side": side, "direction": direction,
                            "level": level, "held": held, "hold": hold})
    rows.append((0, 0, PRESET, PRESET))
    return rows, points, windows


def aperture_run(env, work, slope, level):
    """Top plates and SE of the ramp windows of one level on the converter with the
    stand-in sequencer; returns the holds of aperture_holds."""
    vdd = float(env["SIGNOFF_VDD"])
    rows, points, windows = aperture_schedule(vdd, slope, [level])
    stop = (len(rows) - 1) * APERTURE_PERIOD
    saves = ["v(xadc.TOPP)", "v(xadc.TOPN)", "v(xadc.SE)"]
    text = decks.stand_in_deck(stand_in_env(env, work), "pecsar hold instant on input ramps",
                               points["p"], points["n"], rows, APERTURE_PERIOD, stop, saves)
    (work / "aperture.sp").write_text(text)
    (work / "waves.dat").unlink(missing_ok=True)
    simulate(work, "aperture")
    time, signals = codes.read_waveforms(work / "waves.dat", ["TOPP", "TOPN", "SE"])
    return aperture_holds(time, signals, vdd, points, windows)


def aperture_holds(time, signals, vdd, points, windows):
    """Each window of a ramp record with its differential read, its SE fall and the
    course of its ramped input."""
    missing = [name for name in ("TOPP", "TOPN", "SE") if name not in signals]
    if missing:
        raise RecordError(f"missing waveforms: {', '.join(missing)}")
    difference = signals["TOPP"] - signals["TOPN"]
    falls = codes.falling_edges(time, signals["SE"], vdd / 2)
    if len(falls) != len(windows):
        raise RecordError(f"{len(falls)} holds read, {len(windows)} expected")
    late = np.abs(falls - np.array([w["hold"] for w in windows]))
    if np.max(late) > APERTURE_PERIOD / 8:
        raise RecordError(f"a hold falls {np.max(late) * 1e9:.1f} ns from its schedule")
    return [(window, read_at(time, difference, window["row"], APERTURE_PERIOD), fall,
             None if window["side"] is None else np.array(points[window["side"]]))
            for window, fall in zip(windows, falls)]


def aperture_lags(time, signals, vdd, points, windows):
    """Lags of one ramp record that holds at least two levels."""
    return lags_from_holds(aperture_holds(time, signals, vdd, points, windows))


def lags_from_holds(holds):
    """Lag of each ramp window's sampled top plate behind its held window, in s.

    The held read is moved by the input's own offset at the SE fall (a ramp that
    crosses its level before or after it), so that what is left is the lag of the
    sampled value, lag = -(v_ramp - v_held - g dv) / (g dv/dt) on the P side and the
    negative of that on the N side, with the gain g of the held windows of every
    level. Returns rows (side, single-ended level, slope, lag)."""
    held = {window["level"]: value for window, value, _, _ in holds if window["side"] is None}
    levels = sorted(held)
    if len(levels) < 2:
        raise RecordError("the ramp runs need held windows at two levels at least")
    gain = float(np.polyfit(levels, [held[level] for level in levels], 1)[0])
    lags = []
    for window, value, fall, course in holds:
        side = window["side"]
        if side is None:
            continue
        if window["level"] not in held:
            raise RecordError(f"no held window at {window['level']:+.3f} V")
        at_fall = float(np.interp(fall, course[:, 0], course[:, 1]))
        slope = float(np.interp(fall + 1e-9, course[:, 0], course[:, 1]) - at_fall) / 1e-9
        if slope == 0:
            raise RecordError(f"the {side.upper()} input does not move at the hold of {fall * 1e9:.1f} ns")
        sign = 1.0 if side == "p" else -1.0
        shift = sign * (at_fall - window["held"][side])
        lag = -sign * (value - held[window["level"]] - gain * shift) / (gain * slope)
        lags.append((side, window["held"][side], slope, lag))
    return lags


def aperture_fit(lags, tau, degree=APERTURE_DEGREE):
    """Hold delay past the SE fall, d(v) as a polynomial in v - VCM of the single-ended
    input, from the ramp lags less the tracking lag tau(v). Rising and falling ramps
    share the fit, and their difference shows in the misfit. Returns the coefficients,
    constant first, and the worst misfit in s."""
    table = np.array([(level, slope, lag) for _, level, slope, lag in lags], dtype=float)
    if table.ndim != 2 or len(table) < degree + 3:
        raise RecordError(f"{len(table)} ramp lags cannot give a hold delay of degree {degree}")
    if not np.all(np.isfinite(table)):
        raise RecordError("the ramp lags are not finite")
    level, slope, lag = table.T
    if not (np.any(slope > 0) and np.any(slope < 0)) or len(np.unique(level)) < degree + 2:
        raise RecordError("the ramps need both directions and more levels than the fit's terms")
    delay = lag - tau(level)
    coefficients = np.polynomial.polynomial.polyfit(level - decks.COMMON_MODE, delay, degree)
    misfit = delay - np.polynomial.polynomial.polyval(level - decks.COMMON_MODE, coefficients)
    return coefficients, float(np.max(np.abs(misfit)))


# ---------------------------------------------------------------------------
# Switch resistance and comparator
# ---------------------------------------------------------------------------
def switch_resistance(env, work):
    plain_deck(env, "benches/sample_switch.sp", work, "switch")
    names = [f"ron_{str(level).replace('.', 'v')}_ohm" for level in SWITCH_LEVELS]
    values = ngspice.printed(work / "switch.log", names)
    return np.array(SWITCH_LEVELS), np.array([values[name] for name in names])


def comparator_offset(env, work):
    plain_deck(env, "benches/comparator_offset.sp", work, "offset")
    return ngspice.printed(work / "offset.log", ["offset_mv"])["offset_mv"] * 1e-3


def comparator_noise(env, work):
    total, parts, bias = noise_bench.estimate(env, work)
    print(f"noise: {total * 1e3:.3f} mV rms over a {bias['pre_window'] * 1e9:.2f} ns window")
    return total


# ---------------------------------------------------------------------------
# Parameters at the corner
# ---------------------------------------------------------------------------
def folder(work, name):
    path = Path(work) / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def corner_parameters(env, found, offset):
    """Parameters of a held-input conversion at the corner in env, from the weight run's
    findings and the comparator offset."""
    return model.Parameters(
        vdd=float(env["SIGNOFF_VDD"]),
        temperature=float(env.get("SIGNOFF_TEMP", "27")) + 273.15,
        clock_period=decks.clock_period(env),
        weights_p=found["weights_p"],
        weights_n=found["weights_n"],
        sampling_gain=found["sampling_gain"],
        sampling_offset=found["sampling_offset"],
        common_mode=decks.COMMON_MODE,
        residue=found["residue"],
        comparator_offset=offset,
        settling_tau=found["settling_tau"],
        settle_time=found["settle_time"],
        plate_charge=found["plate_charge"],
    )


def top_plate(weights_p, vdd, unit):
    """Attenuation of the P array, a = sum w_p / (VDD 1023/1024), and the capacitance of
    each top plate that gives it with 1024 units, Ctop = 1024 Cu / a."""
    attenuation = float(np.sum(weights_p) / (vdd * np.sum(model.UNITS) / 1024))
    if not 0 < attenuation <= 1:
        raise BenchError(f"an attenuation of {attenuation:.3f} is not that of a capacitive array")
    return attenuation, 1024 * unit / attenuation


def measure(env, work, full=True):
    """Model parameters from the block runs at the corner in env. Without full, only
    what a held-input conversion needs: weights, sampling, residue, settling and offset."""
    vdd = float(env["SIGNOFF_VDD"])
    # The block runs are independent of each other, so they all run at once, one
    # ngspice each: every record of the weight run and, with full, every level of
    # the ramp run in a folder of its own.
    runs = {"offset": comparator_offset}
    for number, record in enumerate(weight_schedule(vdd)):
        runs[f"weights{number}"] = functools.partial(group_weights, record=record)
    if full:
        runs.update(units=unit_capacitors, switch=switch_resistance, noise=comparator_noise)
        slope = ramp_slope(vdd)
        for number, level in enumerate(APERTURE_LEVELS):
            runs[f"aperture{number}"] = functools.partial(aperture_run, slope=slope, level=level)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        started = {name: pool.submit(run, env, folder(work, name)) for name, run in runs.items()}
    results = {name: future.result() for name, future in started.items()}
    found = weights_from_reads([results[name] for name in runs if name.startswith("weights")],
                               decks.clock_period(env))
    params = corner_parameters(env, found, results["offset"])
    report = dict(found)
    if full:
        unit, sigma = results["units"]
        levels, ohms = results["switch"]
        noise = results["noise"]
        attenuation, top = top_plate(found["weights_p"], vdd, unit)
        params = model.replace(params, comparator_noise=noise, top_capacitance=top, unit_sigma=sigma,
                               source_ohms=decks.SOURCE_OHMS, switch_levels=levels, switch_ohms=ohms)
        lags = lags_from_holds([hold for name in runs if name.startswith("aperture") for hold in results[name]])
        delay, delay_misfit = aperture_fit(lags, lambda level: model.tracking_tau(params, level))
        params = model.replace(params, hold_delay=delay)
        report.update(unit_ff=unit * 1e15, unit_sigma=sigma, attenuation=attenuation, switch_ohms=ohms,
                      ramp_lags=lags, hold_delay_misfit=delay_misfit)
    return params, report


# ---------------------------------------------------------------------------
# Figures of the model
# ---------------------------------------------------------------------------
def figures(params, arrays=ARRAYS):
    arrays = model.array_draws(params, arrays, ARRAY_SEED)
    rng = np.random.default_rng(NOISE_SEED)
    dnl, inl, sndr = [], [], []
    first = None
    for array in arrays:
        array_dnl, array_inl = model.dnl_inl(model.ramp_codes(array, RAMP_PER_CODE))
        dnl.append(array_dnl)
        inl.append(array_inl)
        sine, frequency = model.sine_codes(array, SINE_SAMPLES, SINE_CYCLES, SINE_DBFS, rng)
        sndr.append(model.sndr_db(sine, SINE_CYCLES, SINE_SAMPLES))
        if first is None:
            first = sine
    nominal, _ = model.sine_codes(params, SINE_SAMPLES, SINE_CYCLES, SINE_DBFS, np.random.default_rng(NOISE_SEED))
    quiet, _ = model.sine_codes(params.without_noise(), SINE_SAMPLES, SINE_CYCLES, SINE_DBFS, None)
    result = summary(dnl, inl, sndr)
    result.update({
        "sndr_nominal_db": model.sndr_db(nominal, SINE_CYCLES, SINE_SAMPLES),
        "sndr_noiseless_db": model.sndr_db(quiet, SINE_CYCLES, SINE_SAMPLES),
        "sine_frequency_khz": frequency / 1e3,
    })
    curves = {"dnl": dnl, "inl": inl, "sine": first}
    return result, curves


def summary(dnl, inl, sndr):
    """Row figures over the arrays: the SNDR that 99% of them meet, and the 99th
    percentile of each array's worst DNL and INL."""
    if not len(dnl) == len(inl) == len(sndr) > 0:
        raise RecordError(f"{len(dnl)} DNL, {len(inl)} INL and {len(sndr)} SNDR records do not match")
    return {
        "sndr_db": float(np.percentile(sndr, SNDR_PERCENTILE)),
        "sndr_median_db": float(np.median(sndr)),
        "dnl_p99_lsb": model.percentile_worst(dnl, 99),
        "inl_p99_lsb": model.percentile_worst(inl, 99),
    }


def write_curves(work, curves):
    dnl = np.array(curves["dnl"])
    inl = np.array(curves["inl"])
    table = np.column_stack([np.arange(1, codes.FULL_CODE - 1), dnl[0], inl[0],
                             np.percentile(np.abs(dnl), 99, axis=0), np.percentile(np.abs(inl), 99, axis=0)])
    np.savetxt(work / "model_dnl_inl.csv", table, delimiter=",", fmt=["%d", "%.5f", "%.5f", "%.5f", "%.5f"],
               header="code,dnl_lsb,inl_lsb,dnl_p99_lsb,inl_p99_lsb", comments="")
    power = model.spectrum_dbfs(curves["sine"])
    frequency = np.arange(len(power)) / len(curves["sine"])
    np.savetxt(work / "model_spectrum.csv", np.column_stack([frequency, power]), delimiter=",",
               fmt=["%.6g", "%.3f"], header="frequency_fs,power_dbfs", comments="")


def report_parameters(params, report):
    lsb = 2 * params.vdd / codes.FULL_CODE
    print("group weights in LSB of 2 VDD / 1024, bit 9 first")
    print("  P " + " ".join(f"{w / lsb:8.3f}" for w in params.weights_p))
    print("  N " + " ".join(f"{w / lsb:8.3f}" for w in params.weights_n))
    print("residue e(v) at the measured levels in mV: "
          + " ".join(f"{level:+.2f} V {1e3 * value:+.3f}" for level, value in report["residue_points"]))
    print("the fit with the MSB step in mV:           "
          + " ".join(f"{level:+.2f} V {1e3 * value:+.3f}"
                     for (level, _), value in zip(report["residue_points"], report["residue_fitted"])))
    print("residue fit coefficients of 1, v, v^2, v^3: " + " ".join(f"{c:+.4e}" for c in params.residue))
    print("plate charge h(x) coefficients of 1, x, x^2, x^3: " + " ".join(f"{c:+.4e}" for c in params.plate_charge))
    if "ramp_lags" in report:
        for side, level, slope, lag in report["ramp_lags"]:
            print(f"ramp {side.upper()} at {level:.3f} V, {slope * 1e-6:+.3f} V/us: lag {lag * 1e9:.3f} ns, "
                  f"tracking {model.tracking_tau(params, level) * 1e9:.3f} ns, "
                  f"hold {model.hold_delay(params, np.array(level)) * 1e9:.3f} ns")
        print("hold delay coefficients of 1, v - VCM, (v - VCM)^2 in ns: "
              + " ".join(f"{c * 1e9:+.4f}" for c in params.hold_delay))
    values = {
        "msb_weight_lsb": params.weights[0] / lsb,
        "msb_toggle_lsb": report["msb_toggle"] / lsb,
        "msb_alone_sum_lsb": (report["msb_alone_p"] + report["msb_alone_n"]) / lsb,
        "msb_step_lsb": report["msb_step"] / lsb,
        "residue_misfit_mv": report["residue_misfit"] * 1e3,
        "residue_misfit_lsb": report["residue_misfit"] / lsb,
        "plate_charge_top_lsb": float(model.plate_charge(params, np.array(params.vdd))) / lsb,
        "plate_charge_bottom_lsb": float(model.plate_charge(params, np.array(-params.vdd))) / lsb,
        "plate_charge_misfit_lsb": report["plate_charge_misfit"] / lsb,
        "sampling_gain": params.sampling_gain,
        "sampling_offset_mv": params.sampling_offset * 1e3,
        "comparator_offset_mv": params.comparator_offset * 1e3,
        "msb_settle_ns": report["msb_settle_ns"],
        "settling_tau_ns": params.settling_tau * 1e9,
    }
    if "unit_sigma" in report:
        values.update({
            "unit_ff": report["unit_ff"],
            "unit_sigma_pct": report["unit_sigma"] * 100,
            "attenuation": report["attenuation"],
            "top_capacitance_pf": params.top_capacitance * 1e12,
            "comparator_noise_mv_rms": params.comparator_noise * 1e3,
            "ktc_mv_rms": model.ktc_rms(params) * 1e3,
            "switch_spread_ohm": float(np.ptp(report["switch_ohms"])),
            "hold_delay_ns": float(model.hold_delay(params, np.array(params.common_mode))) * 1e9,
            "hold_delay_misfit_ns": report["hold_delay_misfit"] * 1e9,
        })
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not env.get(key):
            sys.exit(f"model bench: {key} is not set")
    work = Path(env["SIGNOFF_DIR"])
    try:
        params, report = measure(env, work)
        report_parameters(params, report)
        result, curves = figures(params)
        write_curves(work, curves)
    except ERRORS as error:
        sys.exit(f"model bench: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
