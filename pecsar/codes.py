# ---------------------------------------------------------------------------
# codes.py  output-word decoding and best-fit code error
# ---------------------------------------------------------------------------
import numpy as np

BITS = 10
FULL_CODE = 1 << BITS
MID_CODE = FULL_CODE // 2


class RecordError(ValueError):
    """A waveform record that cannot be decoded."""


def ideal_code(vdiff, vdd):
    """Code of a differential input, offset binary, LSB = 2 VDD / 1024, no attenuation."""
    return MID_CODE + vdiff * FULL_CODE / (2.0 * vdd)


def centre_input(code, vdd):
    """Differential input at the centre of a code of the ideal transfer."""
    return (code - MID_CODE + 0.5) * 2.0 * vdd / FULL_CODE


def read_waveforms(path, names):
    """Columns of an ngspice wrdata file, one (time, value) pair a vector, named in order."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    rows = []
    width = 2 * len(names)
    for number, line in enumerate(lines, 1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != width:
            raise RecordError(f"{path}:{number}: {len(parts)} columns, expected {width}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise RecordError(f"{path}: no waveform data")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def rising_edges(time, signal, threshold):
    """Times where the signal crosses the threshold upwards, linearly interpolated."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, signal, threshold):
    """Times where the signal crosses the threshold downwards, linearly interpolated."""
    return rising_edges(time, -np.asarray(signal), -threshold)


def sample_word(time, bits, at, threshold):
    """Word formed from bit waveforms (MSB first) at one instant."""
    word = 0
    for bit in bits:
        word = (word << 1) | int(np.interp(at, time, bit) > threshold)
    return word


def decode_words(time, signals, vdd, delay):
    """Words at each rising EOC, read a delay after the edge.
    signals holds EOC and D9 ... D0 under those names."""
    names = [f"D{i}" for i in range(BITS - 1, -1, -1)]
    missing = [n for n in ["EOC"] + names if n not in signals]
    if missing:
        raise RecordError(f"missing waveforms: {', '.join(missing)}")
    threshold = vdd / 2
    words = []
    for edge in rising_edges(time, signals["EOC"], threshold):
        at = edge + delay
        if at > time[-1]:
            break
        words.append(sample_word(time, [signals[n] for n in names], at, threshold))
    return words


def line_fit(ideal, values):
    """Least-squares gain and offset of values against ideal codes, and what they leave."""
    gain, offset = np.polyfit(ideal, values, 1)
    if gain <= 0:
        raise RecordError(f"codes fall as the input rises (gain {gain:.3f}): bit order or sign is wrong")
    errors = values - (gain * ideal + offset)
    return float(np.max(np.abs(errors))), errors, float(gain), float(offset)


def checked_pairs(inputs, values):
    inputs = np.asarray(inputs, dtype=float)
    values = np.asarray(values, dtype=float)
    if inputs.ndim != 1 or inputs.shape != values.shape or len(values) < 3:
        raise RecordError(f"need at least three codes with their inputs, got {values.size} and {inputs.size}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(values))):
        raise RecordError("codes or inputs are not finite")
    return inputs, values


def best_fit_error(inputs, codes, vdd):
    """Worst code error after a least-squares gain and offset against the ideal transfer.
    Returns (worst absolute error in LSB, errors, gain, offset)."""
    inputs, codes = checked_pairs(inputs, codes)
    # Code k covers inputs from k to k+1 of the ideal scale, so its centre is k + 0.5
    return line_fit(ideal_code(inputs, vdd) - 0.5, codes)


def best_fit_fraction(inputs, fractions, vdd):
    """Worst error of fractional codes after a least-squares gain and offset against the
    ideal transfer, where code k + f stands for the input at k + f of the ideal scale.
    Returns (worst absolute error in LSB, errors, gain, offset)."""
    inputs, fractions = checked_pairs(inputs, fractions)
    return line_fit(ideal_code(inputs, vdd), fractions)
