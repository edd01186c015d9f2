# ---------------------------------------------------------------------------
# test_model.py  converter model, its figures and its weight reading
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from pecsar import codes, decks, model, model_bench
from pecsar.codes import RecordError

VDD = 1.8
SAMPLES = 4096
CYCLES = 2047


def ideal(**changes):
    weight = VDD * model.UNITS / codes.FULL_CODE
    params = model.Parameters(vdd=VDD, temperature=300.0, clock_period=100e-9, weights_p=weight.copy(),
                              weights_n=weight.copy(), sampling_gain=1.0, sampling_offset=0.0,
                              residue=np.zeros(4), comparator_offset=0.0)
    return model.replace(params, **changes)


def ramp(per_code=16):
    return np.repeat(np.arange(codes.FULL_CODE), per_code)


# SNDR

def test_sine_with_known_distortion():
    n = np.arange(SAMPLES)
    signal = 500 * np.sin(2 * np.pi * CYCLES * n / SAMPLES)
    third = 0.5 * np.sin(2 * np.pi * 3 * CYCLES * n / SAMPLES + 0.3)
    assert model.sndr_db(signal + third, CYCLES, SAMPLES) == pytest.approx(60.0, abs=1e-6)
    assert model.sndr_db(signal + 2 * third, CYCLES, SAMPLES) == pytest.approx(60.0 - 20 * math.log10(2), abs=1e-6)


def test_ideal_converter_gives_the_quantisation_limit():
    sine, _ = model.sine_codes(ideal(), SAMPLES, CYCLES, -0.5, None)
    assert model.sndr_db(sine, CYCLES, SAMPLES) == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)


def test_truncated_sine_record_fails():
    sine, _ = model.sine_codes(ideal(), SAMPLES, CYCLES, -0.5, None)
    with pytest.raises(RecordError):
        model.sndr_db(sine[:4000], CYCLES, SAMPLES)


@pytest.mark.parametrize("cycles", [0, 2048, 1024, 3000])
def test_incoherent_sine_record_fails(cycles):
    with pytest.raises(RecordError):
        model.sndr_db(np.zeros(SAMPLES), cycles, SAMPLES)


def test_comparator_noise_lowers_sndr():
    rng = np.random.default_rng(1)
    quiet, _ = model.sine_codes(ideal(), SAMPLES, CYCLES, -0.5, rng)
    noisy, _ = model.sine_codes(ideal(comparator_noise=2 * VDD / 1024), SAMPLES, CYCLES, -0.5, rng)
    assert model.sndr_db(noisy, CYCLES, SAMPLES) < model.sndr_db(quiet, CYCLES, SAMPLES) - 3


# DNL and INL

def test_ideal_ramp_has_no_dnl_or_inl():
    dnl, inl = model.dnl_inl(ramp())
    assert len(dnl) == codes.FULL_CODE - 2
    assert np.max(np.abs(dnl)) < 1e-12
    assert np.max(np.abs(inl)) < 1e-12


def test_missing_code():
    record = ramp()
    record[record == 300] = 301
    dnl, inl = model.dnl_inl(record)
    assert dnl[300 - 1] == pytest.approx(-1, abs=0.01)
    assert dnl[301 - 1] == pytest.approx(1, abs=0.01)
    assert inl[301 - 1] == pytest.approx(-1, abs=0.01)
    assert np.max(np.abs(np.delete(dnl, [299, 300]))) < 0.01


def test_wide_code_gives_its_width():
    record = np.concatenate([ramp()[:16 * 500], np.full(16, 499), ramp()[16 * 500:]])
    dnl, _ = model.dnl_inl(record)
    assert dnl[499 - 1] == pytest.approx(1, abs=0.01)


@pytest.mark.parametrize("record", [ramp()[:-16], ramp()[16:], ramp(2), np.array([], dtype=int)])
def test_truncated_or_short_ramp_fails(record):
    with pytest.raises(RecordError):
        model.dnl_inl(record)


