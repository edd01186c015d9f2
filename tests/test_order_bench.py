# ---------------------------------------------------------------------------
# test_order_bench.py  input order, deck and figures
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from pecsar import adc_bench, codes
from pecsar import order_bench as bench

VDD = 1.8
PERIOD = 100e-9
ENV = {"SIGNOFF_VDD": "1.8", "SIGNOFF_SPD": "1", "SIGNOFF_HEADER": "header.spice",
       "SIGNOFF_NETLIST": "cells.spice"}


# Order and deck

def test_the_codes_beside_mid_scale_follow_a_code_near_full_scale():
    order = [entry for run in bench.RUNS for entry in run]
    assert order.index(690) + 1 == order.index(511) == order.index(512) - 1
    centres = sorted(entry for entry in order if entry not in bench.FULL_SCALE)
    assert centres == [45, 190, 330, 511, 512, 690, 830, 965]


def test_full_scale_inputs_are_plus_and_minus_vdd():
    assert bench.level("+VDD", VDD) == VDD
    assert bench.level("-VDD", VDD) == -VDD
    assert bench.level(512, VDD) == pytest.approx(codes.centre_input(512, VDD))


def test_deck_moves_each_input_a_quarter_clock_after_its_step_0(tmp_path):
    text, ends = bench.run_deck(ENV, tmp_path / "top.spice", [690, 511, 512])
    _, _, expected, _ = adc_bench.plain_schedule(PERIOD, 3)
    assert ends == expected
    points = re.search(r"^vinp inp_src 0 pwl\((.*)\)$", text, re.M).group(1).split()
    times = [float(value) for value in points[0::2]]
    levels = [float(value) for value in points[1::2]]
    assert levels[0] == pytest.approx(0.9 + codes.centre_input(690, VDD) / 2)
    assert times[1] == pytest.approx(ends[0] + PERIOD / 4)
    assert levels[2] == pytest.approx(0.9 + codes.centre_input(511, VDD) / 2)
    assert times[3] == pytest.approx(ends[1] + PERIOD / 4)
    assert "vcal cal_src 0 0" in text


# Figures

def record(words, ends, period=PERIOD):
    """EOC pulses at the ends and each word on the outputs from half a clock before."""
    time = np.arange(0, ends[-1] + 2 * period, period / 50)
    signals = {name: np.zeros_like(time) for name in ["EOC"] + adc_bench.BITS}
    for end, word in zip(ends, words):
        signals["EOC"][(time >= end) & (time < end + period)] = VDD
        for bit in range(10):
            if word >> bit & 1:
                signals[f"D{bit}"][time >= end - period / 2] = VDD
            else:
                signals[f"D{bit}"][time >= end - period / 2] = 0.0
    return time, signals


def test_words_are_read_at_each_scheduled_end():
    ends = [1.5e-6, 2.8e-6, 4.1e-6]
    time, signals = record([511, 13, 1023], ends)
    assert bench.words(time, signals, PERIOD, ends, VDD) == [511, 13, 1023]


def test_an_end_off_the_schedule_fails():
    ends = [1.5e-6, 2.8e-6, 4.1e-6]
    time, signals = record([511, 13, 1023], ends)
    with pytest.raises(codes.RecordError, match="differ from the schedule"):
        bench.words(time, signals, PERIOD, [1.5e-6, 2.8e-6, 4.4e-6], VDD)


def test_a_missing_conversion_fails():
    time, signals = record([511, 13], [1.5e-6, 2.8e-6])
    with pytest.raises(codes.RecordError):
        bench.words(time, signals, PERIOD, [1.5e-6, 2.8e-6, 4.1e-6], VDD)


def test_a_code_one_off_beside_mid_scale_is_the_worst_error():
    ideal = {45: 45, 190: 190, 330: 330, 511: 511, 512: 512, 690: 690, 830: 830, 965: 965}
    converted = [(entry, ideal[entry]) for entry in (45, 965, 190, 830, 330, 690, 511)]
    converted += [(512, 511), ("+VDD", 1023), ("-VDD", 0)]
    results = bench.figures(converted, VDD)
    assert 0.8 < results["code_error_lsb"] < 0.9
    assert results["fit_gain"] == pytest.approx(1.0, abs=1e-3)


def test_full_scale_codes_are_left_out_of_the_fit():
    converted = [(entry, entry) for entry in (45, 965, 190, 830, 330, 690, 511, 512)]
    results = bench.figures(converted + [("+VDD", 0), ("-VDD", 1023)], VDD)
    assert results["code_error_lsb"] == pytest.approx(0.0, abs=1e-9)
