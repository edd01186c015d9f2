#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# adc_bench.py  whole converter, held inputs, sine points and power
# ---------------------------------------------------------------------------
"""Command bench of the whole converter. It writes ngspice decks around
cells/pecsar_adc.spice with the sign-off header and cell netlist, converts eight
held inputs after a reset in mid-conversion, and prints the figures of the
conversion, top-plate and power rows. At tt in fast mode a sine run and a short
power run go beside the held-input run."""
import math
import os
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pecsar import codes, decks, model, model_bench, residue

ROOT = Path(__file__).resolve().parent.parent

HELD_CODES = decks.HELD_CODES
STEPS = 13

# Schedule in clocks of the selected period
RESET_CLOCKS = 2            # RST_N low from the start
RUN_BEFORE_RESET = 8        # then runs into a conversion
MID_RESET_CLOCKS = 2        # and is reset again with a code half decided
FIRST_STEP0 = 3             # rising edges after the release up to the first step 0
TAIL_CLOCKS = 1

# With CAL high the step counter waits through the calibration: two sampling
# clocks, a clock with SE and SHORT low, four settling clocks and six trim bits
# of three votes each, 26 more edges up to the first step 0.
CALIBRATION_EDGES = 26
CALIBRATION_VOTES = 18

# Sine points: one warm-up conversion, then eight compared. Consecutive samples
# of the near-Nyquist sine step by nearly pi, so every point sits near the same
# |phase|. At 45 degrees from the first compared hold they alternate between
# +0.67 and -0.67 of full scale with the slope at 71% of its peak and its sign
# following, so the level and the lag are both tested in both signs.
SINE_WARMUP = 1
SINE_POINTS = 8
SINE_PHASE = math.pi / 4

# Power: one warm-up conversion, then one measured at one held code
POWER_CODE = 350
POWER_WARMUP = 1
POWER_MEASURED = 1

# Co-simulated sequencer
LOGIC = ROOT / "build" / "logic"
MIXED_SEQUENCER = LOGIC / "pecsar_sequencer_mixed.spice"
REGISTERS = LOGIC / "pecsar_sequencer_registers.vvp"

# Set to 1 for the held-input run with every transistor of the sequencer
EVERY_TRANSISTOR = "PECSAR_EVERY_TRANSISTOR"

TRAPEZOID = getattr(np, "trapezoid", None) or np.trapz

# Supply groups of the power split, by instance of pecsar_adc
SUPPLY_GROUPS = {"xswp": "switches", "xswn": "switches", "xdacp": "arrays", "xdacn": "arrays",
                 "xcmp": "comparator", "xseq": "sequencer"}
GROUPS = list(dict.fromkeys(SUPPLY_GROUPS.values()))

BITS = [f"D{i}" for i in range(9, -1, -1)]
WAVES = ["EOC"] + BITS + ["TOPP", "TOPN", "IVDD", "CMPCLK"]
METERED_WAVES = WAVES + [f"I_{group}" for group in GROUPS]
SINE_WAVES = ["EOC"] + BITS + ["TOPP", "TOPN", "CMPCLK", "SE", "INP", "INN"]
POWER_WAVES = ["EOC"] + BITS + ["IVDD"] + [f"I_{group}" for group in GROUPS]
CALIBRATION_WAVES = ["SHORT", "SE"] + [f"TRIM{k}" for k in range(6, -1, -1)]

KIT_CELLS = ["sky130_fd_sc_hd__buf_2"]

# D pin of sky130_fd_sc_hd__dfxtp_1 in the kit Liberty (tt), the next stage
# of every output
OUTPUT_LOAD = "1.68f"


# ---------------------------------------------------------------------------
# Schedules
# ---------------------------------------------------------------------------
def edge(period, k):
    """Rising clock edge k; the clock rises at period/2 + k*period."""
    return period / 2 + k * period


