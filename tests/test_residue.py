# ---------------------------------------------------------------------------
# test_residue.py  SAR path, decision reading and residue fit
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from pecsar import codes, decks, residue, residue_bench

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 100e-9
HELD = residue_bench.HELD_CODES
WARMUP = residue_bench.WARMUP_CODE
GAIN = 1.0
ATTENUATION = 0.96
OFFSET = 0.4e-3
TOP_LSB = ATTENUATION * 2 * VDD / 1024
FIT_COUNT = len(residue.FIT_STEPS)


def ideal_residues(held=HELD, gain=GAIN, attenuation=ATTENUATION, offset=OFFSET):
    """Residue before each decision of every conversion, warm-up first."""
    rows = []
    for code in [WARMUP] + list(held):
        path = residue.sar_path(code)
        vin = codes.centre_input(code, VDD)
        rows.append([gain * vin - attenuation * residue.dac_input(path[s], VDD) + offset
                     for s in range(residue.SAMPLE_STEP, residue.STEPS)])
    return np.array(rows)


def orthogonal_pattern(held, peak):
    """Errors on the fitted decisions that the three-term fit leaves whole, scaled to a peak."""
    vin = np.repeat([codes.centre_input(c, VDD) for c in held], FIT_COUNT)
    vdac = np.array([[residue.dac_input(residue.sar_path(c)[s], VDD) for s in residue.FIT_STEPS]
                     for c in held]).ravel()
    columns = np.column_stack([vin, -vdac, np.ones_like(vin)])
    pattern = np.sin(np.arange(len(vin)) * 1.7)
    pattern -= columns @ np.linalg.lstsq(columns, pattern, rcond=None)[0]
    return (peak * pattern / np.max(np.abs(pattern))).reshape(len(held), FIT_COUNT)


def record(values, delay=0.4e-9, drop=None, swap=False, common=0.9):
    """TOPP, TOPN and CMPCLK with each value held from 45 ns before its decision to 5 ns after."""
    expected = residue.decision_schedule(len(values), PERIOD) + delay
    time = np.arange(0, expected[-1, -1] + PERIOD, 0.5e-9)
    difference = np.zeros_like(time)
    cmpclk = np.zeros_like(time)
    for row, (row_times, row_values) in enumerate(zip(expected, values)):
        for number, (at, value) in enumerate(zip(row_times, row_values)):
            difference[(time > at - 45e-9) & (time <= at + 5e-9)] = value
            if drop != (row, number):
                cmpclk[(time > at) & (time < at + PERIOD / 2)] = VDD
    topp, topn = common + difference / 2, common - difference / 2
    if swap:
        topp, topn = topn, topp
    return time, {"TOPP": topp, "TOPN": topn, "CMPCLK": cmpclk}


def evaluate(values, held=HELD, **kwargs):
    time, signals = record(values, **kwargs)
    return residue.evaluate(time, signals, VDD, PERIOD, held, WARMUP)


# SAR path

def test_sar_path_of_a_known_code():
    # 413 = 01 1001 1101
    assert residue.sar_path(413) == [512, 512, 512, 512, 256, 384, 448, 416, 400, 408, 412, 414, 413]


@pytest.mark.parametrize("code", [0, 1, 511, 512, 1022, 1023])
def test_sar_path_ends_on_the_code(code):
    path = residue.sar_path(code)
    assert path[residue.SAMPLE_STEP] == residue.PRESET
    assert path[-1] == code | 1


def test_dac_input_is_zero_at_the_preset():
    assert residue.dac_input(512, VDD) == 0
    assert residue.dac_input(513, VDD) == pytest.approx(2 * VDD / 1024)


# Fit

