# ---------------------------------------------------------------------------
# test_noise_bench.py  windowed noise, trip points and probe copy
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from pecsar import noise_bench

VDD = 1.8


# Windowed noise

@pytest.mark.parametrize("window", [1e-9, 4e-9])
def test_white_density_gives_s_over_2t(window):
    frequency = np.logspace(3, 12, 4000)
    density = np.full_like(frequency, 20e-9)
    rms = noise_bench.windowed(frequency, density, window)
    assert rms == pytest.approx(20e-9 / np.sqrt(2 * window), rel=0.02)


def test_nan_spectrum_fails():
    frequency = np.logspace(3, 10, 50)
    density = np.full_like(frequency, 1e-8)
    density[10] = np.nan
    with pytest.raises(noise_bench.BenchError):
        noise_bench.windowed(frequency, density, 1e-9)


# Trip points from a decision record

def decision(gain=8.0, side="latn", centre=0.0, residue=0.0, above=1e-3):
    """A second decision at 150 ns: preamplifier outputs ramp at 0.4 V/ns with
    gain times the input 'above' the trip point centre, plus a residue, between
    them, and one latch output falls 0.5 ns after they cross 0.8 V."""
    time = np.arange(0, 210e-9, 0.01e-9)
    clk = np.where((time % 100e-9) >= 50e-9, VDD, 0.0)
    inp = np.full_like(time, 0.9 + above / 2 + centre / 2)
    inn = np.full_like(time, 0.9 - above / 2 - centre / 2)
    ramp = np.clip((time - 150e-9) * 0.4e9, 0, None) * (time >= 150e-9) * (time < 200e-9)
    prep = ramp + (gain * above + residue) / 2 * (ramp > 0)
    pren = ramp - (gain * above + residue) / 2 * (ramp > 0)
    trip = 150e-9 + 0.8 / 0.4e9 + 0.5e-9
    falling = np.where(time < trip, VDD, np.maximum(VDD - (time - trip) * 2e9, 0))
    falling[time >= 200e-9] = VDD
    steady = np.full_like(time, VDD)
    latp, latn = (steady, falling) if side == "latn" else (falling, steady)
    out = np.where(time > trip + 0.5e-9, VDD, 0.0) if side == "latn" else np.zeros_like(time)
    outb = VDD - out
    return time, [clk, inp, inn, out, outb, prep, pren, latp, latn]


def raised(gain=8.0, centre=0.0, residue=0.0):
    """The record of the same run with the second decision 1 mV further up."""
    return decision(gain, centre=centre, residue=residue, above=2e-3)


@pytest.mark.parametrize("gain", [4.0, 8.0])
def test_trip_points_read_gain_and_window(gain):
    time, columns = decision(gain)
    bias = noise_bench.trip_points(time, columns, raised(gain), VDD)
    assert bias["gain"] == pytest.approx(gain, rel=0.01)
    # one output falls at 2 V/ns, so the common mode at 1 V/ns through its trip
    assert bias["latch_window"] == pytest.approx(0.18 / 1e9, rel=0.02)
    assert bias["pre_window"] == pytest.approx(bias["pre_trip"] / 0.4e9, rel=0.02)
    assert bias["rs_window"](0.7) == pytest.approx((VDD - 0.7) / 2e9, rel=0.02)


@pytest.mark.parametrize("centre", [-22.5e-3, 32.1e-3])
def test_gain_is_read_about_a_moved_trip_point(centre):
    time, columns = decision(8.0, centre=centre)
    bias = noise_bench.trip_points(time, columns, raised(centre=centre), VDD, centre)
    assert bias["gain"] == pytest.approx(8.0, rel=0.01)
    assert bias["centre"] == centre


@pytest.mark.parametrize("residue", [-7e-3, 4e-3])
def test_gain_is_the_slope_when_the_trip_point_leaves_an_output_difference(residue):
    # the output over the input of one run would read 8 + residue / 1 mV here
    time, columns = decision(8.0, centre=30e-3, residue=residue)
    bias = noise_bench.trip_points(time, columns, raised(8.0, 30e-3, residue), VDD, 30e-3)
    assert bias["gain"] == pytest.approx(8.0, rel=0.01)


def test_swapped_inputs_are_refused():
    time, columns = decision()
    raised_time, raised_columns = raised()
    for record in (columns, raised_columns):
        record[1], record[2] = record[2], record[1]
    with pytest.raises(noise_bench.BenchError):
        noise_bench.trip_points(time, columns, (raised_time, raised_columns), VDD)


def test_no_decision_fails():
    time, columns = decision()
    columns[7] = np.full_like(time, VDD)
    columns[8] = np.full_like(time, VDD)
    with pytest.raises(noise_bench.BenchError):
        noise_bench.trip_points(time, columns, raised(), VDD)


# Probe copy of the comparator

PORTS = ["INP", "INN", "CLK", "SPD", "SHORT", "TRIM6", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
         "OUT", "OUTB", "VDD", "VSS"]
NETLIST = """* cells
.subckt pecsar_comparator INP INN CLK SPD SHORT TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT OUTB
+ VDD VSS
XPRE INP INN CLKB TAILB TAIL PREP PREN VDD VSS pecsar_preamp
XTRM INP INN TAIL PREP PREN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS pecsar_trim
XLAT PREP PREN CLK LATP LATN VDD VSS pecsar_latch
.ends pecsar_comparator
"""


