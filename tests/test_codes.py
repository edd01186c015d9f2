# ---------------------------------------------------------------------------
# test_codes.py  decoding and best-fit error of the adc bench
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from pecsar import adc_bench, codes

CASES = Path(__file__).parent / "cases"
VDD = 1.8
BLOCK_SHARES = [0.1, 0.4, 0.2, 0.3]


def waveforms(period, step0, words, bit_order=range(9, -1, -1), current=-10e-6, vdd=VDD):
    """EOC and D bits as the converter drives them: D and EOC change at each step 0."""
    time = np.arange(0, step0[-1] + 2 * period, period / 50)
    signals = {"EOC": np.zeros_like(time), "IVDD": np.full_like(time, current),
               "TOPP": np.full_like(time, 0.9), "TOPN": np.full_like(time, 0.9)}
    # each block's meter carries its share of the supply current into the block
    for group, share in zip(adc_bench.GROUPS, BLOCK_SHARES):
        signals[f"I_{group}"] = np.full_like(time, -current * share)
    for name in [f"D{i}" for i in range(10)]:
        signals[name] = np.zeros_like(time)
    for edge, word in zip(step0, words):
        after = time >= edge + 1e-9
        signals["EOC"][after & (time < edge + period)] = vdd
        for position, bit in enumerate(bit_order):
            level = vdd if (word >> (9 - position)) & 1 else 0.0
            signals[f"D{bit}"][after] = level
    return time, signals


# Best-fit error

def test_linear_transfer_has_no_error():
    inputs = [codes.centre_input(c, VDD) for c in (100, 300, 500, 700, 900)]
    measured = [0.95 * (c - 512) + 512 for c in (100, 300, 500, 700, 900)]
    worst, _, gain, _ = codes.best_fit_error(inputs, measured, VDD)
    assert worst == pytest.approx(0, abs=1e-9)
    assert gain == pytest.approx(0.95)


@pytest.mark.parametrize("scale", [1, 2])
def test_known_error_left_by_the_fit(scale):
    # The pattern is orthogonal to offset and gain, so the fit leaves it whole
    ideal = np.array([100, 101, 102, 103])
    pattern = scale * np.array([1, -1, -1, 1])
    inputs = [codes.centre_input(c, VDD) for c in ideal]
    worst, errors, _, _ = codes.best_fit_error(inputs, ideal + pattern, VDD)
    assert worst == pytest.approx(scale)
    assert errors == pytest.approx(pattern)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_in_both_signs_and_orders(sign, order):
    ideal = np.array([200, 201, 202, 203, 204])
    pattern = sign * np.array([2, -3, 0, 1, 0])
    inputs = [codes.centre_input(c, VDD) for c in ideal][::order]
    measured = list(ideal + pattern)[::order]
    worst, _, _, _ = codes.best_fit_error(inputs, measured, VDD)
    assert worst == pytest.approx(3)


def test_swapped_sign_is_caught():
    held = adc_bench.HELD_CODES
    inputs = [codes.centre_input(c, VDD) for c in held]
    with pytest.raises(codes.RecordError, match="sign"):
        codes.best_fit_error(inputs, [1023 - c for c in held], VDD)


def test_too_few_codes_fail():
    with pytest.raises(codes.RecordError):
        codes.best_fit_error([0.1, 0.2], [600, 700], VDD)


# Decoding of a whole run

def schedule(period=100e-9):
    return adc_bench.schedule(period)[4]


def test_run_decodes_to_its_codes_and_power():
    period = 100e-9
    step0 = schedule(period)
    words = adc_bench.HELD_CODES
    time, signals = waveforms(period, step0, words)
    figures = adc_bench.evaluate(time, signals, period, step0, VDD)
    assert [figures[f"code_{i}"] for i in range(8)] == adc_bench.HELD_CODES
    # Codes at the centres sit half an LSB below the fitted line of centres
    assert figures["code_error_lsb"] < 1e-6
    assert figures["power_uw"] == pytest.approx(18.0, rel=1e-3)
    for group, share in zip(adc_bench.GROUPS, BLOCK_SHARES):
        assert figures[f"power_{group}_uw"] == pytest.approx(18.0 * share, rel=1e-3)
    assert figures["topplate_headroom_v"] == pytest.approx(VDD + 0.3 - 0.9)


def test_blocks_that_miss_the_supply_are_refused():
    period = 100e-9
    step0 = schedule(period)
    time, signals = waveforms(period, step0, adc_bench.HELD_CODES)
    signals["I_comparator"] = signals["I_comparator"] * 1.5
    with pytest.raises(codes.RecordError, match="blocks draw"):
        adc_bench.evaluate(time, signals, period, step0, VDD)


