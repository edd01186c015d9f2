# ---------------------------------------------------------------------------
# test_model_terms.py  known answers of each term of the model
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from pecsar import codes, decks, model, model_bench, noise_bench
from pecsar.codes import RecordError
from test_model import ideal

VDD = 1.8
LSB = 2 * VDD / codes.FULL_CODE
SAMPLES = 4096
CYCLES = 2047
PEAK_LSB = 512 * 10 ** (-0.5 / 20)




def normal_cdf(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


# ---------------------------------------------------------------------------
# kT/C
# ---------------------------------------------------------------------------
def test_ktc_of_5pf_at_300k():
    # sqrt(2 * 1.380649e-23 * 300 / 5e-12) = 40.70 uV
    params = ideal(top_capacitance=5e-12)
    assert model.ktc_rms(params) == pytest.approx(40.70e-6, rel=1e-3)
    top = model.sampled(params, np.full(200000, 0.9), np.full(200000, 0.9), rng=np.random.default_rng(5))
    assert np.std(top) == pytest.approx(40.70e-6, rel=0.01)
    assert np.mean(top) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("celsius, kelvin", [(27, 300.15), (-40, 233.15), (85, 358.15)])
def test_corner_temperature_is_in_kelvin(celsius, kelvin):
    env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": str(celsius), "SIGNOFF_SPD": "1"}
    found = {"weights_p": ideal().weights_p, "weights_n": ideal().weights_n, "sampling_gain": 1.0,
             "sampling_offset": 0.0, "residue": np.zeros(4), "settling_tau": 1e-9, "settle_time": 50e-9,
             "plate_charge": np.zeros(4)}
    params = model_bench.corner_parameters(env, found, 0.0)
    assert params.temperature == pytest.approx(kelvin)
    assert params.clock_period == pytest.approx(100e-9)


@pytest.mark.parametrize("spd, period", [("1", 100e-9), ("0", 1000e-9)])
def test_weight_run_takes_the_step_of_its_mode(spd, period):
    # the sampled windows track for two steps, so a slow-mode run tracks for 2 us
    env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_SPD": spd, "SIGNOFF_HEADER": "header.spice",
           "SIGNOFF_NETLIST": "cells.spice"}
    rows, inputs, _ = model_bench.weight_schedule(1.8)[0]
    deck = model_bench.weight_deck(env, 1.8, decks.clock_period(env), rows, inputs)
    assert decks.clock_period(env) == pytest.approx(period)
    stop = period / 2 + (len(rows) - 2) * period + period / 4
    assert f"{stop:g}" in deck or f"{stop * 1e9:g}n" in deck


def test_sndr_of_quantisation_and_white_noise():
    # kT/C of exactly 1 LSB rms: SNDR = 10 log10((A^2 / 2) / (LSB^2 / 12 + LSB^2))
    capacitance = 2 * model.BOLTZMANN * 300.0 / LSB ** 2
    sine, _ = model.sine_codes(ideal(top_capacitance=capacitance), SAMPLES, CYCLES, -0.5, np.random.default_rng(11))
    expected = 10 * math.log10(PEAK_LSB ** 2 / 2 / (1 / 12 + 1))
    assert model.sndr_db(sine, CYCLES, SAMPLES) == pytest.approx(expected, abs=0.25)


# ---------------------------------------------------------------------------
# Comparator noise and offset
# ---------------------------------------------------------------------------
def last_decision(params, above, count=40000, seed=3):
    """Share of conversions that end in code 601 with the top plates above the 600 to 601
    edge, (601 - 512) LSB, by above."""
    top = np.full(count, 89 * LSB + above)
    result = model.convert(params, top, np.random.default_rng(seed))
    assert set(np.unique(result)) <= {600, 601}
    return float(np.mean(result == 601))


def test_comparator_noise_gives_a_normal_edge():
    sigma = 0.1 * LSB
    params = ideal(comparator_noise=sigma)
    assert last_decision(params, 0.5 * sigma) == pytest.approx(normal_cdf(0.5), abs=0.012)
    assert last_decision(params, -1.0 * sigma) == pytest.approx(normal_cdf(-1.0), abs=0.012)


def test_comparator_offset_moves_the_edge_up():
    sigma = 0.1 * LSB
    params = ideal(comparator_noise=sigma, comparator_offset=sigma)
    assert last_decision(params, sigma) == pytest.approx(0.5, abs=0.012)
    assert last_decision(params, 0.0) == pytest.approx(normal_cdf(-1.0), abs=0.012)