def test_probe_copy_brings_out_inner_nets():
    text = noise_bench.probe_copy(NETLIST)
    header = text.split("\n")[0].split()
    assert header[:2] == [".subckt", "pecsar_comparator_probe"]
    assert header[2:] == PORTS + ["PREP", "PREN", "LATP", "LATN"]
    assert text.rstrip().endswith(".ends pecsar_comparator_probe")


def test_probe_copy_fails_without_a_net():
    with pytest.raises(noise_bench.BenchError):
        noise_bench.probe_copy(NETLIST.replace("LATN", "OTHER"))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "trip.dat"
    path.write_text("1e-9 0.1 1e-9\n2e-9 x 2e-9\n")
    with pytest.raises(noise_bench.BenchError):
        noise_bench.read_columns(path, 2)


# Trim code

ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


@pytest.mark.parametrize("text, code", [("", 64), ("0", 0), ("127.0", 127), ("64", 64)])
def test_trim_code_from_the_environment(text, code):
    env = {"SIGNOFF_TRIM": text} if text else {}
    assert noise_bench.trim_code(env) == code


@pytest.mark.parametrize("text", ["128", "-1", "63.5", "low"])
def test_trim_code_outside_the_trim_fails(text):
    with pytest.raises(noise_bench.BenchError):
        noise_bench.trim_code({"SIGNOFF_TRIM": text})


def instance(text, name):
    return next(line.split() for line in text.split("\n") if line.split()[:1] == [name])


def test_transient_drives_the_code_through_inverters_with_short_low():
    text = noise_bench.transient_deck(ENV, VDD, 1.0, 0b1000101)
    assert instance(text, "xdut")[1:18] == ["inp", "inn", "clk", "spd", "short", "trim6", "trim5", "trim4",
                                            "trim3", "trim2", "trim1", "trim0", "out", "outb", "vddc", "0",
                                            "pecsar_comparator"]
    # each inverter input is the complement of its bit
    levels = {bit: float(instance(text, f"vtb{bit}")[3]) for bit in range(7)}
    assert levels == {6: 0.0, 5: VDD, 4: VDD, 3: VDD, 2: 0.0, 1: VDD, 0: 0.0}
    assert instance(text, "xsh")[1] == "shb" and float(instance(text, "vshb")[3]) == VDD


def test_untrimmed_transient_stays_centred_on_zero():
    text = noise_bench.transient_deck(ENV, VDD, 1.0, 64)
    assert "set centre = 0" in text and "alterparam alternate = 0" not in text


def test_searched_transient_bisects_at_code_64():
    text = noise_bench.transient_deck(ENV, VDD, 1.0, 64, search=True)
    assert text.count("stop when time") == 14 and "set centre = 0" not in text


def test_trimmed_transient_bisects_the_trip_point():
    text = noise_bench.transient_deck(ENV, VDD, 1.0, 127)
    lines = text.splitlines()
    # two decisions at zero input, then one a trial, each trial set in precharge
    assert lines.count("let trial = (low + high) / 2") == 12 and lines.count("resume") == 13
    stops = [float(line.split(">")[1]) for line in lines if line.startswith("stop when time >")]
    assert stops == pytest.approx([(k + 1.05) * noise_bench.PERIOD for k in range(14)])
    # the runs that are read start again with the trial sources at zero
    after = lines[lines.index("let found = (low + high) / 2") - 2:]
    assert after[:2] == ["alter vsp dc = 0", "alter vsn dc = 0"] and "reset" in after


def test_noise_runs_hold_the_code_and_the_trip_point():
    bias = {"centre": -22.5e-3, "pre_trip": 0.83, "latch_trip": 1.62}
    decks = noise_bench.noise_decks(ENV, VDD, 1.0, bias, 0)
    assert sorted(decks) == ["noise_latch.sp", "noise_preamp.sp", "noise_rs.sp"]
    assert instance(decks["noise_preamp.sp"], "vdp")[3:6] == ["dc", "-2.250000e-02", "ac"]
    for deck, name in (("noise_preamp.sp", "xpre"), ("noise_latch.sp", "xlat"), ("noise_rs.sp", "xrs")):
        text = decks[deck]
        assert instance(text, name)[5:13] == ["sh", "t6", "t5", "t4", "t3", "t2", "t1", "t0"]
        assert all(float(instance(text, f"vt{bit}")[3]) == 0.0 for bit in range(7))
        # one probe copy a deck
        assert text.count("pecsar_comparator_probe") == 1


def test_rs_deck_runs_every_candidate_level_in_order():
    bias = {"centre": 0.0, "pre_trip": 0.83, "latch_trip": 1.62}
    text = noise_bench.noise_decks(ENV, VDD, 1.0, bias)["noise_rs.sp"]
    levels = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("alter vrcm dc")]
    assert levels == pytest.approx([level * VDD for level in noise_bench.RS_LEVELS])
    assert text.count("noise v(hrp,hrn) vdr") == len(noise_bench.RS_LEVELS)
    writes = [line for line in text.splitlines() if line.startswith("setplot noise")]
    assert writes == [f"setplot noise{1 + 2 * k}" for k in range(len(noise_bench.RS_LEVELS))]