def test_ramp_through_the_model():
    dnl, inl = model.dnl_inl(model.ramp_codes(ideal(), 32))
    assert np.max(np.abs(dnl)) < 0.05
    assert np.max(np.abs(inl)) < 0.05


# Worst picks, unequal values in both orders

def test_percentile_worst_in_both_orders():
    arrays = [np.array([0.1, -0.3]), np.array([0.2, 0.05])]
    assert model.percentile_worst(arrays, 100) == pytest.approx(0.3)
    assert model.percentile_worst(arrays[::-1], 100) == pytest.approx(0.3)
    assert model.percentile_worst(arrays, 0) == pytest.approx(0.2)


def test_worst_difference_in_both_orders():
    assert model.worst_difference([10, 20, 30], [10, 23, 29]) == 3
    assert model.worst_difference([10, 23, 29], [10, 20, 30]) == 3
    assert model.worst_difference([5, 20], [1, 20]) == 4
    with pytest.raises(RecordError):
        model.worst_difference([1, 2, 3], [1, 2])


# Conversion

def test_held_codes_at_code_centres():
    inputs = [codes.centre_input(code, VDD) for code in (0, 1, 103, 511, 512, 921, 1023)]
    assert list(model.held_codes(ideal(), inputs)) == [0, 1, 103, 511, 512, 921, 1023]


def test_attenuated_steps_widen_the_codes():
    weights = VDD * model.UNITS / codes.FULL_CODE * 0.97
    params = ideal(weights_p=weights, weights_n=weights)
    inputs = [codes.centre_input(code, VDD) for code in (103, 921)]
    assert list(model.held_codes(params, inputs)) == [90, 934]


def test_comparator_offset_shifts_the_codes():
    inputs = [codes.centre_input(code, VDD) for code in (511, 512)]
    lsb = 2 * VDD / codes.FULL_CODE
    assert list(model.held_codes(ideal(comparator_offset=lsb), inputs)) == [510, 511]
    assert list(model.held_codes(ideal(comparator_offset=-lsb), inputs)) == [512, 513]


def test_unsettled_moves_change_the_codes():
    # 0.37 LSB off the grid keeps every input at least 0.03 LSB from a code edge
    inputs = np.linspace(-1.5, 1.5, 101) + 0.37 * 2 * VDD / 1024
    settled = model.held_codes(ideal(settling_tau=1e-9, settle_time=50e-9), inputs)
    unsettled = model.held_codes(ideal(settling_tau=20e-9, settle_time=20e-9), inputs)
    assert np.array_equal(settled, model.held_codes(ideal(), inputs))
    assert not np.array_equal(unsettled, settled)


def test_mismatch_draws_follow_the_unit_sigma():
    sigma = 0.01
    draws = model.array_draws(ideal(unit_sigma=sigma), 2000, 3)
    msb = np.array([d.weights_p[0] for d in draws]) / ideal().weights_p[0]
    lsb = np.array([d.weights_p[-1] for d in draws]) / ideal().weights_p[-1]
    assert np.std(lsb) == pytest.approx(sigma, rel=0.1)
    # the MSB carries half the array, so the attenuation takes back half its spread
    assert np.std(msb) == pytest.approx(sigma / math.sqrt(512) * math.sqrt(0.5), rel=0.15)
    assert np.array_equal(model.array_draws(ideal(), 1, 3)[0].weights_p, ideal().weights_p)


def test_tracking_lag_follows_the_switch():
    params = ideal(top_capacitance=5e-12, source_ohms=1000.0, switch_levels=np.array([0.1, 1.7]),
                   switch_ohms=np.array([100.0, 200.0]))
    assert model.tracking_tau(params, 0.1) == pytest.approx(5.5e-9)
    assert model.tracking_tau(params, 1.7) == pytest.approx(6e-9)
    top = model.sampled(params, 1.7, 0.1, 1e6, -1e6)
    assert top == pytest.approx(1.6 - 6e-3 - 5.5e-3)


