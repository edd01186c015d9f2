# ---------------------------------------------------------------------------
# test_top_plates.py  adc top plates, fractional codes, sine points and power
# ---------------------------------------------------------------------------
import os
import stat
from dataclasses import replace

import numpy as np
import pytest

from pecsar import adc_bench, codes, decks, model, ngspice, residue

VDD = 1.8
PERIOD = 100e-9
STEP = 0.25e-9
HELD = adc_bench.HELD_CODES


def parameters(**changes):
    """Ideal arrays of 0.97 attenuation, a small offset, and a tracking lag of about 7.7 ns."""
    unit = 0.97 * 2 * VDD / 1024 / 2
    values = dict(vdd=VDD, temperature=300.0, clock_period=PERIOD,
                  weights_p=model.UNITS * unit, weights_n=model.UNITS * unit,
                  sampling_gain=0.97, sampling_offset=0.3e-3, residue=np.zeros(3),
                  comparator_offset=0.0, top_capacitance=5.9e-12, source_ohms=1000.0,
                  switch_levels=np.array([0.1, 0.5, 0.9, 1.3, 1.7]),
                  switch_ohms=np.array([280.0, 290.0, 300.0, 320.0, 350.0]))
    values.update(changes)
    return model.Parameters(**values)


def held_record(values, extra=None, drop=None):
    """TOPP, TOPN and CMPCLK of the held-input schedule, each value held around its decision.
    The run before the second reset makes decisions of its own, which are not read."""
    expected = residue.conversion_decisions(adc_bench.held_starts(PERIOD), PERIOD)
    time = np.arange(0, adc_bench.schedule(PERIOD)[5], STEP)
    difference = np.zeros_like(time)
    cmpclk = np.zeros_like(time)
    early = adc_bench.schedule(PERIOD)[0] + np.arange(6, 9) * PERIOD + PERIOD / 4
    pulses = list(early)
    for row, (times, row_values) in enumerate(zip(expected, values)):
        for number, (at, value) in enumerate(zip(times, row_values)):
            difference[(time > at - 40e-9) & (time <= at + 5e-9)] = value
            if drop != (row, number):
                pulses.append(at)
    if extra is not None:
        pulses.append(extra)
    for at in pulses:
        cmpclk[(time >= at) & (time < at + PERIOD / 3)] = VDD
    return time, {"TOPP": 0.9 + difference / 2, "TOPN": 0.9 - difference / 2, "CMPCLK": cmpclk}


def model_readings(params, words):
    inputs = np.array([codes.centre_input(code, VDD) for code in HELD])
    top = model.sampled(params, 0.9 + inputs / 2, 0.9 - inputs / 2)
    return model.decision_voltages(params, top, words)


# Decisions of the held-input run

def test_readings_follow_the_decisions():
    values = np.arange(80).reshape(8, 10) * 1e-3
    time, signals = held_record(values)
    assert np.allclose(adc_bench.held_readings(time, signals, PERIOD, VDD), values)


def test_missing_decision_fails():
    time, signals = held_record(np.zeros((8, 10)), drop=(4, 9))
    with pytest.raises(codes.RecordError, match="79 decisions read, 80 expected"):
        adc_bench.held_readings(time, signals, PERIOD, VDD)


def test_extra_decision_fails():
    extra = adc_bench.held_starts(PERIOD)[2] + 1.5 * PERIOD
    time, signals = held_record(np.zeros((8, 10)), extra=extra)
    with pytest.raises(codes.RecordError, match="81 decisions read"):
        adc_bench.held_readings(time, signals, PERIOD, VDD)


def test_held_decisions_take_the_middle_of_steps_3_to_12():
    expected = residue.conversion_decisions([0.0, 1.3e-6], PERIOD)
    assert expected.shape == (2, 10)
    assert expected[0, 0] == pytest.approx(3.5 * PERIOD)
    assert expected[1, -1] == pytest.approx(1.3e-6 + 12.5 * PERIOD)


def test_missing_cmpclk_fails():
    time, signals = held_record(np.zeros((8, 10)))
    del signals["CMPCLK"]
    with pytest.raises(codes.RecordError, match="missing"):
        adc_bench.held_readings(time, signals, PERIOD, VDD)