def schedule(period, calibrate=False):
    """Times of the reset edges and of the step-0 edges of every held-input conversion."""
    reset_release_1 = edge(period, RESET_CLOCKS) - period / 4
    reset_fall_2 = edge(period, RESET_CLOCKS + RUN_BEFORE_RESET) - period / 4
    reset_release_2 = edge(period, RESET_CLOCKS + RUN_BEFORE_RESET + MID_RESET_CLOCKS) - period / 4
    first = RESET_CLOCKS + RUN_BEFORE_RESET + MID_RESET_CLOCKS + FIRST_STEP0 - 1
    if calibrate:
        first += CALIBRATION_EDGES
    # The step 0 that ends each conversion
    step0 = [edge(period, first + STEPS * (n + 1)) for n in range(len(HELD_CODES))]
    stop = step0[-1] + TAIL_CLOCKS * period
    return reset_release_1, reset_fall_2, reset_release_2, edge(period, first), step0, stop


def held_starts(period, calibrate=False):
    """Step-0 edges that begin each held-input conversion."""
    _, _, _, first_step0, step0, _ = schedule(period, calibrate)
    return [first_step0] + step0[:-1]


def plain_schedule(period, conversions):
    """Release of a single reset, the step-0 edges that begin and end each conversion, and the stop."""
    release = edge(period, RESET_CLOCKS) - period / 4
    first = RESET_CLOCKS + FIRST_STEP0 - 1
    starts = [edge(period, first + STEPS * n) for n in range(conversions)]
    ends = [edge(period, first + STEPS * (n + 1)) for n in range(conversions)]
    return release, starts, ends, ends[-1] + TAIL_CLOCKS * period


def first_hold(period):
    """Rising edge that ends the first sampling after the first release."""
    return period / 2 + (RESET_CLOCKS + FIRST_STEP0 + 2) * period


# The held-input run co-simulates the sequencer's registers and logic in
# Icarus, with every cell that drives or reads an analog block kept as
# transistors, unless every transistor is asked for. The power row needs the
# sequencer's own supply current, so its short run keeps every transistor.
def whole_transistors(env):
    return env.get(EVERY_TRANSISTOR, "") == "1"


def typical_fast(env):
    """The sine and power runs go with the held-input run at tt in fast mode."""
    return env["SIGNOFF_CORNER"] == "tt" and decks.fast_mode(env)


# The co-simulated held-input run at tt in fast mode calibrates after each
# release. Every transistor keeps CAL low, because each calibration clock
# costs about 15 s of its CPU.
def calibrating(env):
    return typical_fast(env) and not whole_transistors(env)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def converter_deck(env, top, mixed, title, vinp, vinn, reset, saves, stop, calibrate=False):
    vdd = float(env["SIGNOFF_VDD"])
    period = decks.clock_period(env)
    clock = decks.clock_source(vdd, period, decks.EDGE_TIME)
    lines = [
        title,
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *([f".include {MIXED_SEQUENCER}"] if mixed else []),
        f".include {top}",
        ".include bench_cells.spice",
        "",
        *decks.source_lines(vdd, vinp, vinn),
        *decks.converter_lines(vdd, clock, decks.fast_mode(env), reset, calibrate),
        "* Outputs loaded by the D pin of a kit flip-flop",
    ]
    for name in BITS + ["EOC"]:
        lines.append(f"cload_{name.lower()} {name} 0 {OUTPUT_LOAD}")
    options = decks.COSIMULATED_OPTIONS if mixed else decks.CONVERTER_OPTIONS
    lines += decks.run_lines(saves, options, period, stop)
    return "\n".join(lines) + "\n"


def output_saves():
    return ["v(EOC)"] + [f"v({name})" for name in BITS]


def meter_saves():
    return [f"i(v.xadc.vmeter_{group})" for group in GROUPS]


def single_reset(release, vdd):
    return [(0, 0), (release, 0), (release + decks.EDGE_TIME, vdd)]


def calibration_saves():
    return ["v(xadc.SHORT)", "v(xadc.SE)"] + [f"v(xadc.TRIM{k})" for k in range(6, -1, -1)]