# Weights from a record of the weight run

def weight_records(weights_p, weights_n, gain, offset, residue, tau, period=100e-9, msb_step=0.0):
    """Records of the weight run, (time, difference, reads) each, whose residue reads see
    e(v), constant first, and an MSB weight larger by msb_step than its toggles show."""
    preset = np.array([(model.PRESET >> b) & 1 for b in range(model.BITS - 1, -1, -1)])
    records = []
    for rows, inputs, reads in model_bench.weight_schedule(VDD):
        residue_rows = {row for row, _, _ in reads["residues"]}
        time = np.arange(0, period / 2 + len(rows) * period, 0.05e-9)
        difference = np.zeros_like(time)
        level = 0.0
        previous = 0.0
        for row, (sample, _, code_p, code_n) in enumerate(rows):
            start = 0 if row == 0 else period / 2 + (row - 1) * period + decks.CLOCK_TO_Q
            window = time >= start
            if sample:
                level = inputs[row]
            bits_p = np.array([(code_p >> b) & 1 for b in range(model.BITS - 1, -1, -1)])
            bits_n = np.array([(code_n >> b) & 1 for b in range(model.BITS - 1, -1, -1)])
            value = (gain * level + offset + np.polynomial.polynomial.polyval(level, residue)
                     - (bits_p - preset) @ weights_p - (bits_n - preset) @ weights_n)
            if row in residue_rows:
                value -= (bits_p[0] - preset[0]) * msb_step
            settled = value + (previous - value) * np.exp(-(time[window] - start) / tau)
            difference[window] = settled
            previous = value
        records.append((time, difference, reads))
    return records


def weights_of(records, sign=1.0, period=100e-9):
    return model_bench.weights_from_reads(
        [model_bench.weight_reads(time, sign * difference, VDD, period, reads) for time, difference, reads in records],
        period)


def test_weight_run_is_three_records_of_about_one_length():
    records = model_bench.weight_schedule(VDD)
    assert len(records) == 3
    assert sorted(len(rows) for rows, _, _ in records) == [26, 26, 29]
    assert sum(len(reads["residues"]) for _, _, reads in records) == len(model_bench.RESIDUE_LEVELS)
    assert [level for _, _, reads in records for _, level in reads["sampled"]][0] == 0.0


def test_weights_are_read_back():
    lsb = 2 * VDD / codes.FULL_CODE
    weights_p = model.UNITS * lsb / 2 * 0.97
    weights_n = model.UNITS * lsb / 2 * 0.98
    residue = np.array([-2e-4, 0.002, 0.0, 1e-4])
    found = weights_of(weight_records(weights_p, weights_n, 1.001, 0.5e-3, residue, 2e-9, msb_step=0.3e-3))
    joint = weights_p + weights_n
    assert found["msb_toggle"] == pytest.approx(joint[0], rel=1e-6)
    assert found["msb_alone_p"] == pytest.approx(weights_p[0], rel=1e-6)
    assert found["msb_alone_n"] == pytest.approx(weights_n[0], rel=1e-6)
    assert found["msb_step"] == pytest.approx(0.3e-3, rel=1e-3)
    assert found["weights_p"] + found["weights_n"] == pytest.approx(joint + np.eye(model.BITS)[0] * 0.3e-3, rel=1e-6)
    assert found["weights_p"] == pytest.approx(found["weights_n"])
    assert found["sampling_gain"] + found["residue"][1] == pytest.approx(1.001 + 0.002, abs=1e-6)
    assert found["sampling_offset"] + found["residue"][0] == pytest.approx(0.5e-3 - 2e-4, abs=1e-7)
    assert found["residue"][3] == pytest.approx(1e-4, rel=1e-3)
    assert found["residue_misfit"] < 1e-7
    assert found["settling_tau"] == pytest.approx(2e-9, rel=0.1)
    # register edge a clock-to-Q after the clock, decision half a clock after the clock
    assert found["settle_time"] == pytest.approx(50e-9 - 0.35e-9)