def test_swapped_bit_order_is_caught():
    period = 100e-9
    step0 = schedule(period)
    words = adc_bench.HELD_CODES
    time, signals = waveforms(period, step0, words, bit_order=range(10))
    # Reversed bits give codes that fall with the input here, which the fit refuses
    with pytest.raises(codes.RecordError, match="bit order"):
        adc_bench.evaluate(time, signals, period, step0, VDD)


def test_swapped_middle_bits_are_caught():
    period = 100e-9
    step0 = schedule(period)
    words = adc_bench.HELD_CODES
    order = [9, 8, 7, 6, 4, 5, 3, 2, 1, 0]
    time, signals = waveforms(period, step0, words, bit_order=order)
    figures = adc_bench.evaluate(time, signals, period, step0, VDD)
    assert figures["code_error_lsb"] > 1


def test_missing_conversions_fail():
    period = 100e-9
    step0 = schedule(period)
    time, signals = waveforms(period, step0[:5], adc_bench.HELD_CODES[:5])
    with pytest.raises(codes.RecordError, match="conversions read"):
        adc_bench.evaluate(time, signals, period, step0, VDD)


def test_late_conversions_fail():
    period = 100e-9
    step0 = schedule(period)
    late = [t + period for t in step0]
    time, signals = waveforms(period, late, adc_bench.HELD_CODES)
    with pytest.raises(codes.RecordError, match="schedule"):
        adc_bench.evaluate(time, signals, period, step0, VDD)


@pytest.mark.parametrize("case", ["waves_garbled.dat", "waves_truncated.dat", "no_such_file.dat"])
def test_bad_records_fail(case):
    with pytest.raises(codes.RecordError):
        codes.read_waveforms(CASES / case, ["EOC", "D9"])


def test_missing_waveform_fails():
    time = np.linspace(0, 1e-6, 10)
    with pytest.raises(codes.RecordError, match="missing"):
        codes.decode_words(time, {"EOC": np.zeros(10)}, VDD, 50e-9)


# Top-plate extremes and the co-simulated runs

@pytest.mark.parametrize("side", ["TOPP", "TOPN"])
def test_top_plate_extremes_from_the_first_hold(side):
    period = 100e-9
    step0 = schedule(period)
    time, signals = waveforms(period, step0, adc_bench.HELD_CODES)
    hold = adc_bench.first_hold(period)
    # A start-up kick before the first hold is left out, later excursions count
    signals[side][time < hold - period] = -0.8
    signals[side][(time > hold + 3 * period) & (time < hold + 4 * period)] = 0.1
    signals[side][(time > hold + 6 * period) & (time < hold + 7 * period)] = 1.7
    figures = adc_bench.evaluate(time, signals, period, step0, VDD)
    assert figures["topplate_floor_v"] == pytest.approx(0.4)
    assert figures["topplate_headroom_v"] == pytest.approx(VDD + 0.3 - 1.7)


def test_first_hold_follows_the_first_release():
    # Two synchroniser edges, step 0, then steps 1 and 2 sample and step 3 holds
    period = 1000e-9
    release = adc_bench.schedule(period)[0]
    assert release + 5 * period < adc_bench.first_hold(period) < release + 6 * period


def test_power_is_left_out_of_co_simulated_runs():
    period = 100e-9
    step0 = schedule(period)
    time, signals = waveforms(period, step0, adc_bench.HELD_CODES)
    figures = adc_bench.evaluate(time, signals, period, step0, VDD, power=False)
    assert "power_uw" not in figures
    assert figures["code_error_lsb"] < 1e-6


@pytest.mark.parametrize("setting, whole", [(None, False), ("0", False), ("1", True)])
def test_every_transistor_only_when_asked(setting, whole):
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_SPD": "1"}
    if setting is not None:
        env[adc_bench.EVERY_TRANSISTOR] = setting
    assert adc_bench.whole_transistors(env) is whole


@pytest.mark.parametrize("corner, spd, extra", [("tt", "1", True), ("tt", "0", False),
                                                ("ss_cold", "1", False), ("ff_hot", "0", False)])
def test_sine_and_power_runs_only_at_tt_fast(corner, spd, extra):
    assert adc_bench.typical_fast({"SIGNOFF_CORNER": corner, "SIGNOFF_SPD": spd}) is extra


def test_missing_co_simulated_sequencer_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(adc_bench, "REGISTERS", tmp_path / "no_such_registers.vvp")
    with pytest.raises(SystemExit, match="make logic"):
        adc_bench.mixed_top(tmp_path)
