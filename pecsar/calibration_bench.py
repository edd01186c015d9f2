#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# calibration_bench.py  offset trim search on the comparator core
# ---------------------------------------------------------------------------
"""Command bench of the start-up offset calibration. One ngspice session runs
the sequencer's trim search on the comparator core with the .noise estimate
of this corner and sample applied as seeded input noise, then finds the trip
point at the final code by bisection. The nominal run of each corner also
finds the trip point at the untrimmed code and at both end codes, for the
trim range; a mismatch sample leaves them out, because its rows read only the
residual. The session is one transient, stopped before every decision so that
the control script can set the trim code and the input."""
import os
import sys
from pathlib import Path

import numpy as np

from pecsar import calibration, decks, ngspice, noise_bench

TRIM_BITS = calibration.TRIM_BITS
UNTRIMMED = calibration.UNTRIMMED
TOP_CODE = calibration.TOP_CODE
VOTES = calibration.VOTES

# Decisions at the untrimmed code before the search, in place of the
# sequencer's sampling and settling clocks
WARMUP = 2
SPAN = 60e-3
RESIDUAL_BISECTIONS = 14      # 7 uV
RANGE_BISECTIONS = 10         # 117 uV

# Noise draws are seeded from the sample's own seed and this tag, so that
# every sample has its own fixed sequence
NOISE_TAG = 8401

KIT = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1"]
SEARCH_FIGURES = ["final_code", "residual_mv"]
RANGE_FIGURES = ["trip_untrimmed_mv", "trip_bottom_mv", "trip_top_mv"]


class BenchError(RuntimeError):
    """A run or a record that cannot give the figures."""


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def noise_draws(seed, rms, count=(TRIM_BITS - 1) * VOTES):
    """Seeded input noise of every decision of the search, in volts."""
    return rms * np.random.default_rng([NOISE_TAG, seed]).standard_normal(count)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
class Script(decks.StoppedTransient):
    """The stopped transient of the search, one decision a stop."""

    def code(self, code):
        super().code(code, TRIM_BITS)

    def search(self, noise=None):
        """The sequencer's search: bits 6 to 1 against even codes, then TRIM0.
        With noise, each decision takes its draw as input, and the input is
        zero after the search."""
        draws = None if noise is None else iter(noise)
        self.add("let code = 0")
        for bit in range(TRIM_BITS - 1, 0, -1):
            self.add("", f"* bit {bit}", self.bit(bit, 1), "let ones = 0")
            for _ in range(VOTES):
                if draws is not None:
                    self.difference(next(draws))
                self.decide()
                self.add("let ones = ones + decision")
            self.add(f"if ones gt {VOTES // 2}", f"  let code = code + {1 << bit}", "else",
                     f"  {self.bit(bit, 0)}", "end")
        self.add("", "* TRIM0 set", self.bit(0, 1), "let code = code + 1")
        if draws is not None:
            self.difference(0.0)
        self.add('echo "final_code = $&code"')

    def trip(self, name, steps):
        """Trip point at the code in place, printed in mV under name."""
        self.add("", f"* trip point, {name}")
        self.bisect(steps, SPAN)
        self.add("let trip = 500 * (low + high)", f'echo "{name} = $&trip"')


def script(period, vdd, noise, ranges=True):
    """The search and its residual, then the trip points of the range where ranges is set."""
    control = Script(period, vdd)
    control.code(UNTRIMMED)
    control.difference(0.0)
    for _ in range(WARMUP):
        control.decide()
    control.code(0)
    control.search(noise)
    control.trip("residual_mv", RESIDUAL_BISECTIONS)
    if ranges:
        for name, code in zip(RANGE_FIGURES, (UNTRIMMED, 0, TOP_CODE)):
            control.code(code)
            control.trip(name, RANGE_BISECTIONS)
    return control