def test_sampling_offset_is_read_with_its_sign():
    weights = model.UNITS * VDD / codes.FULL_CODE
    for offset in (0.4e-3, -0.4e-3):
        found = weights_of(weight_records(weights, weights, 1.0, offset, np.zeros(4), 2e-9))
        assert found["sampling_offset"] == pytest.approx(offset, abs=1e-7)
        assert found["residue"][0] == pytest.approx(0.0, abs=1e-7)


def test_residue_is_read_with_its_sign():
    weights = model.UNITS * VDD / codes.FULL_CODE
    for cubic in (2e-4, -2e-4):
        residue = np.array([1e-4, 0.0, 0.0, cubic])
        found = weights_of(weight_records(weights, weights, 1.0, 0.0, residue, 2e-9, msb_step=-cubic))
        assert found["residue"][3] == pytest.approx(cubic, rel=1e-3)
        assert found["msb_step"] == pytest.approx(-cubic, rel=1e-3)


def test_weights_of_the_wrong_sign_fail():
    lsb = 2 * VDD / codes.FULL_CODE
    weights = model.UNITS * lsb / 2
    with pytest.raises(RecordError):
        weights_of(weight_records(weights, weights, 1.0, 0.0, np.zeros(3), 2e-9), sign=-1.0)


@pytest.mark.parametrize("record", [0, 1, 2])
def test_truncated_weight_record_fails(record):
    lsb = 2 * VDD / codes.FULL_CODE
    weights = model.UNITS * lsb / 2
    records = weight_records(weights, weights, 1.0, 0.0, np.zeros(3), 2e-9)
    time, difference, reads = records[record]
    keep = time < time[-1] / 2
    records[record] = (time[keep], difference[keep], reads)
    with pytest.raises(RecordError):
        weights_of(records)


def test_weight_records_without_the_toggles_fail():
    lsb = 2 * VDD / codes.FULL_CODE
    weights = model.UNITS * lsb / 2
    records = weight_records(weights, weights, 1.0, 0.0, np.zeros(3), 2e-9)
    with pytest.raises(RecordError):
        weights_of(records[1:])


# Unit capacitor statistics

def test_unit_statistics():
    mean, sigma = model_bench.unit_statistics([5.0, 5.1, 4.9, 5.0])
    assert mean == pytest.approx(5.0)
    assert sigma == pytest.approx(np.std([5.0, 5.1, 4.9, 5.0], ddof=1) / 5.0)


@pytest.mark.parametrize("values", [[5.0, 5.0, 5.0], [0.0, 0.0], [5.0], [5.0, float("nan")]])
def test_unit_statistics_without_mismatch_fail(values):
    with pytest.raises(model_bench.BenchError):
        model_bench.unit_statistics(values)


def test_subcircuit_is_taken_out():
    text = ".subckt a x\nr1 x 0 1\n.ends a\n.subckt pecsar_sequencer p\nm1 p\n.ends pecsar_sequencer\n.subckt b y\n.ends b\n"
    kept = decks.without_subcircuit(text, "pecsar_sequencer")
    assert "m1" not in kept and ".subckt a x" in kept and ".subckt b y" in kept
    with pytest.raises(decks.DeckError):
        decks.without_subcircuit(".subckt pecsar_sequencer p\nm1 p\n", "pecsar_sequencer")


def test_kit_cells_of_a_deck():
    lines = ["* xold a b sky130_fd_sc_hd__buf_8", "xinv a b 0 0 vdd vdd c sky130_fd_sc_hd__inv_2",
             "xbuf c 0 0 vdd vdd d sky130_fd_sc_hd__buf_4 ; sky130_fd_sc_hd__buf_1", "xagain d e sky130_fd_sc_hd__inv_2"]
    assert model_bench.kit_cells_used(lines) == ["sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_2"]
    assert model_bench.kit_cells_used(["r1 a b 1k"]) == []