def test_noise_parts_are_referred_through_the_gain():
    total, parts = noise_bench.input_referred({"preamp": 0.3e-3, "latch": 0.8e-3, "rs": 0.6e-3}, 4.0)
    assert parts["preamp"] == pytest.approx(0.3e-3)
    assert parts["latch"] == pytest.approx(0.2e-3)
    assert parts["rs"] == pytest.approx(0.15e-3)
    assert total == pytest.approx(math.sqrt(0.09 + 0.04 + 0.0225) * 1e-3)


@pytest.mark.parametrize("parts, gain", [({"preamp": 1e-4, "latch": 1e-4}, 4.0),
                                         ({"preamp": 1e-4, "latch": 1e-4, "rs": 1e-4}, 0.0)])
def test_noise_parts_that_cannot_be_referred_fail(parts, gain):
    with pytest.raises(noise_bench.BenchError):
        noise_bench.input_referred(parts, gain)


# ---------------------------------------------------------------------------
# Sampling offset and residue
# ---------------------------------------------------------------------------
def test_sampling_offset_adds_to_the_top_plates():
    top = model.sampled(ideal(sampling_offset=1e-3), [0.9, 1.4], [0.9, 0.4])
    assert top == pytest.approx([1e-3, 1.0 + 1e-3])
    inputs = [codes.centre_input(code, VDD) for code in (511, 512)]
    assert list(model.held_codes(ideal(sampling_offset=LSB), inputs)) == [512, 513]


def test_residue_adds_to_the_top_plates():
    residue = np.array([1e-4, 2e-3, 0.0, 1e-3])
    top = model.sampled(ideal(residue=residue), [1.15, 0.65], [0.65, 1.15])
    # 0.5 V: 0.5 + 1e-4 + 1e-3 + 1.25e-4, and -0.5 V: -0.5 + 1e-4 - 1e-3 - 1.25e-4
    assert top == pytest.approx([0.501225, -0.501025], abs=1e-9)


def residue_case(misfit=0.0):
    levels = np.array([0.0, -1.7, -1.4, -1.1, -0.7, -0.4, 0.4, 0.7, 1.1, 1.4, 1.7])
    cleared = (levels < 0).astype(float)
    coefficients = np.array([1e-5, 4e-5, -2e-5, 3e-5])
    residues = np.polynomial.polynomial.polyval(levels, coefficients) + 2.9e-4 * cleared
    residues[3] += misfit
    return levels, residues, cleared, coefficients


def test_residue_fit_finds_its_terms():
    levels, residues, cleared, coefficients = residue_case()
    found, step, misfit = model_bench.residue_fit(levels, residues, cleared)
    assert found == pytest.approx(coefficients, abs=1e-10)
    assert step == pytest.approx(2.9e-4, rel=1e-6)
    assert misfit < 1e-10


def test_residue_fit_shows_a_misfit():
    found, step, misfit = model_bench.residue_fit(*residue_case(0.1e-3)[:3])
    assert 0.03e-3 < misfit < 0.1e-3


@pytest.mark.parametrize("change", ["short", "nan", "all set"])
def test_residue_fit_without_enough_reads_fails(change):
    levels, residues, cleared, _ = residue_case()
    if change == "short":
        levels, residues, cleared = levels[:6], residues[:6], cleared[:6]
    elif change == "nan":
        residues[4] = np.nan
    else:
        cleared[:] = 0
    with pytest.raises(RecordError):
        model_bench.residue_fit(levels, residues, cleared)


# ---------------------------------------------------------------------------
# DAC settling
# ---------------------------------------------------------------------------
def test_unsettled_move_falls_short_of_its_step():
    # half of each move is left at the decision, so bit 8 is kept from 0.5 of its weight
    params = ideal(settling_tau=10e-9, settle_time=10e-9 * math.log(2))
    weight = params.weights[1]
    top = np.array([0.75 * weight])
    unsettled = model.convert(params, top)
    settled = model.convert(ideal(), top)
    assert (unsettled[0] >> 8) & 1 == 1
    assert (settled[0] >> 8) & 1 == 0
    voltages = model.decision_voltages(params, top, unsettled)
    assert voltages[0, 0] == pytest.approx(0.75 * weight)
    assert voltages[0, 1] == pytest.approx(0.25 * weight)


@pytest.mark.parametrize("charge", [None, np.array([0.0, 0.0, 1e-4, 2e-4]), np.array([0.0, 0.0, -1e-4, -2e-4])])
def test_decision_voltages_follow_the_decisions(charge):
    params = ideal(settling_tau=10e-9, settle_time=20e-9, residue=np.array([1e-4, 0.0, 0.0, 2e-3]),
                   plate_charge=charge)
    inputs = np.linspace(-1.7, 1.7, 301) + 0.3 * LSB
    top = model.sampled(params, 0.9 + inputs / 2, 0.9 - inputs / 2)
    found = model.convert(params, top)
    voltages = model.decision_voltages(params, top, found)
    kept = (found[:, None] >> np.arange(model.BITS - 1, -1, -1)) & 1
    assert np.all((voltages > 0) == (kept == 1))