def deck(env, noise, ranges=True):
    vdd = float(env["SIGNOFF_VDD"])
    fast = decks.fast_mode(env)
    period = decks.clock_period(env)
    control = script(period, vdd, noise, ranges)
    stop = (control.decisions + 1) * period
    trims = " ".join(f"trim{bit}" for bit in range(TRIM_BITS - 1, -1, -1))
    lines = [
        *decks.stopped_head(env, f"pecsar offset calibration, {'fast' if fast else 'slow'} mode"),
        "",
        "* clock through kit inverters, CLK high is the evaluate half",
        f"vck  ck0 0 pulse(0 {vdd} {period / 2:.6g} 0.5n 0.5n {period / 2 - 0.5e-9:.6g} {period:.6g})",
        "xck1 ck0 0 0 vddl vddl ck1  sky130_fd_sc_hd__inv_2",
        "xck2 ck1 0 0 vddl vddl clk  sky130_fd_sc_hd__inv_2",
        "xck3 clk 0 0 vddl vddl ckff sky130_fd_sc_hd__inv_1",
        "",
        "* The inputs are held together by these sources, and SHORT is held low,",
        "* because an input-referred noise source cannot be placed across a closed",
        "* short. The seeded noise and the bisection's input sit between them.",
        *decks.stopped_inputs(),
        "",
        "* Trim code and SHORT through kit inverters, the code set by the control",
        "* script in precharge. The devices come in the order of the noise",
        "* estimate's deck, so that both draw the same mismatch for a seed.",
        noise_bench.trim_drivers(vdd, UNTRIMMED),
        "",
        f"xdut inp inn clk spd short {trims} out outb vddc 0 pecsar_comparator",
        "xff  ckff out 0 0 vddl vddl q sky130_fd_sc_hd__dfxtp_1",
        "",
        *control.run_lines(stop),
    ]
    return "\n".join(lines) + "\n", control.decisions


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def figures(printed, noise_rms):
    """Row figures from the trip points that the session printed (mV). The
    range figures come only where the session printed the range's trip points."""
    code = printed["final_code"]
    if code != int(code) or not 0 <= code <= TOP_CODE:
        raise BenchError(f"final code {code} is not a trim code")
    results = {
        "residual_mv": printed["residual_mv"],
        "residual_squared_mv2": printed["residual_mv"] ** 2,
        "final_code": int(code),
        "noise_mv_rms": noise_rms * 1e3,
    }
    if not all(name in printed for name in RANGE_FIGURES):
        return results
    below = printed["trip_untrimmed_mv"] - printed["trip_bottom_mv"]
    above = printed["trip_top_mv"] - printed["trip_untrimmed_mv"]
    step = (printed["trip_top_mv"] - printed["trip_bottom_mv"]) / TOP_CODE * 2
    results.update({
        "trim_range_mv": min(below, above),
        "trim_below_mv": below,
        "trim_above_mv": above,
        "step_mv": step,
        "offset_mv": printed["trip_untrimmed_mv"],
    })

    # A trim that falls with the code gives a negative range and no model figure
    if step > 0:
        rms, _ = calibration.residual(calibration.OFFSET_SIGMA, noise_rms, step / 2e3)
        results["model_residual_mv"] = rms * 1e3
    return results


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def measure_noise(env, work):
    """Noise estimate at the trip point of this sample. The offset of a mismatch
    sample is often past the estimate's 1 mV decisions about 0 V, so the trip
    point is found by bisection first."""
    work.mkdir(parents=True, exist_ok=True)
    try:
        total, _, _ = noise_bench.estimate(env, work, search=True)
    except noise_bench.BenchError as error:
        raise BenchError(f"noise estimate: {error}") from error
    return total


def mismatch_sample(env):
    """Seed of a mismatch sample, 0 in the nominal run."""
    text = env.get("SIGNOFF_SEED", "") or "0"
    try:
        return int(text)
    except ValueError as error:
        raise BenchError(f"seed '{text}' is not a whole number") from error


def run(env, work, noise_rms):
    seed = mismatch_sample(env)
    ranges = seed == 0
    noise = noise_draws(seed, noise_rms)
    try:
        decks.kit_cells(env["SIGNOFF_NETLIST"], work / "bench_cells.spice", KIT)
    except decks.DeckError as error:
        raise BenchError(str(error)) from error
    text, decisions = deck(env, noise, ranges)
    (work / "calibration.sp").write_text(text)
    try:
        cpu = ngspice.run(work, "calibration.sp")
        printed = ngspice.printed(work / "calibration.log", SEARCH_FIGURES + (RANGE_FIGURES if ranges else []))
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from error
    print(f"ngspice CPU time {cpu:.1f} s, {decisions} decisions, seed {seed}, "
          f"{'with' if ranges else 'without'} the range's trip points, log in calibration.log")
    print("search noise in mV: " + " ".join(f"{1e3 * value:+.3f}" for value in noise))
    return figures(printed, noise_rms)


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not env.get(key):
            sys.exit(f"calibration bench: {key} is not set")
    work = Path(env["SIGNOFF_DIR"])
    try:
        noise_rms = measure_noise(env, work / "noise")
        results = run(env, work, noise_rms)
    except BenchError as error:
        sys.exit(f"calibration bench: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
