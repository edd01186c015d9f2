# ---------------------------------------------------------------------------
# test_calibration_input_bench.py  sequence, deck and figures
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from pecsar import calibration_input_bench as bench

VDD = 1.8
PERIOD = 100e-9
ENV = {"SIGNOFF_VDD": "1.8", "SIGNOFF_SPD": "1", "SIGNOFF_HEADER": "header.spice",
       "SIGNOFF_NETLIST": "cells.spice"}


# Sequence

def test_steps_follow_the_calibration_table():
    table, short = bench.step_table()
    sampled = [step for step, row in enumerate(table) if row[0]]
    decided = [step for step, row in enumerate(table) if row[1]]
    shorted = [step for step, level in enumerate(short) if level]
    assert sampled == [3, 4]
    assert decided == list(range(10, 28))
    assert shorted == list(range(6, 28))
    assert all(row[2] == row[3] == 512 for row in table)


def test_short_and_sampling_never_overlap():
    table, short = bench.step_table()
    assert not any(row[0] and level for row, level in zip(table, short))


# Deck

def test_deck_stops_after_each_decision_of_the_search():
    text = bench.deck(ENV, 0.0)
    stops = [float(value) for value in re.findall(r"stop when time > (\S+)", text)]
    assert stops == pytest.approx([(10.55 + k) * PERIOD for k in range(18)])
    assert text.count("\nrun\n") == 1


def test_deck_sets_the_stand_in_trim_and_reads_the_converter():
    text = bench.deck(ENV, 0.0)
    assert "alter v.xadc.xseq.vtb6 dc = 0" in text
    assert "let decision = v(xadc.CMP)[length(v(xadc.CMP)) - 1] gt 0.9" in text
    assert re.search(r"^vtb6\s+tb6 VSS 0$", text, re.M)
    assert re.search(r"^vtb0\s+tb0 VSS 1.8$", text, re.M)
    assert "vshort   short_q VSS pwl(" in text


@pytest.mark.parametrize("held", [1.8, -1.8])
def test_deck_holds_the_input_from_the_start(held):
    text = bench.deck(ENV, held)
    assert f"vinp inp_src 0 pwl(0 {0.9 + held / 2:.6g})" in text
    assert f"vinn inn_src 0 pwl(0 {0.9 - held / 2:.6g})" in text


# Figures

def record(levels, period=PERIOD, edges=None):
    """Waveforms with CMPCLK pulses at the decisions and the top-plate difference
    stepping to each level half a clock before its decision."""
    edges = bench.decision_instants(period) if edges is None else np.asarray(edges)
    time = np.arange(0, edges[-1] + period, period / 100)
    cmpclk = np.zeros_like(time)
    difference = np.zeros_like(time)
    for edge, level in zip(edges, levels):
        cmpclk[(time >= edge) & (time < edge + period / 2)] = VDD
        difference[time >= edge - period / 2] = level
    return time, {"TOPP": 0.9 + difference / 2, "TOPN": 0.9 - difference / 2, "CMPCLK": cmpclk}


def test_differences_are_read_before_each_decision():
    levels = np.linspace(20e-3, 1e-3, 18)
    time, signals = record(levels)
    assert bench.differences(time, signals, VDD, PERIOD) == pytest.approx(levels, abs=1e-9)


def test_a_missing_decision_fails():
    time, signals = record(np.ones(17), edges=bench.decision_instants(PERIOD)[:17])
    with pytest.raises(bench.BenchError):
        bench.differences(time, signals, VDD, PERIOD)


def test_a_late_decision_fails():
    time, signals = record(np.ones(18), edges=bench.decision_instants(PERIOD) + PERIOD / 4)
    with pytest.raises(bench.BenchError):
        bench.differences(time, signals, VDD, PERIOD)


def test_a_missing_waveform_fails():
    time, signals = record(np.ones(18))
    del signals["TOPN"]
    with pytest.raises(bench.BenchError):
        bench.differences(time, signals, VDD, PERIOD)


def runs(together=(67, 0.1e-3), high=(67, 27e-3), low=(63, -27e-3)):
    return {name: (code, np.array([first] + [0.0] * 17))
            for name, (code, first) in (("together", together), ("high", high), ("low", low))}


def test_figures_of_a_known_case():
    results = bench.figures(runs())
    assert results["left_mv"] == pytest.approx(27.0)
    assert results["left_together_mv"] == pytest.approx(0.1)
    assert results["code_shift"] == 4
    assert (results["code_together"], results["code_high"], results["code_low"]) == (67, 67, 63)


@pytest.mark.parametrize("high, low, left, shift", [
    ((66, 5e-3), (67, -2e-3), 5.0, 1),
    ((67, 2e-3), (69, -5e-3), 5.0, 2),
])
def test_worst_of_either_sign_is_taken(high, low, left, shift):
    results = bench.figures(runs(high=high, low=low))
    assert results["left_mv"] == pytest.approx(left)
    assert results["code_shift"] == shift


def test_a_missing_run_fails():
    partial = runs()
    del partial["low"]
    with pytest.raises(bench.BenchError):
        bench.figures(partial)