# Top plates against the model

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_top_plate_difference_in_both_orders(order, sign):
    measured = np.array([1.0, 2.0, 3.0, 4.0])[::order] * 1e-3
    predicted = measured + sign * np.array([0.1, 0.3, 0.2, 0.05])[::order] * 1e-3
    worst, errors = residue.top_plate_error(measured, predicted, 1e-3)
    assert worst == pytest.approx(0.3)
    assert errors[np.argmax(np.abs(errors))] == pytest.approx(-sign * 0.3)


@pytest.mark.parametrize("measured, predicted, unit", [
    (np.zeros(3), np.zeros(4), 1e-3),
    (np.zeros(0), np.zeros(0), 1e-3),
    (np.array([0.0, np.nan]), np.zeros(2), 1e-3),
    (np.zeros(2), np.zeros(2), 0.0),
])
def test_garbled_top_plates_fail(measured, predicted, unit):
    with pytest.raises(codes.RecordError):
        residue.top_plate_error(measured, predicted, unit)


def test_model_on_its_own_readings_has_no_error():
    params = parameters()
    words = model.held_codes(params, [codes.centre_input(code, VDD) for code in HELD])
    figures = adc_bench.top_plate_figures(params, model_readings(params, words), words, VDD)
    assert figures["top_plate_model_lsb"] < 1e-9
    assert figures["fractional_code_error_lsb"] < 1e-9


@pytest.mark.parametrize("shift", [0.04, -0.07])
def test_known_top_plate_difference(shift):
    params = parameters()
    unit = adc_bench.unit_weight(params)
    words = model.held_codes(params, [codes.centre_input(code, VDD) for code in HELD])
    readings = model_readings(params, words)
    readings[5, 3] += shift * unit
    figures = adc_bench.top_plate_figures(params, readings, words, VDD)
    assert figures["top_plate_model_lsb"] == pytest.approx(abs(shift))


def test_gain_off_by_a_percent_is_seen_at_the_top_plates():
    params = parameters()
    words = model.held_codes(params, [codes.centre_input(code, VDD) for code in HELD])
    readings = model_readings(replace(params, sampling_gain=params.sampling_gain * 1.01), words)
    figures = adc_bench.top_plate_figures(params, readings, words, VDD)
    # 1% of 449.5 LSB at the ends of the range
    assert figures["top_plate_model_lsb"] == pytest.approx(4.5, abs=0.1)


def test_readings_of_the_wrong_shape_fail():
    params = parameters()
    with pytest.raises(codes.RecordError):
        adc_bench.top_plate_figures(params, np.zeros((7, 10)), HELD[:7], VDD)


# Fractional codes

def test_fractional_code_known_answer():
    # bit 0 kept leaves the residue, bit 0 cleared adds the bit-0 weight back, and a
    # wrong last decision gives the same fraction as a right one
    words = np.array([100, 101, 101, 100])
    last = np.array([-0.3e-3, 0.6e-3, 0.45e-3, 0.25e-3])
    fractions = residue.fractional_codes(words, last, 1.2e-3, 1.0e-3)
    assert fractions == pytest.approx([100.9, 101.6, 101.45, 101.45], abs=1e-12)


@pytest.mark.parametrize("words, last, weight, unit", [
    (np.array([1, 2]), np.array([0.1]), 1e-3, 1e-3),
    (np.array([1]), np.array([np.inf]), 1e-3, 1e-3),
    (np.array([1]), np.array([0.0]), -1e-3, 1e-3),
    (np.array([1]), np.array([0.0]), 1e-3, 0.0),
])
def test_garbled_fractional_inputs_fail(words, last, weight, unit):
    with pytest.raises(codes.RecordError):
        residue.fractional_codes(words, last, weight, unit)


def test_fraction_fit_known_error():
    inputs = [codes.centre_input(code, VDD) for code in HELD]
    fractions = np.array(HELD) + 0.5
    fractions[4] += 0.3
    worst, errors, gain, _ = codes.best_fit_fraction(inputs, fractions, VDD)
    # the fit takes 1/8 of a lone error into its offset, and a little into its gain
    assert errors[4] == pytest.approx(0.3 * 7 / 8, abs=0.005)
    assert worst == pytest.approx(errors[4])
    assert gain == pytest.approx(1.0, abs=1e-3)