def test_linear_residues_leave_no_error():
    figures, errors = evaluate(ideal_residues())
    assert figures["residue_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["fit_gain"] == pytest.approx(GAIN)
    assert figures["fit_attenuation"] == pytest.approx(ATTENUATION)
    assert figures["fit_offset_mv"] == pytest.approx(OFFSET * 1e3)


@pytest.mark.parametrize("peak", [1e-3, 2e-3])
def test_known_pattern_gives_its_peak(peak):
    values = ideal_residues()
    pattern = orthogonal_pattern(HELD, peak)
    values[1:, residue.FIT_STEPS.start - residue.SAMPLE_STEP:] += pattern
    figures, errors = evaluate(values)
    assert figures["residue_mv"] == pytest.approx(peak * 1e3, rel=1e-6)
    assert figures["residue_lsb"] == pytest.approx(peak / TOP_LSB, rel=1e-6)
    assert errors == pytest.approx(pattern, abs=1e-9)


def test_early_decisions_are_not_fitted():
    values = ideal_residues()
    values[1:, 0] += 50e-3
    values[1:, 1] -= 50e-3
    figures, _ = evaluate(values)
    assert figures["residue_mv"] == pytest.approx(0, abs=1e-6)


def test_swapped_top_plates_are_caught():
    with pytest.raises(codes.RecordError, match="sign"):
        evaluate(ideal_residues(), swap=True)


def test_swapped_array_sign_is_caught():
    with pytest.raises(codes.RecordError, match="sign"):
        evaluate(ideal_residues(attenuation=-ATTENUATION))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_signs_and_orders(sign, order):
    held = HELD[::order]
    values = ideal_residues(held)
    errors = np.zeros((len(held), FIT_COUNT))
    errors[1, 2] = sign * 3e-3
    errors[6, 5] = -sign * 2e-3
    values[1:, residue.FIT_STEPS.start - residue.SAMPLE_STEP:] += errors
    figures, fitted = evaluate(values, held=held)
    # The fit spreads part of each error over the others, but the larger stays the worst
    worst = residue.worst_by_code(fitted)
    assert np.argmax(np.abs(worst)) == 1
    assert np.sign(worst[1]) == sign
    assert np.sign(worst[6]) == -sign
    assert figures["residue_mv"] == pytest.approx(abs(worst[1]) * 1e3)


@pytest.mark.parametrize("row", [[1.0, -3.0, 2.0], [-3.0, 1.0, 2.0], [2.0, 1.0, -3.0], [3.0, -1.0, -2.0]])
def test_worst_by_code_keeps_the_sign(row):
    assert residue.worst_by_code([row, row[::-1]]) == pytest.approx([row[np.argmax(np.abs(row))]] * 2)


def test_too_few_residues_fail():
    with pytest.raises(codes.RecordError, match="too few"):
        residue.residue_fit([0.1, 0.2, 0.3], [0.1, 0.2, 0.3], [0, 0, 0])


# Records

def test_missing_decision_fails():
    with pytest.raises(codes.RecordError, match="decisions read"):
        evaluate(ideal_residues(), drop=(4, 3))


def test_late_decisions_fail():
    with pytest.raises(codes.RecordError, match="scheduled"):
        evaluate(ideal_residues(), delay=PERIOD / 4)


def test_short_record_fails():
    time, signals = record(ideal_residues()[:5])
    with pytest.raises(codes.RecordError, match="record ends"):
        residue.evaluate(time, signals, VDD, PERIOD, HELD, WARMUP)


def test_missing_waveform_fails():
    time, signals = record(ideal_residues())
    del signals["CMPCLK"]
    with pytest.raises(codes.RecordError, match="missing"):
        residue.evaluate(time, signals, VDD, PERIOD, HELD, WARMUP)


@pytest.mark.parametrize("case", ["residue_garbled.dat", "residue_truncated.dat", "no_such_file.dat"])
def test_bad_records_fail(case):
    with pytest.raises(codes.RecordError):
        time, signals = codes.read_waveforms(CASES / case, residue_bench.WAVES)
        residue.evaluate(time, signals, VDD, PERIOD, HELD, WARMUP)


# Stand-in sequencer

def test_steps_follow_the_sequencer():
    table = residue_bench.step_table([WARMUP] + HELD)
    assert len(table) == residue.STEPS * (len(HELD) + 1) + 1
    first = table[residue.STEPS:2 * residue.STEPS]
    assert [row[0] for row in first] == [0, 1, 1] + [0] * 10
    assert [row[1] for row in first] == [0, 0, 0] + [1] * 10
    assert [row[2] for row in first] == residue.sar_path(HELD[0])


def test_register_changes_after_its_clock_edge():
    text = decks.register([0, 1, 1, 0], PERIOD, VDD)
    points = np.array(text.split(), dtype=float).reshape(-1, 2)
    rise = PERIOD / 2 + decks.CLOCK_TO_Q
    fall = PERIOD / 2 + 2 * PERIOD + decks.CLOCK_TO_Q
    assert points[:, 0] == pytest.approx([0, rise, rise + decks.REGISTER_EDGE,
                                          fall, fall + decks.REGISTER_EDGE])
    assert points[:, 1] == pytest.approx([0, 0, VDD, VDD, 0])