def held_deck(env, top, mixed, calibrate=False):
    vdd = float(env["SIGNOFF_VDD"])
    period = decks.clock_period(env)
    release_1, fall_2, release_2, first_step0, step0, stop = schedule(period, calibrate)

    # Input held through each conversion, moved a quarter clock after each step 0
    moves = [time + period / 4 for time in [first_step0] + step0[:-1]]
    vinp, vinn = decks.held_inputs(None, zip(moves, HELD_CODES), vdd)

    edge_time = decks.EDGE_TIME
    rst = [(0, 0), (release_1, 0), (release_1 + edge_time, vdd),
           (fall_2, vdd), (fall_2 + edge_time, 0), (release_2, 0), (release_2 + edge_time, vdd)]
    saves = output_saves() + ["v(xadc.TOPP)", "v(xadc.TOPN)", "i(vvdd)", "v(xadc.CMPCLK)"]
    if not mixed:
        saves += meter_saves()
    if calibrate:
        saves += calibration_saves()
    title = (f"pecsar_adc held-input conversions, {'fast' if decks.fast_mode(env) else 'slow'} mode"
             + (", calibrated after each release" if calibrate else ""))
    text = converter_deck(env, top, mixed, title, vinp, vinn, rst, saves, stop, calibrate)
    return text, period, step0, vdd


@dataclass
class Sine:
    """Differential sine about the common mode: peak amplitude (V), frequency and phase at time 0."""
    amplitude: float
    frequency: float
    phase: float

    def inputs(self, time):
        """VINP, VINN and their slopes at the instants of time."""
        angle = 2 * np.pi * self.frequency * np.asarray(time, dtype=float) + self.phase
        vdiff = self.amplitude * np.sin(angle)
        slope = self.amplitude * 2 * np.pi * self.frequency * np.cos(angle)
        return decks.COMMON_MODE + vdiff / 2, decks.COMMON_MODE - vdiff / 2, slope / 2, -slope / 2


def model_sine(params, reference):
    """The model's -0.5 dBFS near-Nyquist sine, at SINE_PHASE at the reference instant."""
    rate = 1.0 / (STEPS * params.clock_period)
    frequency = model_bench.SINE_CYCLES * rate / model_bench.SINE_SAMPLES
    amplitude = params.full_scale * 10 ** (model_bench.SINE_DBFS / 20)
    return Sine(amplitude, frequency, SINE_PHASE - 2 * np.pi * frequency * reference)


def sine_schedule(period):
    """Release, step-0 edges of every conversion, the instant of SINE_PHASE and the stop."""
    release, starts, ends, stop = plain_schedule(period, SINE_WARMUP + SINE_POINTS)
    # the hold at the start of step 3 of the first compared conversion
    return release, starts, ends, starts[SINE_WARMUP] + 3 * period, stop


def sine_deck(env, top, sine):
    vdd = float(env["SIGNOFF_VDD"])
    release, _, _, _, stop = sine_schedule(decks.clock_period(env))
    vinp, vinn = decks.sine_sources(sine.amplitude, sine.frequency, sine.phase)
    saves = output_saves() + ["v(xadc.TOPP)", "v(xadc.TOPN)", "v(xadc.CMPCLK)", "v(xadc.SE)",
                              "v(inp_src)", "v(inn_src)"]
    title = "pecsar_adc near-Nyquist sine points, fast mode"
    return converter_deck(env, top, True, title, vinp, vinn, single_reset(release, vdd), saves, stop)


def power_deck(env, top):
    vdd = float(env["SIGNOFF_VDD"])
    release, _, _, stop = plain_schedule(decks.clock_period(env), POWER_WARMUP + POWER_MEASURED)
    vinp, vinn = decks.held_inputs(POWER_CODE, [], vdd)
    saves = output_saves() + ["i(vvdd)"] + meter_saves()
    title = "pecsar_adc supply power, every transistor, fast mode"
    return converter_deck(env, top, False, title, vinp, vinn, single_reset(release, vdd), saves, stop)


