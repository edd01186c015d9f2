# ---------------------------------------------------------------------------
# test_calibration_bench.py  control script, noise draws and figures
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from pecsar import calibration_bench as bench

VDD = 1.8
PERIOD = 100e-9
ENV = {"SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


# Noise draws

def test_noise_is_fixed_by_the_seed():
    first = bench.noise_draws(3, 0.36e-3)
    assert len(first) == 6 * bench.VOTES
    assert np.array_equal(first, bench.noise_draws(3, 0.36e-3))
    assert not np.array_equal(first, bench.noise_draws(4, 0.36e-3))


def test_noise_is_sized_from_the_estimate():
    draws = bench.noise_draws(1, 0.36e-3, count=20000)
    assert np.std(draws) == pytest.approx(0.36e-3, rel=0.02)


# Control script

def script_lines(noise):
    return bench.script(PERIOD, VDD, noise).lines


def test_decisions_and_stops():
    control = bench.script(PERIOD, VDD, np.zeros(6 * bench.VOTES))
    expected = (bench.WARMUP + 6 * bench.VOTES + bench.RESIDUAL_BISECTIONS + 3 * bench.RANGE_BISECTIONS)
    assert control.decisions == expected
    stops = [float(m.group(1)) for m in (re.match(r"stop when time > (\S+)", line) for line in control.lines) if m]
    assert stops == pytest.approx([(k + 1.05) * PERIOD for k in range(expected)])
    assert control.lines.count("run") == 1


def test_sample_leaves_out_the_range():
    control = bench.script(PERIOD, VDD, np.zeros(6 * bench.VOTES), ranges=False)
    assert control.decisions == bench.WARMUP + 6 * bench.VOTES + bench.RESIDUAL_BISECTIONS
    assert not any("trip_untrimmed_mv" in line for line in control.lines)


@pytest.mark.parametrize("seed, ranges", [("", True), ("0", True), ("7", False)])
def test_only_the_nominal_run_finds_the_range(seed, ranges):
    assert (bench.mismatch_sample({"SIGNOFF_SEED": seed}) == 0) == ranges


def test_seed_that_is_not_a_number_fails():
    with pytest.raises(bench.BenchError):
        bench.mismatch_sample({"SIGNOFF_SEED": "x"})


def test_search_applies_each_draw_once_in_order():
    noise = np.arange(1, 6 * bench.VOTES + 1) * 1e-5
    lines = script_lines(noise)
    start, end = lines.index("let code = 0"), lines.index("* TRIM0 set")
    applied = [float(line.split("=")[1]) for line in lines[start:end] if line.startswith("alter vdiffp")]
    assert applied == pytest.approx(noise / 2)


def test_search_tries_bits_six_to_one_with_a_majority():
    lines = script_lines(np.zeros(6 * bench.VOTES))
    start = lines.index("let code = 0")
    # a bit is raised by taking its inverter's input low
    raised = [line for line in lines[start:] if re.match(r"alter vtb\d dc = 0$", line)]
    assert raised[:7] == [f"alter vtb{bit} dc = 0" for bit in (6, 5, 4, 3, 2, 1, 0)]
    assert lines.count(f"if ones gt {bench.VOTES // 2}") == 6


def test_deck_holds_short_low_and_the_trim_order():
    text, _ = bench.deck(ENV, np.zeros(6 * bench.VOTES))
    assert "xdut inp inn clk spd short trim6 trim5 trim4 trim3 trim2 trim1 trim0 out outb vddc 0 pecsar_comparator" in text
    assert "xsh  shb 0 0 vddl vddl short sky130_fd_sc_hd__inv_1" in text and "vshb shb 0 1.8" in text


def test_deck_draws_its_devices_in_the_order_of_the_noise_estimate():
    """Mismatch is drawn device by device in netlist order, so the same order of
    instances gives the search the sample that its noise estimate was taken on."""
    from pecsar import noise_bench
    instances = lambda text: [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    text, _ = bench.deck(ENV, np.zeros(6 * bench.VOTES))
    assert instances(text) == instances(noise_bench.transient_deck(ENV, VDD, 1.0))


# Figures

PRINTED = {"final_code": 63.0, "residual_mv": 0.2, "trip_untrimmed_mv": 0.7,
           "trip_bottom_mv": -28.1, "trip_top_mv": 29.0}


def test_figures_from_trip_points():
    figures = bench.figures(PRINTED, 0.36e-3)
    assert figures["residual_squared_mv2"] == pytest.approx(0.04)
    assert figures["trim_range_mv"] == pytest.approx(28.3)
    assert figures["step_mv"] == pytest.approx(2 * 57.1 / 127)
    assert figures["final_code"] == 63


def test_sample_figures_without_the_range():
    figures = bench.figures({"final_code": 63.0, "residual_mv": 0.2}, 0.36e-3)
    assert figures["residual_squared_mv2"] == pytest.approx(0.04)
    assert "trim_range_mv" not in figures and "model_residual_mv" not in figures


def test_trim_that_falls_with_the_code_gives_a_negative_range():
    printed = dict(PRINTED, trip_bottom_mv=29.0, trip_top_mv=-28.1)
    assert bench.figures(printed, 0.36e-3)["trim_range_mv"] == pytest.approx(-28.8)


@pytest.mark.parametrize("code", [63.5, -1.0, 128.0])
def test_final_code_outside_the_trim_fails(code):
    with pytest.raises(bench.BenchError):
        bench.figures(dict(PRINTED, final_code=code), 0.36e-3)