# ---------------------------------------------------------------------------
# Attenuation and the sine
# ---------------------------------------------------------------------------
def test_top_plate_of_a_known_attenuation():
    weights_p = 0.95 * VDD * model.UNITS / codes.FULL_CODE
    attenuation, top = model_bench.top_plate(weights_p, VDD, 5e-15)
    assert attenuation == pytest.approx(0.95)
    assert top == pytest.approx(1024 * 5e-15 / 0.95)


@pytest.mark.parametrize("scale", [0.0, 2.0])
def test_impossible_attenuation_fails(scale):
    with pytest.raises(model_bench.BenchError):
        model_bench.top_plate(scale * VDD * model.UNITS / codes.FULL_CODE, VDD, 5e-15)


def test_sine_amplitude_and_frequency():
    params = ideal()
    assert params.full_scale == pytest.approx(VDD)
    sine, frequency = model.sine_codes(params, SAMPLES, CYCLES, -0.5, None)
    amplitude = 2 * np.abs(np.fft.rfft(sine - np.mean(sine)))[CYCLES] / SAMPLES
    assert amplitude == pytest.approx(PEAK_LSB, rel=0.002)
    assert frequency == pytest.approx(CYCLES / SAMPLES / (13 * 100e-9))


@pytest.mark.parametrize("attenuation, gain", [(0.9, 1.0), (1.0, 1.05)])
def test_sine_follows_the_attenuated_range(attenuation, gain):
    weights = attenuation * VDD * model.UNITS / codes.FULL_CODE
    params = ideal(weights_p=weights, weights_n=weights, sampling_gain=gain)
    assert params.full_scale == pytest.approx(attenuation * VDD / gain)
    sine, _ = model.sine_codes(params, SAMPLES, CYCLES, -0.5, None)
    amplitude = 2 * np.abs(np.fft.rfft(sine - np.mean(sine)))[CYCLES] / SAMPLES
    assert amplitude == pytest.approx(PEAK_LSB, rel=0.002)


# ---------------------------------------------------------------------------
# Mismatch of both arrays
# ---------------------------------------------------------------------------
def test_both_arrays_are_drawn():
    draws = model.array_draws(ideal(unit_sigma=0.01), 2000, 4)
    for side in ("weights_p", "weights_n"):
        lsb = np.array([getattr(d, side)[-1] for d in draws]) / getattr(ideal(), side)[-1]
        assert np.std(lsb) == pytest.approx(0.01, rel=0.1)
    p = np.array([d.weights_p[-1] for d in draws])
    n = np.array([d.weights_n[-1] for d in draws])
    assert abs(np.corrcoef(p, n)[0, 1]) < 0.1


def test_dnl_sigma_at_mid_scale():
    # code 511 is w9 - (w8 + ... + w0) wide: 2 x 1023 units of sigma s in units of half an LSB
    sigma = 0.01
    draws = model.array_draws(ideal(unit_sigma=sigma), 300, 8)
    widths = [model.dnl_inl(model.ramp_codes(d, 32))[0][511 - 1] for d in draws]
    assert np.std(widths) == pytest.approx(sigma * math.sqrt(2 * 1023) / 2, rel=0.12)


# ---------------------------------------------------------------------------
# Row figures over the arrays
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_row_percentiles(order):
    worst = np.arange(1, 101)[::order] / 100
    dnl = [np.array([0.01, -w]) for w in worst]
    inl = [np.array([w / 2, 0.0]) for w in worst]
    sndr = list(50 + np.arange(1, 101)[::order] / 10)
    result = model_bench.summary(dnl, inl, sndr)
    assert result["dnl_p99_lsb"] == pytest.approx(0.9901)
    assert result["inl_p99_lsb"] == pytest.approx(0.9901 / 2)
    assert result["sndr_db"] == pytest.approx(50.199)
    assert result["sndr_median_db"] == pytest.approx(55.05)


def test_summary_of_unequal_records_fails():
    with pytest.raises(RecordError):
        model_bench.summary([np.zeros(3)], [np.zeros(3), np.zeros(3)], [60.0])
    with pytest.raises(RecordError):
        model_bench.summary([], [], [])


