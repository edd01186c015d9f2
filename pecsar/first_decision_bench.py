#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# first_decision_bench.py  trip point of a conversion's first decision
# ---------------------------------------------------------------------------
"""Command bench of the comparator core's first decision in a conversion. The
core's inputs are the top plates, each a MIM capacitor of the array's size
behind the source resistance, driven through the steps of the sequencer: a
conversion of a code far from mid-scale along its ideal search path, the
return to the preset code, two sampling clocks with the comparator in
precharge, and the first decision of the next conversion. Its trip point is
found by bisection, one such pair of conversions a trial, after a code near
each end of the scale. The trip point inside a running search, one decision
after the other, is found the same way, and the rows read the largest
difference between the two. The session is one transient, stopped in the
precharge after every clock so that the control script can set the input."""
import os
import sys
from pathlib import Path

from pecsar import calibration, codes, decks, ngspice, noise_bench

STEPS = 13
SAMPLE_STEPS = (1, 2)
FIRST_STEP = 3                # bit 9, tested by the preset itself
PREVIOUS_CODES = (45, 965)    # codes before the first decision, one near each end

SPAN = 10e-3
BISECTIONS = 11               # 10 uV
RUNNING_WARMUP = 2
RUNNING_BISECTIONS = 14       # 1.2 uV

KIT = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_1"]
FIGURES = [f"first_after_{code}_mv" for code in PREVIOUS_CODES] + ["running_mv"]


class BenchError(RuntimeError):
    """A run or a record that cannot give the figures."""


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------
def search_path(vdiff, vdd):
    """Top-plate difference before each of the ten decisions of an ideal search
    of vdiff, with the preset testing bit 9 on the sampled input."""
    residues, residue = [], vdiff
    for bit in range(codes.BITS):
        residues.append(residue)
        residue -= (1 if residue >= 0 else -1) * vdd / 2 ** (bit + 1)
    return residues


def conversion(vdiff, vdd):
    """(input, evaluate) for each clock of a conversion of vdiff, step 0 first.
    The input held over step 0 is None, since the plates keep the level of the
    conversion before."""
    clocks = [(None, False)]
    clocks += [(vdiff, False) for _ in SAMPLE_STEPS]
    clocks += [(residue, True) for residue in search_path(vdiff, vdd)]
    return clocks


class Script(decks.StoppedTransient):
    """The stopped transient, one stop a clock, with the clock's evaluations kept
    in a list for the clock source."""

    def __init__(self, period, vdd):
        super().__init__(period, vdd)
        self.evaluations = []

    def clock(self, level, evaluate, vector=None):
        """One clock at the input level, or at the control vector named vector."""
        if vector is not None:
            self.difference(vector=vector)
        elif level is not None:
            self.difference(level)
        self.evaluations.append(evaluate)
        self.decide()

    def first_trip(self, code):
        """Trip point of the first decision after a conversion of code, in mV."""
        vdd = self.vdd
        previous = codes.centre_input(code, vdd)
        self.add("", f"* first decision after code {code}", f"let low = {-SPAN}", f"let high = {SPAN}")
        for _ in range(BISECTIONS):
            self.add("let trial = (low + high) / 2")
            for level, evaluate in conversion(previous, vdd):
                self.clock(level, evaluate)
            # return to the preset code, sampling, then the first decision
            self.clock(previous, False)
            for _ in SAMPLE_STEPS:
                self.clock(None, False, vector="trial")
            self.clock(None, True)
            self.add("if decision", "  let high = trial", "else", "  let low = trial", "end")
        self.add("let trip = 500 * (low + high)", f'echo "first_after_{code}_mv = $&trip"')

    def running_trip(self):
        """Trip point with one decision after the other, in mV."""
        self.add("", "* inside a running search")
        for _ in range(RUNNING_WARMUP):
            self.clock(0.0, True)
        self.add(f"let low = {-SPAN}", f"let high = {SPAN}")
        for _ in range(RUNNING_BISECTIONS):
            self.add("let trial = (low + high) / 2")
            self.clock(None, True, vector="trial")
            self.add("if decision", "  let high = trial", "else", "  let low = trial", "end")
        self.add("let trip = 500 * (low + high)", 'echo "running_mv = $&trip"')


def script(period, vdd):
    control = Script(period, vdd)
    control.difference(0.0)
    for code in PREVIOUS_CODES:
        control.first_trip(code)
    control.running_trip()
    return control


def clock_points(evaluations, period, vdd, edge=0.5e-9):
    """PWL points of a clock that is high over the second half of each evaluating clock."""
    points = [(0.0, 0.0)]
    for index, evaluate in enumerate(evaluations):
        if evaluate:
            rise = index * period + period / 2
            fall = (index + 1) * period
            points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return points


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    fast = decks.fast_mode(env)
    period = decks.clock_period(env)
    control = script(period, vdd)
    stop = (control.decisions + 1) * period
    clock = decks.pwl(clock_points(control.evaluations, period, vdd))
    trims = " ".join(f"trim{bit}" for bit in range(calibration.TRIM_BITS - 1, -1, -1))
    lines = [
        *decks.stopped_head(env, "pecsar comparator first decision of a conversion, "
                                 f"{'fast' if fast else 'slow'} mode"),
        "",
        "* comparator clock through kit inverters, high to evaluate in steps 3 to 12",
        f"vck  ck0 0 pwl({clock})",
        "xck1 ck0 0 0 vddl vddl ck1 sky130_fd_sc_hd__inv_2",
        "xck2 ck1 0 0 vddl vddl clk sky130_fd_sc_hd__inv_2",
        "",
        "* top plates, the difference set by the control script in precharge",
        *decks.stopped_inputs(),
        "",
        "* trim code 64 and SHORT low through kit inverters",
        noise_bench.trim_drivers(vdd, calibration.UNTRIMMED),
        "",
        f"xdut inp inn clk spd short {trims} out outb vddc 0 pecsar_comparator",
        "cout out 0 1.68f",
        "",
        *control.run_lines(stop),
    ]
    return "\n".join(lines) + "\n", control.decisions


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def figures(printed):
    """Row figures from the trip points that the session printed (mV). A trip
    point at either end of the bisection's span is not a trip point."""
    for name in FIGURES:
        if abs(printed[name]) > 0.99 * SPAN * 1e3:
            raise BenchError(f"{name} = {printed[name]:.3f} mV is at the end of the +-{SPAN * 1e3:.0f} mV span")
    running = printed["running_mv"]
    shifts = [printed[f"first_after_{code}_mv"] - running for code in PREVIOUS_CODES]
    results = {name: printed[name] for name in FIGURES}
    results.update({f"shift_after_{code}_mv": shift for code, shift in zip(PREVIOUS_CODES, shifts)})
    results["shift_mv"] = max(abs(shift) for shift in shifts)
    return results


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not env.get(key):
            sys.exit(f"first decision bench: {key} is not set")
    work = Path(env["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    try:
        decks.kit_cells(env["SIGNOFF_NETLIST"], work / "bench_cells.spice", KIT)
        text, decisions = deck(env)
        (work / "first_decision.sp").write_text(text)
        cpu = ngspice.run(work, "first_decision.sp")
        printed = ngspice.printed(work / "first_decision.log", FIGURES)
        results = figures(printed)
    except (decks.DeckError, ngspice.SimulationError, BenchError) as error:
        sys.exit(f"first decision bench: {error}")
    print(f"ngspice CPU time {cpu:.1f} s, {decisions} clocks, log in first_decision.log")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
