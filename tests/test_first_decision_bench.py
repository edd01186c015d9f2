# ---------------------------------------------------------------------------
# test_first_decision_bench.py  search path, schedule, deck and figures
# ---------------------------------------------------------------------------
import re

import pytest

from pecsar import codes
from pecsar import first_decision_bench as bench

VDD = 1.8
PERIOD = 100e-9
ENV = {"SIGNOFF_VDD": "1.8", "SIGNOFF_SPD": "1", "SIGNOFF_HEADER": "header.spice",
       "SIGNOFF_NETLIST": "cells.spice"}


# Search path

@pytest.mark.parametrize("code", [45, 300, 511, 512, 965])
def test_search_path_ends_within_a_step_of_zero(code):
    path = bench.search_path(codes.centre_input(code, VDD), VDD)
    assert len(path) == 10
    assert path[0] == pytest.approx(codes.centre_input(code, VDD))
    assert abs(path[-1]) <= VDD / 512 + 1e-12


def test_search_path_steps_toward_zero_from_either_side():
    low = bench.search_path(codes.centre_input(45, VDD), VDD)
    high = bench.search_path(codes.centre_input(965, VDD), VDD)
    assert low[1] == pytest.approx(low[0] + VDD / 2)
    assert high[1] == pytest.approx(high[0] - VDD / 2)
    assert high[2] == pytest.approx(high[1] - VDD / 4)


def test_a_conversion_samples_for_two_clocks_and_decides_ten():
    clocks = bench.conversion(0.5, VDD)
    assert len(clocks) == bench.STEPS
    assert [evaluate for _, evaluate in clocks] == [False] * 3 + [True] * 10
    assert clocks[0][0] is None and clocks[1][0] == clocks[2][0] == clocks[3][0] == 0.5


# Deck

def test_clock_is_high_only_in_the_second_half_of_evaluating_clocks():
    points = bench.clock_points([False, True, False, True], PERIOD, VDD)
    highs = [time for time, level in points if level == VDD]
    assert highs == pytest.approx([1.5 * PERIOD + 0.5e-9, 2 * PERIOD, 3.5 * PERIOD + 0.5e-9, 4 * PERIOD])
    assert points[-1] == pytest.approx((4 * PERIOD + 0.5e-9, 0.0))


def test_deck_stops_after_every_clock_and_evaluates_the_first_decision():
    text, clocks = bench.deck(ENV)
    stops = [float(value) for value in re.findall(r"stop when time > (\S+)", text)]
    assert len(stops) == clocks
    assert stops == pytest.approx([(1.05 + k) * PERIOD for k in range(clocks)])
    per_trial = bench.STEPS + 1 + len(bench.SAMPLE_STEPS) + 1
    assert clocks == (len(bench.PREVIOUS_CODES) * bench.BISECTIONS * per_trial
                      + bench.RUNNING_WARMUP + bench.RUNNING_BISECTIONS)
    assert text.count("\nrun\n") == 1
    # the first trial's first decision reads the trial sampled over two clocks
    first = text.index("* first decision after code 45")
    block = text[first:text.index("if decision", first)]
    assert block.count("stop when") == per_trial
    assert block.rstrip().endswith("gt 0.9")


def test_deck_holds_trim_code_64():
    text, _ = bench.deck(ENV)
    assert re.search(r"^vtb6 tb6 0 0", text, re.M)
    assert re.search(r"^vtb0 tb0 0 1.8", text, re.M)


# Figures

def test_shift_is_the_larger_difference_in_either_order():
    printed = {"first_after_45_mv": 1.2, "first_after_965_mv": -0.3, "running_mv": -0.2}
    assert bench.figures(printed)["shift_mv"] == pytest.approx(1.4)
    printed = {"first_after_45_mv": -0.3, "first_after_965_mv": 1.2, "running_mv": -0.2}
    results = bench.figures(printed)
    assert results["shift_mv"] == pytest.approx(1.4)
    assert results["shift_after_45_mv"] == pytest.approx(-0.1)


def test_a_trip_point_at_the_end_of_the_span_fails():
    printed = {"first_after_45_mv": 9.995, "first_after_965_mv": 0.0, "running_mv": 0.0}
    with pytest.raises(bench.BenchError, match="end of the"):
        bench.figures(printed)


def test_a_missing_trip_point_fails():
    with pytest.raises(KeyError):
        bench.figures({"first_after_45_mv": 0.0, "running_mv": 0.0})
