# ---------------------------------------------------------------------------
# residue.py  SAR path, decision reading and top-plate residue fit
# ---------------------------------------------------------------------------
import numpy as np

from pecsar import codes
from pecsar.codes import RecordError

STEPS = 13
SAMPLE_STEP = 3
PRESET = codes.MID_CODE

# Decisions of bits 7 to 0, the last eight of a conversion
FIT_STEPS = range(5, STEPS)


def sar_path(code):
    """P-side code on the bottom plates in each of steps 0 to 12 on the ideal path to code.
    Step 3 tests bit 9 with the preset, step s tests bit 12 - s."""
    if not 0 <= code < codes.FULL_CODE:
        raise ValueError(f"code {code} out of range")
    path = [PRESET] * SAMPLE_STEP
    for step in range(SAMPLE_STEP, STEPS):
        bit = STEPS - 1 - step
        decided = code >> (bit + 1) << (bit + 1)
        path.append(decided | (1 << bit))
    return path


def dac_input(code, vdd):
    """Differential input that the tested code balances, LSB = 2 VDD / 1024."""
    return (code - PRESET) * 2.0 * vdd / codes.FULL_CODE


def decision_schedule(conversions, period):
    """Times at which CMPCLK should rise, one list of steps 3 to 12 a conversion.
    The clock rises at period/2 + k*period, and edge k starts step k + 1 of the run, so step 0
    of the first conversion is the half period from time 0. CMPCLK rises with the falling clock
    in the middle of each step."""
    times = []
    for conversion in range(conversions):
        first = conversion * STEPS
        times.append([(first + step) * period for step in range(SAMPLE_STEP, STEPS)])
    return np.array(times)


def on_schedule(edges, expected, period, what):
    """Edges checked one by one against the scheduled instants, within an eighth of a step."""
    flat = np.asarray(expected, dtype=float).ravel()
    if len(edges) != len(flat):
        raise RecordError(f"{len(edges)} {what}s read, {len(flat)} expected")
    late = np.abs(edges - flat)
    if np.max(late) > period / 8:
        worst = int(np.argmax(late))
        raise RecordError(f"{what} {worst} at {edges[worst] * 1e9:.1f} ns, "
                          f"scheduled at {flat[worst] * 1e9:.1f} ns")
    return edges


def decision_times(time, cmpclk, vdd, expected, period):
    """Rising CMPCLK crossings of a tenth of VDD, one a scheduled decision."""
    edges = on_schedule(codes.rising_edges(time, cmpclk, 0.1 * vdd), expected, period, "decision")
    return edges.reshape(np.shape(expected))


def residue_fit(vin, vdac, vres):
    """Least-squares fit vres = g*vin - a*vdac + o. Returns g, a, o and the errors."""
    vin, vdac, vres = (np.asarray(x, dtype=float).ravel() for x in (vin, vdac, vres))
    if not len(vin) == len(vdac) == len(vres):
        raise RecordError(f"{len(vin)} inputs, {len(vdac)} codes and {len(vres)} residues")
    if len(vres) < 4:
        raise RecordError(f"{len(vres)} residues are too few for a three-term fit")
    if not np.all(np.isfinite(vres)):
        raise RecordError("residues are not finite")
    columns = np.column_stack([vin, -vdac, np.ones_like(vin)])
    (gain, attenuation, offset), *_ = np.linalg.lstsq(columns, vres, rcond=None)
    if gain <= 0 or attenuation <= 0:
        raise RecordError(f"sampling gain {gain:.3f} and attenuation {attenuation:.3f} must both be "
                          "positive: the sign of the top plates or of the array is wrong")
    return gain, attenuation, offset, vres - columns @ np.array([gain, attenuation, offset])