# ---------------------------------------------------------------------------
# Held-input conversions
# ---------------------------------------------------------------------------
def evaluate(time, signals, period, step0, vdd, power=True):
    """Figures of the held-input run from its waveforms."""
    words = codes.decode_words(time, signals, vdd, period / 2)
    eoc_edges = codes.rising_edges(time, signals["EOC"], vdd / 2)
    for eoc, word in zip(eoc_edges, words):
        print(f"EOC at {eoc * 1e9:.0f} ns: code {word}")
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
        figures.update(block_power(time, signals, eoc_edges[0], eoc_edges[-1], vdd))

    for index, (code, word, error) in enumerate(zip(HELD_CODES, measured, errors)):
        figures[f"code_{index}"] = word
        print(f"input at code centre {code}: code {word}, error {error:+.2f} LSB")
    return figures


def held_readings(time, signals, period, vdd, calibrate=False):
    """Differential top plate before each of the 80 decisions, one row a held code, bit 9 first.
    Every CMPCLK edge after the second release, or after the calibration that follows it,
    must be a scheduled decision."""
    missing = [name for name in ("TOPP", "TOPN", "CMPCLK") if name not in signals]
    if missing:
        raise codes.RecordError(f"missing waveforms: {', '.join(missing)}")
    _, _, release, first_step0, _, _ = schedule(period, calibrate)
    expected = residue.conversion_decisions(held_starts(period, calibrate), period)
    after = time >= (first_step0 if calibrate else release)
    instants = residue.decision_times(time[after], signals["CMPCLK"][after], vdd, expected, period)
    return residue.readings(time, signals["TOPP"] - signals["TOPN"], instants)


def unit_weight(params):
    """Top-plate LSB: the mean unit weight of the measured arrays."""
    return float(np.sum(params.weights) / (codes.FULL_CODE - 1))


def top_plate_figures(params, readings, words, vdd):
    """Top plates against the model on the transistors' own bit paths, and the fractional codes."""
    words = np.asarray(words, dtype=int)
    inputs = np.array([codes.centre_input(code, vdd) for code in HELD_CODES])
    if readings.shape != (len(HELD_CODES), model.BITS) or words.shape != (len(HELD_CODES),):
        raise codes.RecordError(f"{readings.shape} readings and {words.shape} codes for "
                                f"{len(HELD_CODES)} held inputs")
    unit = unit_weight(params)
    sampled = model.sampled(params, params.common_mode + inputs / 2, params.common_mode - inputs / 2)
    predicted = model.decision_voltages(params, sampled, words)
    worst, errors = residue.top_plate_error(readings, predicted, unit)
    for code, word, row in zip(HELD_CODES, words, errors):
        print(f"top plate at code centre {code} (code {word}): transistors less model in LSB, "
              "bits 9 to 0 " + " ".join(f"{e:+.3f}" for e in row))

    fractions = residue.fractional_codes(words, readings[:, -1], params.weights[-1], unit)
    fraction_worst, fraction_errors, gain, offset = codes.best_fit_fraction(inputs, fractions, vdd)
    for code, value, error in zip(HELD_CODES, fractions, fraction_errors):
        print(f"fractional code at code centre {code}: {value:.3f}, error {error:+.3f} LSB")
    return {
        "top_plate_model_lsb": worst,
        "fractional_code_error_lsb": fraction_worst,
        "fraction_fit_gain": gain,
        "top_plate_lsb_mv": unit * 1e3,
    }