def test_fraction_fit_refuses_a_falling_transfer():
    inputs = [codes.centre_input(code, VDD) for code in HELD]
    with pytest.raises(codes.RecordError, match="sign"):
        codes.best_fit_fraction(inputs, -np.array(HELD, dtype=float), VDD)


def test_missing_code_shows_in_the_fraction():
    # Every code from 512 up shifted by one, with the residue that goes with it
    params = parameters()
    inputs = [codes.centre_input(code, VDD) for code in HELD]
    words = model.held_codes(params, inputs)
    shifted = words + (words >= 512)
    figures = adc_bench.top_plate_figures(params, model_readings(params, words), shifted, VDD)
    assert figures["fractional_code_error_lsb"] > 0.4


# Sine points

def sine_record(params, hold_delay=0.625e-9, drop_hold=None, top_shift=0.0):
    """The sine run's record with the top plates that the model predicts at each hold."""
    release, starts, _, reference, stop = adc_bench.sine_schedule(PERIOD)
    sine = adc_bench.model_sine(params, reference)
    time = np.arange(0, stop, STEP)
    vinp, vinn, _, _ = sine.inputs(time)
    expected = residue.conversion_decisions(starts, PERIOD)
    holds = np.array(starts) + 3 * PERIOD + hold_delay
    se = np.zeros_like(time)
    cmpclk = np.zeros_like(time)
    difference = np.zeros_like(time)
    for number, (start, hold) in enumerate(zip(starts, holds)):
        if number != drop_hold:
            se[(time >= start + PERIOD) & (time < hold)] = VDD
        p, n, slope_p, slope_n = sine.inputs(hold)
        top = model.sampled(params, p, n, slope_p, slope_n) + top_shift
        difference[(time >= hold) & (time < start + 13 * PERIOD)] = top
        for at in expected[number]:
            cmpclk[(time >= at) & (time < at + PERIOD / 3)] = VDD
    signals = {"TOPP": 0.9 + difference / 2, "TOPN": 0.9 - difference / 2, "CMPCLK": cmpclk,
               "SE": se, "INP": vinp, "INN": vinn}
    return time, signals, sine


def test_sine_points_on_the_model_have_no_error():
    params = parameters()
    time, signals, sine = sine_record(params)
    figures = adc_bench.sine_figures(time, signals, PERIOD, VDD, sine, params)
    assert figures["top_plate_sine_lsb"] < 0.005
    assert figures["sine_lag_lsb"] > 5


@pytest.mark.parametrize("shift", [0.3, -0.2])
def test_sine_points_known_difference(shift):
    params = parameters()
    unit = adc_bench.unit_weight(params)
    time, signals, sine = sine_record(params, top_shift=shift * unit)
    figures = adc_bench.sine_figures(time, signals, PERIOD, VDD, sine, params)
    assert figures["top_plate_sine_lsb"] == pytest.approx(abs(shift), abs=0.005)


def test_lag_of_half_the_time_constant_is_caught():
    params = parameters()
    time, signals, sine = sine_record(replace(params, top_capacitance=params.top_capacitance / 2))
    figures = adc_bench.sine_figures(time, signals, PERIOD, VDD, sine, params)
    assert figures["top_plate_sine_lsb"] > 2


def test_sine_points_alternate_in_level_and_slope():
    params = parameters()
    _, starts, _, reference, _ = adc_bench.sine_schedule(PERIOD)
    sine = adc_bench.model_sine(params, reference)
    holds = np.array(starts[adc_bench.SINE_WARMUP:]) + 3 * PERIOD
    vinp, vinn, slope_p, slope_n = sine.inputs(holds)
    level = (vinp - vinn) / sine.amplitude
    slope = (slope_p - slope_n) / (sine.amplitude * 2 * np.pi * sine.frequency)
    assert level[0] == pytest.approx(np.sqrt(0.5), abs=1e-3)
    assert slope[0] == pytest.approx(np.sqrt(0.5), abs=1e-3)
    assert level[1] == pytest.approx(-np.sqrt(0.5), abs=0.01)
    assert slope[1] == pytest.approx(-np.sqrt(0.5), abs=0.01)
    assert np.all(np.abs(np.abs(level) - np.sqrt(0.5)) < 0.02)