# ---------------------------------------------------------------------------
# Plate charge
# ---------------------------------------------------------------------------
CHARGE = np.array([0.0, 0.0, 2e-5, 6e-5])


def charge_case(misfit=0.0):
    levels = np.array([0.0, -1.7, -1.4, -1.1, -0.7, -0.4, 0.4, 0.7, 1.1, 1.4, 1.7])
    gain, offset = 1.01, 1e-4
    residue = np.array([1e-5, 4e-5, -2e-5, 3e-5])
    sampled = (gain * levels + offset + np.polynomial.polynomial.polyval(levels, residue)
               - np.polynomial.polynomial.polyval(gain * levels, CHARGE))
    sampled[2] += misfit
    return levels, sampled, gain, offset, residue


def test_plate_charge_fit_finds_its_terms():
    found, misfit = model_bench.plate_charge_fit(*charge_case())
    assert found == pytest.approx(CHARGE, abs=1e-10)
    assert misfit < 1e-10


def test_plate_charge_fit_shows_a_misfit():
    found, misfit = model_bench.plate_charge_fit(*charge_case(0.1e-3))
    assert 0.03e-3 < misfit < 0.1e-3


@pytest.mark.parametrize("change", ["short", "nan", "unequal"])
def test_plate_charge_fit_without_enough_reads_fails(change):
    levels, sampled, gain, offset, residue = charge_case()
    if change == "short":
        levels, sampled = levels[:3], sampled[:3]
    elif change == "nan":
        sampled[5] = np.nan
    else:
        sampled = sampled[:-1]
    with pytest.raises(RecordError):
        model_bench.plate_charge_fit(levels, sampled, gain, offset, residue)


def test_plate_charge_acts_before_the_moves():
    # h(x) = 1e-3 x^3 takes 3.375 mV off a 1.5 V sample, and the moves back near zero return it
    params = ideal(plate_charge=np.array([0.0, 0.0, 0.0, 1e-3]))
    top = model.sampled(params, 1.65, 0.15)
    assert top == pytest.approx(1.5 - 3.375e-3, abs=1e-9)
    code = model.convert(params, top)
    voltages = model.decision_voltages(params, top, code)
    assert voltages[0, 0] == pytest.approx(1.5 - 3.375e-3, abs=1e-9)
    tested = (code[0] >> 1 << 1) | 1
    moved = (((tested >> np.arange(model.BITS - 1, -1, -1)) & 1) - ((model.PRESET >> np.arange(model.BITS - 1, -1, -1)) & 1)) @ params.weights
    assert voltages[0, -1] == pytest.approx(1.5 - moved, abs=5e-5)
    plain = model.decision_voltages(ideal(), model.sampled(ideal(), 1.65, 0.15), code)
    assert voltages[0, -1] - plain[0, -1] == pytest.approx(0.0, abs=5e-5)




# ---------------------------------------------------------------------------
# Hold delay
# ---------------------------------------------------------------------------
DELAY = np.array([1.5e-9, 0.2e-9, -0.5e-9])


def test_hold_delay_lags_each_side():
    # P at VCM + 0.5 V is held 1.475 ns late and N at VCM - 0.5 V 1.275 ns late
    params = ideal(hold_delay=DELAY)
    assert model.sampled(params, 1.4, 0.4, 1e6, -1e6) == pytest.approx(1.0 - 2.75e-3, abs=1e-9)
    assert model.sampled(params, 1.4, 0.4, -1e6, 1e6) == pytest.approx(1.0 + 2.75e-3, abs=1e-9)
    assert model.sampled(params, 1.4, 0.4) == pytest.approx(1.0, abs=1e-12)


def test_hold_delay_adds_to_the_tracking_lag():
    params = ideal(top_capacitance=5e-12, source_ohms=1000.0, switch_levels=np.array([0.1, 1.7]),
                   switch_ohms=np.array([100.0, 200.0]), hold_delay=np.array([1e-9]))
    top = model.sampled(params, 1.7, 0.1, 1e6, -1e6)
    assert top == pytest.approx(1.6 - 7e-3 - 6.5e-3)


def ramp_lags(delay=DELAY, directions=(1, -1)):
    def tau(level):
        return 6e-9 + 0.2e-9 * (level - 0.9)
    lags = []
    for level in (0.315, 0.6, 0.9, 1.2, 1.485):
        for side in ("p", "n"):
            for direction in directions:
                lag = tau(level) + np.polynomial.polynomial.polyval(level - 0.9, delay)
                lags.append((side, level, direction * 1.4e6, lag))
    return lags, tau