def calibration_figures(time, signals, period, vdd):
    """Trim code and short of the calibration after the second release, which must hold
    exactly the scheduled votes and end before the first step 0."""
    missing = [name for name in ["SHORT", "SE"] + [f"TRIM{k}" for k in range(7)] if name not in signals]
    if missing:
        raise codes.RecordError(f"missing waveforms: {', '.join(missing)}")
    _, _, release, first_step0, _, _ = schedule(period, True)
    rises = codes.rising_edges(time, signals["SHORT"], vdd / 2)
    falls = codes.falling_edges(time, signals["SHORT"], vdd / 2)
    rises, falls = rises[rises > release], falls[falls > release]
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0] < first_step0:
        raise codes.RecordError("SHORT after the second release rises at "
                                + " ".join(f"{t * 1e9:.0f}" for t in rises) + " ns and falls at "
                                + " ".join(f"{t * 1e9:.0f}" for t in falls) + " ns, not once before "
                                f"the first step 0 at {first_step0 * 1e9:.0f} ns")
    window = (time >= rises[0]) & (time <= falls[0])
    votes = codes.rising_edges(time[window], signals["CMPCLK"][window], vdd / 2)
    if len(votes) != CALIBRATION_VOTES:
        raise codes.RecordError(f"{len(votes)} comparator decisions while shorted, "
                                f"{CALIBRATION_VOTES} expected")
    if np.max(signals["SE"][window]) > vdd / 2:
        raise codes.RecordError("SE rose while the top plates were shorted")
    code = 0
    for bit in range(7):
        level = np.interp(first_step0, time, signals[f"TRIM{bit}"])
        code |= int(level > vdd / 2) << bit
    if code % 2 != 1:
        raise codes.RecordError(f"trim code {code} after the calibration is even, so not centred")
    print(f"calibration: SHORT from {rises[0] * 1e9:.1f} to {falls[0] * 1e9:.1f} ns, "
          f"{len(votes)} decisions, trim code {code} ({code - decks.UNTRIMMED:+d} from {decks.UNTRIMMED})")
    return {"calibration_trim_code": code,
            "calibration_short_ns": (falls[0] - rises[0]) * 1e9}


# ---------------------------------------------------------------------------
# Sine points
# ---------------------------------------------------------------------------
def sine_figures(time, signals, period, vdd, sine, params):
    """Sampled top plates of the sine points against the model at each hold, lag included."""
    missing = [name for name in ("TOPP", "TOPN", "CMPCLK", "SE", "INP", "INN") if name not in signals]
    if missing:
        raise codes.RecordError(f"missing waveforms: {', '.join(missing)}")
    release, starts, _, _, _ = sine_schedule(period)
    after = time >= release
    expected = residue.conversion_decisions(starts, period)
    decisions = residue.decision_times(time[after], signals["CMPCLK"][after], vdd, expected, period)
    holds = residue.sampling_instants(time[after], signals["SE"][after], vdd,
                                      np.array(starts) + 3 * period, period)

    # The sources must be the sine that the model is given
    vinp, vinn, slope_p, slope_n = sine.inputs(time)
    drift = max(np.max(np.abs(signals["INP"] - vinp)), np.max(np.abs(signals["INN"] - vinn)))
    if drift > 1e-3:
        raise codes.RecordError(f"the sine sources differ from the model's sine by {drift * 1e3:.2f} mV")

    holds, first = holds[SINE_WARMUP:], decisions[SINE_WARMUP:, 0]
    measured = residue.readings(time, signals["TOPP"] - signals["TOPN"], first)
    vinp, vinn, slope_p, slope_n = sine.inputs(holds)
    predicted = model.sampled(params, vinp, vinn, slope_p, slope_n)
    still = model.sampled(params, vinp, vinn)
    unit = unit_weight(params)
    worst, errors = residue.top_plate_error(measured, predicted, unit)

    angle = np.degrees(2 * np.pi * sine.frequency * holds + sine.phase) % 360
    print(f"model tracking tau {model.tracking_tau(params, params.common_mode) * 1e9:.2f} ns at the common mode, "
          f"top plate {params.top_capacitance * 1e12:.3f} pF, source {params.source_ohms:.0f} Ohm")
    for number in range(len(holds)):
        lag = (predicted[number] - still[number]) / unit
        # the shift of the hold that would account for the difference
        shift = (measured[number] - predicted[number]) / (params.sampling_gain * (slope_p[number] - slope_n[number]))
        print(f"sine point {number} held at {holds[number] * 1e9:.2f} ns, {angle[number]:.1f} deg: "
              f"input {(vinp[number] - vinn[number]) / unit:+.1f} LSB, model lag {lag:+.2f} LSB, "
              f"top plate {measured[number] * 1e3:+.3f} mV against {predicted[number] * 1e3:+.3f} mV, "
              f"{errors[number]:+.3f} LSB ({shift * 1e12:+.0f} ps of hold)")
    return {
        "top_plate_sine_lsb": worst,
        "sine_lag_lsb": float(np.max(np.abs(predicted - still)) / unit),
        "sine_frequency_khz": sine.frequency / 1e3,
    }


# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------
def supply_power(time, ivdd, start, stop, vdd):
    """Mean VDD power in uW between two instants."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise codes.RecordError(f"no record between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    charge = TRAPEZOID(-ivdd[window], time[window])
    return vdd * charge / (time[window][-1] - time[window][0]) * 1e6


def block_power(time, signals, start, stop, vdd):
    """Total supply power and its split by block between two instants; the blocks must
    add up to the total."""
    figures = {"power_uw": supply_power(time, signals["IVDD"], start, stop, vdd)}
    # A meter's current flows into the block, the supply's out of it
    for group in GROUPS:
        figures[f"power_{group}_uw"] = supply_power(time, -signals[f"I_{group}"], start, stop, vdd)
    blocks = sum(figures[f"power_{group}_uw"] for group in GROUPS)
    if abs(blocks - figures["power_uw"]) > 0.01 * figures["power_uw"]:
        raise codes.RecordError(f"the blocks draw {blocks:.2f} uW and the supply {figures['power_uw']:.2f} uW")
    return figures


def power_figures(time, signals, period, vdd):
    """Power over the measured conversions, EOC edge to EOC edge, and over each one."""
    _, _, ends, _ = plain_schedule(period, POWER_WARMUP + POWER_MEASURED)
    eoc_edges = codes.rising_edges(time, signals["EOC"], vdd / 2)
    if len(eoc_edges) != len(ends) or np.max(np.abs(eoc_edges - np.array(ends))) > period / 4:
        raise codes.RecordError("power run EOC edges " + " ".join(f"{t * 1e9:.0f}" for t in eoc_edges)
                                + " ns differ from the schedule " + " ".join(f"{t * 1e9:.0f}" for t in ends))
    words = codes.decode_words(time, signals, vdd, period / 2)
    for number, (start, stop) in enumerate(zip(eoc_edges[POWER_WARMUP - 1:-1], eoc_edges[POWER_WARMUP:])):
        power = supply_power(time, signals["IVDD"], start, stop, vdd)
        print(f"power conversion {number + 1} at code centre {POWER_CODE} (code {words[POWER_WARMUP + number]}): "
              f"{power:.2f} uW")
    return block_power(time, signals, eoc_edges[POWER_WARMUP - 1], eoc_edges[-1], vdd)


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------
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


def metered_top(work):
    """Top level whose blocks draw VDD each through a 0 V source of its group, for the power split."""
    lines = (ROOT / "cells" / "pecsar_adc.spice").read_text().split("\n")
    metered, found = [], set()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in SUPPLY_GROUPS:
            # the instance's last line ends in VDD VSS and the cell name
            end = index
            while end + 1 < len(lines) and lines[end + 1].startswith("+"):
                end += 1
            found.add(words[0])
            last = lines[end].split()
            if len(last) < 3 or last[-3] != "VDD":
                raise codes.RecordError(f"{words[0]} of pecsar_adc does not end in VDD VSS")
            group = SUPPLY_GROUPS[words[0]]
            lines[end] = " ".join(last[:-3] + [f"VDD_{group}"] + last[-2:])
    missing = set(SUPPLY_GROUPS) - found
    if missing:
        raise codes.RecordError(f"pecsar_adc has no instance {', '.join(sorted(missing))}")
    for line in lines:
        if line.split()[:1] == [".ends"]:
            metered += [f"vmeter_{group} VDD VDD_{group} 0" for group in GROUPS]
        metered.append(line)
    top = work / "pecsar_adc_metered.spice"
    top.write_text("\n".join(metered))
    return top


def run_folder(env, work):
    work.mkdir(parents=True, exist_ok=True)
    decks.kit_cells(env["SIGNOFF_NETLIST"], work / "bench_cells.spice", KIT_CELLS)
    (work / "waves.dat").unlink(missing_ok=True)
    return work


def collect(run, note):
    cpu, wall = run.collect()
    print(f"{run.name}: ngspice CPU time {cpu:.1f} s, wall {wall:.0f} s, {note}, log in {run.log}")


def read(work, names):
    return codes.read_waveforms(work / "waves.dat", names)


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not env.get(key):
            sys.exit(f"adc bench: {key} is not set")
    work = Path(env["SIGNOFF_DIR"])
    whole = whole_transistors(env)
    extra = typical_fast(env)
    calibrate = calibrating(env)
    vdd = float(env["SIGNOFF_VDD"])
    mode = "fast mode" if decks.fast_mode(env) else "slow mode"
    runs = []
    try:
        # Held inputs, started first since they need no model parameters
        run_folder(env, work)
        top = metered_top(work) if whole else mixed_top(work)
        text, period, step0, _ = held_deck(env, top, not whole, calibrate)
        (work / "adc.sp").write_text(text)
        if whole:
            print("held inputs: sequencer with every transistor")
        else:
            print("held inputs: sequencer registers and logic in Icarus (d_cosim), "
                  "cells at the analog blocks as transistors"
                  + (", CAL high: calibrated after each release" if calibrate else ", CAL low"))
        runs.append(held := decks.Background(work, "adc"))

        if extra and not whole:
            power_work = run_folder(env, work / "power")
            (power_work / "power.sp").write_text(power_deck(env, metered_top(power_work)))
            print(f"power: sequencer with every transistor, {POWER_WARMUP} warm-up and "
                  f"{POWER_MEASURED} measured conversions")
            runs.append(power_run := decks.Background(power_work, "power"))

        # Model parameters from the block runs at this corner and mode
        params, _ = model_bench.measure(env, work / "model", full=extra)

        if extra:
            sine_work = run_folder(env, work / "sine")
            sine = model_sine(params, sine_schedule(period)[3])
            (sine_work / "sine.sp").write_text(sine_deck(env, mixed_top(sine_work), sine))
            print(f"sine: {sine.frequency / 1e3:.2f} kHz, {model_bench.SINE_DBFS} dBFS, "
                  f"{SINE_POINTS} points at {math.degrees(SINE_PHASE):.0f} deg and "
                  f"{math.degrees(SINE_PHASE) + 180:.0f} deg, co-simulated sequencer")
            runs.append(sine_run := decks.Background(sine_work, "sine"))

        collect(held, mode)
        if extra and not whole:
            collect(power_run, "every transistor")
        if extra:
            collect(sine_run, "co-simulated")
    except model_bench.ERRORS as error:
        for run in runs:
            run.stop()
        sys.exit(f"adc bench: {error}")

    inputs = [codes.centre_input(code, vdd) for code in HELD_CODES]
    predicted = model.held_codes(params, inputs)
    try:
        names = METERED_WAVES if whole else WAVES
        time, signals = read(work, names + (CALIBRATION_WAVES if calibrate else []))
        figures = evaluate(time, signals, period, step0, vdd, power=whole)
        if calibrate:
            figures.update(calibration_figures(time, signals, period, vdd))
        measured = [figures[f"code_{index}"] for index in range(len(HELD_CODES))]
        figures["model_error_lsb"] = model.worst_difference(predicted, measured)
        readings = held_readings(time, signals, period, vdd, calibrate)
        figures.update(top_plate_figures(params, readings, measured, vdd))
        if extra and not whole:
            figures.update(power_figures(*read(work / "power", POWER_WAVES), period, vdd))
        if extra:
            figures.update(sine_figures(*read(work / "sine", SINE_WAVES), period, vdd, sine, params))
    except codes.RecordError as error:
        sys.exit(f"adc bench: {error}")
    for code, word, guess in zip(HELD_CODES, measured, predicted):
        print(f"model at code centre {code}: code {guess}, transistors {word}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