def evaluate(time, signals, vdd, period, held_codes, warmup_code):
    """Figures of a run whose first conversion is a warm-up. signals holds TOPP, TOPN and CMPCLK.
    Returns the figures and the errors in volts, one row of FIT_STEPS a held code."""
    missing = [n for n in ("TOPP", "TOPN", "CMPCLK") if n not in signals]
    if missing:
        raise RecordError(f"missing waveforms: {', '.join(missing)}")
    conversions = [warmup_code] + list(held_codes)
    expected = decision_schedule(len(conversions), period)
    if time[-1] < expected[-1, -1] + period / 4:
        raise RecordError(f"record ends at {time[-1] * 1e9:.1f} ns, before the last decision")
    edges = decision_times(time, signals["CMPCLK"], vdd, expected, period)
    difference = signals["TOPP"] - signals["TOPN"]

    steps = [s - SAMPLE_STEP for s in FIT_STEPS]
    vin, vdac, vres = [], [], []
    for row, code in enumerate(held_codes, start=1):
        path = sar_path(code)
        vin.append([codes.centre_input(code, vdd)] * len(steps))
        vdac.append([dac_input(path[s + SAMPLE_STEP], vdd) for s in steps])
        vres.append(np.interp(edges[row, steps], time, difference))
    gain, attenuation, offset, errors = residue_fit(vin, vdac, vres)
    errors = errors.reshape(len(held_codes), len(steps))

    lsb = attenuation * 2.0 * vdd / codes.FULL_CODE
    worst = float(np.max(np.abs(errors)))
    figures = {
        "residue_lsb": worst / lsb,
        "residue_mv": worst * 1e3,
        "fit_gain": gain,
        "fit_attenuation": attenuation,
        "fit_offset_mv": offset * 1e3,
    }
    return figures, errors


def worst_by_code(errors):
    """Signed error of largest magnitude in each row."""
    errors = np.asarray(errors)
    index = np.argmax(np.abs(errors), axis=1)
    return errors[np.arange(len(errors)), index]


# ---------------------------------------------------------------------------
# Top plates of the whole converter
# ---------------------------------------------------------------------------
def conversion_decisions(starts, period):
    """Times at which CMPCLK should rise in conversions whose step 0 begins at each of starts,
    steps 3 to 12 a row. CMPCLK rises with the falling clock in the middle of each step."""
    starts = np.asarray(starts, dtype=float)
    steps = np.arange(SAMPLE_STEP, STEPS)
    return starts[:, None] + steps[None, :] * period + period / 2


def sampling_instants(time, se, vdd, expected, period):
    """Falling SE crossings of half VDD, one a scheduled hold."""
    return on_schedule(codes.falling_edges(time, se, vdd / 2), expected, period, "hold")


def readings(time, difference, instants):
    """Differential top-plate voltage at each instant, which must lie within the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise RecordError("a reading instant lies outside the record")
    values = np.interp(instants, time, difference)
    if not np.all(np.isfinite(values)):
        raise RecordError("top-plate readings are not finite")
    return values


def top_plate_error(measured, predicted, unit):
    """Worst |measured - predicted| over unit, and every difference over unit with its sign."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.shape != predicted.shape or measured.size == 0:
        raise RecordError(f"{measured.size} readings against {predicted.size} predictions")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise RecordError("readings or predictions are not finite")
    if not unit > 0:
        raise RecordError(f"top-plate LSB of {unit} V")
    errors = (measured - predicted) / unit
    return float(np.max(np.abs(errors))), errors


def fractional_codes(words, last, bit0_weight, unit):
    """Codes extended by the residue left after bit 0.

    last is the top plate before the bit-0 decision, with bit 0 on the plates. A kept bit
    leaves that residue, a cleared one raises it by the bit-0 weight, and the residue over
    the top-plate LSB is the fraction of the code."""
    words = np.asarray(words)
    last = np.asarray(last, dtype=float)
    if words.shape != last.shape or words.size == 0:
        raise RecordError(f"{words.size} codes against {last.size} residues")
    if not np.all(np.isfinite(last)):
        raise RecordError("residues are not finite")
    if not (bit0_weight > 0 and unit > 0):
        raise RecordError(f"bit-0 weight {bit0_weight} V and top-plate LSB {unit} V must be positive")
    kept = words & 1
    return words + (last + (1 - kept) * bit0_weight) / unit