def test_aperture_fit_finds_the_hold_delay():
    lags, tau = ramp_lags()
    found, misfit = model_bench.aperture_fit(lags, tau)
    assert found == pytest.approx(DELAY, abs=1e-13)
    assert misfit < 1e-13


def test_aperture_fit_shows_a_misfit():
    lags, tau = ramp_lags()
    side, level, slope, lag = lags[3]
    lags[3] = (side, level, slope, lag + 0.1e-9)
    found, misfit = model_bench.aperture_fit(lags, tau)
    assert 0.03e-9 < misfit < 0.1e-9


@pytest.mark.parametrize("change", ["one direction", "nan", "short"])
def test_aperture_fit_without_enough_ramps_fails(change):
    lags, tau = ramp_lags(directions=(1,) if change == "one direction" else (1, -1))
    if change == "nan":
        lags[2] = (lags[2][0], lags[2][1], lags[2][2], np.nan)
    elif change == "short":
        lags = lags[:4]
    with pytest.raises(RecordError):
        model_bench.aperture_fit(lags, tau)


def ramp_record(lag, gain=1.01, late=0.3e-9, drop=None, levels=model_bench.APERTURE_LEVELS):
    """Top plates and SE of the ramp run, every side held lag after a SE fall that comes
    late after its schedule."""
    slope = 1.4e6
    rows, points, windows = model_bench.aperture_schedule(VDD, slope, levels)
    period = model_bench.APERTURE_PERIOD
    time = np.arange(0, len(rows) * period, 0.1e-9)
    difference = np.zeros_like(time)
    se = np.full_like(time, VDD)
    for number, window in enumerate(windows):
        fall = window["hold"] + late
        if number != drop:
            se[(time > fall) & (time < fall + period)] = 0.0
        course = {side: np.array(points[side]) for side in ("p", "n")}
        held = {side: np.interp(fall - lag, course[side][:, 0], course[side][:, 1]) for side in ("p", "n")}
        read = window["row"] * period
        difference[(time > read - 20e-9) & (time < read + 20e-9)] = gain * (held["p"] - held["n"])
    return time, {"TOPP": difference, "TOPN": np.zeros_like(time), "SE": se}, points, windows


def test_ramp_lags_are_read_on_both_sides():
    time, signals, points, windows = ramp_record(8e-9)
    lags = model_bench.aperture_lags(time, signals, VDD, points, windows)
    assert len(lags) == 4 * len(model_bench.APERTURE_LEVELS)
    assert {side for side, *_ in lags} == {"p", "n"}
    assert {np.sign(slope) for *_, slope, _ in lags} == {1.0, -1.0}
    assert [lag for *_, lag in lags] == pytest.approx([8e-9] * len(lags), abs=2e-12)


def test_ramp_lags_of_one_record_a_level_are_those_of_one_record():
    time, signals, points, windows = ramp_record(8e-9)
    whole = model_bench.aperture_lags(time, signals, VDD, points, windows)
    holds = []
    for level in model_bench.APERTURE_LEVELS:
        time, signals, points, windows = ramp_record(8e-9, levels=[level])
        holds += model_bench.aperture_holds(time, signals, VDD, points, windows)
    split = model_bench.lags_from_holds(holds)
    assert [(side, level) for side, level, _, _ in split] == [(side, level) for side, level, _, _ in whole]
    assert np.array([row[2:] for row in split]) == pytest.approx(np.array([row[2:] for row in whole]), rel=1e-6)


def test_ramp_records_of_one_level_alone_fail():
    time, signals, points, windows = ramp_record(8e-9, levels=[0.325])
    with pytest.raises(RecordError):
        model_bench.lags_from_holds(model_bench.aperture_holds(time, signals, VDD, points, windows))


def test_ramp_slope_is_that_of_the_sine_point():
    # -0.5 dBFS of 0.92 VDD at 2047/4096 of a 769 kHz sample rate, at 45 degrees, one side
    frequency = 2047 / 4096 / (13 * 100e-9)
    expected = 0.92 * 1.8 * 10 ** (-0.5 / 20) * 2 * math.pi * frequency * math.cos(math.pi / 4) / 2
    assert model_bench.ramp_slope(1.8) == pytest.approx(expected)
    assert 1.3e6 < model_bench.ramp_slope(1.8) < 1.4e6


@pytest.mark.parametrize("change", ["no SE", "lost hold"])
def test_ramp_record_without_its_holds_fails(change):
    time, signals, points, windows = ramp_record(8e-9, drop=3 if change == "lost hold" else None)
    if change == "no SE":
        del signals["SE"]
    with pytest.raises(RecordError):
        model_bench.aperture_lags(time, signals, VDD, points, windows)