def test_sine_frequency_is_the_models():
    params = parameters()
    sine = adc_bench.model_sine(params, 0.0)
    assert sine.frequency == pytest.approx(384.43e3, rel=1e-4)
    assert sine.amplitude == pytest.approx(params.full_scale * 10 ** (-0.5 / 20))


def test_missing_hold_fails():
    params = parameters()
    time, signals, sine = sine_record(params, drop_hold=4)
    with pytest.raises(codes.RecordError, match="holds read"):
        adc_bench.sine_figures(time, signals, PERIOD, VDD, sine, params)


def test_late_hold_fails():
    params = parameters()
    time, signals, sine = sine_record(params, hold_delay=20e-9)
    with pytest.raises(codes.RecordError, match="scheduled"):
        adc_bench.sine_figures(time, signals, PERIOD, VDD, sine, params)


def test_sources_that_differ_from_the_sine_fail():
    params = parameters()
    time, signals, sine = sine_record(params)
    signals["INN"] = signals["INP"]
    with pytest.raises(codes.RecordError, match="sine sources"):
        adc_bench.sine_figures(time, signals, PERIOD, VDD, sine, params)


def test_sine_source_lines_start_at_the_phase():
    vinp, vinn = decks.sine_sources(1.6, 384e3, -np.pi / 2)
    assert vinp == "sin(0.9 0.8 384000 0 0 270)"
    assert vinn == "sin(0.9 -0.8 384000 0 0 270)"


# Power run

def power_record(currents):
    """EOC pulses at the scheduled ends and a supply current for each conversion."""
    _, starts, ends, stop = adc_bench.plain_schedule(PERIOD, len(currents))
    time = np.arange(0, stop, STEP)
    signals = {name: np.zeros_like(time) for name in adc_bench.POWER_WAVES}
    signals["IVDD"][:] = -1e-6
    for start, end, current in zip(starts, ends, currents):
        signals["IVDD"][(time >= start) & (time < end)] = -current
        signals["EOC"][(time >= end + 1e-9) & (time < end + PERIOD)] = VDD
    # the comparator's meter carries a quarter of the supply current, the arrays' the rest
    signals["I_comparator"] = -0.25 * signals["IVDD"]
    signals["I_arrays"] = -0.75 * signals["IVDD"]
    return time, signals


CONVERSIONS = adc_bench.POWER_WARMUP + adc_bench.POWER_MEASURED


def test_power_over_the_measured_conversions():
    time, signals = power_record([90e-6] * adc_bench.POWER_WARMUP + [25e-6] * adc_bench.POWER_MEASURED)
    figures = adc_bench.power_figures(time, signals, PERIOD, VDD)
    # the warm-up's current is left out; edges of a record step blur 1 ns of 1.3 us
    assert figures["power_uw"] == pytest.approx(45.0, rel=2e-3)
    assert figures["power_comparator_uw"] == pytest.approx(0.25 * 45.0, rel=2e-3)
    assert figures["power_sequencer_uw"] == 0


def test_power_run_with_a_missing_conversion_fails():
    time, signals = power_record([90e-6] * CONVERSIONS)
    signals["EOC"][time > adc_bench.plain_schedule(PERIOD, CONVERSIONS)[2][-2] + PERIOD / 2] = 0
    with pytest.raises(codes.RecordError, match="schedule"):
        adc_bench.power_figures(time, signals, PERIOD, VDD)


# Runs in the background

def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_background_run_gives_its_own_cpu_time(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done; echo done")
    run = decks.Background(tmp_path, "deck")
    cpu, wall = run.collect()
    assert 0 < cpu <= wall + 0.1
    assert "done" in (tmp_path / "deck.log").read_text()


@pytest.mark.parametrize("body", ["exit 3", "echo 'Error: no such vector'"])
def test_failed_background_run_raises(tmp_path, monkeypatch, body):
    fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(ngspice.SimulationError):
        decks.Background(tmp_path, "deck").collect()
