#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_bench.py  comparator input noise estimate from .noise
# ---------------------------------------------------------------------------
"""Command bench of the comparator noise estimate.

ngspice has no periodic noise analysis, so the noise of the clocked
comparator is an estimate. Each stage integrates its input-referred noise
density S(f) over its own integration window T until the next stage trips,

    vn^2 = integral from 1 kHz to 10 GHz of S(f) * (sin(pi*f*T)/(pi*f*T))^2 df

which is S/(2T) for white noise. The preamplifier's density is referred to
the comparator input directly. The latch's and the RS output's densities are
referred to the latch input and divided by the preamplifier gain at the latch
trip point. The RS part is a bound, because the latch gain ahead of it is
taken as one, and it is taken at the input level where the RS output stage
is most sensitive, which is its switching threshold.

A transient run of a 1 mV decision with the real loads gives the bias of
each stage at its trip point and its window, and a second run 1 mV further up
gives the preamplifier gain as the change of its output at the trip. Three
.noise decks then hold each stage at that bias on a copy of the comparator
whose inner nets PREP, PREN, LATP and LATN are brought out as ports, one copy
a deck.

The trim code comes from SIGNOFF_TRIM (64 when unset). Away from code 64
the trip point moves by tens of mV, so the transient first finds it by
bisection, decides at 1 mV about it, and the preamplifier's .noise run is
held at that input.
"""
import os
import sys
from pathlib import Path

import numpy as np

from pecsar import decks, ngspice


COMMON_MODE = decks.COMMON_MODE
STEP = 1e-3
PERIOD = 100e-9
UNTRIMMED = decks.UNTRIMMED
TRIM_BITS = 7
SPAN = 60e-3
BISECTIONS = 12
SEARCH_WARMUP = 2
# Longest step of the read runs. At tt the estimates at trim codes 64, 0 and
# 127 were within 0.07% of a 0.02 ns step, in half its time; a 0.1 ns step
# moved them by 1.2% and the latch window by 8%.
READ_STEP = "0.05n"
PROBES = ["PREP", "PREN", "LATP", "LATN"]
KIT = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1"]
# candidate RS input thresholds, as fractions of VDD
RS_LEVELS = [0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7]


class BenchError(RuntimeError):
    """A run or a record that cannot give the estimate."""


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def probe_copy(netlist_text, cell="pecsar_comparator"):
    """The cell's subcircuit renamed CELL_probe with the PROBES nets as ports."""
    try:
        return decks.with_ports(netlist_text, cell, f"{cell}_probe", PROBES)[0]
    except decks.DeckError as error:
        raise BenchError(f"{error} to probe") from error


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def trim_code(env):
    """Trim code of the run, from SIGNOFF_TRIM."""
    text = env.get("SIGNOFF_TRIM", "") or str(UNTRIMMED)
    try:
        value = float(text)
    except ValueError as error:
        raise BenchError(f"trim code '{text}' is not a number") from error
    if value != int(value) or not 0 <= value < 1 << TRIM_BITS:
        raise BenchError(f"trim code {text} is not a code of {TRIM_BITS} bits")
    return int(value)


def trim_bits(code):
    """Levels of TRIM6 to TRIM0, one for each bit, as 0 or 1."""
    return [(code >> bit) & 1 for bit in range(TRIM_BITS - 1, -1, -1)]


def trim_drivers(vdd, code):
    """Trim bits and SHORT low, each from a DC level through a kit inverter."""
    lines = []
    for bit, level in zip(range(TRIM_BITS - 1, -1, -1), trim_bits(code)):
        lines += [f"vtb{bit} tb{bit} 0 {(1 - level) * vdd}",
                  f"xtb{bit} tb{bit} 0 0 vddl vddl trim{bit} sky130_fd_sc_hd__inv_1"]
    lines += [f"vshb shb 0 {vdd}", "xsh  shb 0 0 vddl vddl short sky130_fd_sc_hd__inv_1"]
    return "\n".join(lines)


def trip_search(vdd, code, search=False):
    """Control lines that leave the trip point in the variable centre, which no
    later analysis's plot hides, found by bisection at a trimmed code or when
    search is set. The bisection is one transient stopped before each decision,
    so that the series sources VSP and VSN can set the trial input in
    precharge. Two decisions at zero input come first, and each decision then
    follows the one before it, as in a search.

    The bisection runs with gear at reltol 1e-4 and a 0.5 ns step, and the
    read runs after it with the deck's own trapezoidal rule at reltol 1e-3.
    On the 30 mismatch samples of the calibration bench at tt, the
    bisection's trip points moved by 0.12 mV at most against a bisection by
    the trapezoidal rule at reltol 1e-3 and a 0.02 ns step, and the noise
    estimates by 0.6 uV at most, at half the bisection's CPU. Where the trip
    point is the same, the read runs after the switch back write the records
    of a deck without it to the last digit."""
    if code == UNTRIMMED and not search:
        return "set centre = 0"
    stop = (SEARCH_WARMUP + BISECTIONS + 1) * PERIOD
    control = decks.StoppedTransient(PERIOD, vdd, inputs=("vsp", "vsn"), start=f"tran 0.1n {stop:.6g} 0 0.5n")
    control.add("* bisection of the trip point, one decision a trial in one stopped transient",
                "alterparam alternate = 0", "reset",
                "* set after the reset: set before it, the trip points of 30 samples at tt moved by up to 3 mV",
                "option method=gear reltol=1e-4")
    for _ in range(SEARCH_WARMUP):
        control.decide()
    control.bisect(BISECTIONS, SPAN)
    control.add("delete all", "alter vsp dc = 0", "alter vsn dc = 0",
                "let found = (low + high) / 2", "set centre = $&found", "alterparam alternate = 1",
                "option method=trapezoidal reltol=1e-3")
    return "\n".join(control.lines)


def transient_deck(env, vdd, spd, code=UNTRIMMED, search=False):
    """A 1 mV decision of the whole core about its trip point with its real loads,
    second one read."""
    trims = " ".join(f"trim{bit}" for bit in range(TRIM_BITS - 1, -1, -1))
    low = f"{{{COMMON_MODE} + centre/2 - alternate*{STEP / 2}}}"
    high = f"{{{COMMON_MODE} + centre/2 + (alternate + raised)*{STEP / 2}}}"
    low_n = f"{{{COMMON_MODE} - centre/2 + alternate*{STEP / 2}}}"
    high_n = f"{{{COMMON_MODE} - centre/2 - (alternate + raised)*{STEP / 2}}}"
    return f"""pecsar comparator noise, trip point of each stage
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include kit_cells.spice

.param centre=0
.param alternate=1
.param raised=0

* supplies
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}
vspd spd  0 {spd * vdd}

* clock through kit inverters, CLK high is the evaluate half
vck  ck0 0 pulse(0 {vdd} {PERIOD / 2} 0.5n 0.5n {PERIOD / 2 - 0.5e-9} {PERIOD})
xck1 ck0 0 0 vddl vddl ck1  sky130_fd_sc_hd__inv_2
xck2 ck1 0 0 vddl vddl clk  sky130_fd_sc_hd__inv_2
xck3 clk 0 0 vddl vddl ckff sky130_fd_sc_hd__inv_1

* 1 mV below the trip point, then 1 mV above it from early in the second
* precharge, so that the second decision also sets the RS output, through
* 1 kOhm onto the array capacitance
vip  vipw 0 pwl(0 {low} {1.1 * PERIOD} {low} {1.1 * PERIOD + 1e-9} {high})
vin  vinw 0 pwl(0 {low_n} {1.1 * PERIOD} {low_n} {1.1 * PERIOD + 1e-9} {high_n})
* the bisection's trial input, zero in the runs that are read
vsp  vip vipw dc 0
vsn  vin vinw dc 0
rsp  vip inp 1k
rsn  vin inn 1k
xcp  inp 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8
xcn  inn 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8

* trim code {code}
{trim_drivers(vdd, code)}

xdut inp inn clk spd short {trims} out outb vddc 0 pecsar_comparator
xff  ckff out 0 0 vddl vddl q sky130_fd_sc_hd__dfxtp_1

* KLU gave the trip point of the default solver in a sixth less CPU; the
* .noise decks below keep the default solver, which .noise needs
.option klu

.control
save v(clk) v(inp) v(inn) v(out) v(outb) v(xdut.prep) v(xdut.pren) v(xdut.latp) v(xdut.latn)
{trip_search(vdd, code, search)}
alterparam centre = $centre
reset
tran 0.01n 210n 0 {READ_STEP}
let trip_mv = 1e3 * $centre
echo "trip_mv = $&trip_mv"
wrdata trip.dat v(clk) v(inp) v(inn) v(out) v(outb) v(xdut.prep) v(xdut.pren) v(xdut.latp) v(xdut.latn)
* the same run with the second decision 1 mV further up, for the gain
alterparam raised = 1
reset
tran 0.01n 210n 0 {READ_STEP}
wrdata raised.dat v(clk) v(inp) v(inn) v(out) v(outb) v(xdut.prep) v(xdut.pren) v(xdut.latp) v(xdut.latn)
.endc
.end
"""


def noise_decks(env, vdd, spd, bias, code=UNTRIMMED):
    """The .noise decks of the three stages, one probe copy each: the copies are
    independent, so a deck of its own gives the same spectrum at a fraction of the
    cost. The RS deck runs its candidate levels one after the other on one copy.
    Returns {deck name: text}."""
    trims = " ".join(f"t{bit}" for bit in range(TRIM_BITS - 1, -1, -1))
    levels = "\n".join(f"vt{bit}  t{bit} 0 {level * vdd}"
                        for bit, level in zip(range(TRIM_BITS - 1, -1, -1), trim_bits(code)))
    head = f""".include {env['SIGNOFF_HEADER']}
.include probe.spice

vdd  vdd 0 {vdd}
vspd spd 0 {spd * vdd}
vclk clk 0 {vdd}
vcm  cm  0 {COMMON_MODE}

* trim code {code} and SHORT held, static in every run
{levels}
vsh  sh 0 0
"""
    preamp = f"""pecsar comparator noise, .noise of the preamplifier at its trip point
{head}
* input at its trip point, outputs held at the latch trip point, currents sensed
vdp  dp 0 dc {bias['centre']:.6e} ac 1
epp  pinp cm dp 0 0.5
epn  pinn cm dp 0 -0.5
xpre pinp pinn clk spd sh {trims} pout pboutb vdd 0 pprep ppren platp platn pecsar_comparator_probe
vspp pprep pbp 0
vspn ppren pbn 0
vbpp pbp 0 {bias['pre_trip']}
vbpn pbn 0 {bias['pre_trip']}
hpp  hpp 0 vspp 1k
hpn  hpn 0 vspn 1k

.control
noise v(hpp,hpn) vdp dec 40 1k 10G
setplot noise1
wrdata preamp.dat inoise_spectrum
.endc
.end
"""
    latch = f"""pecsar comparator noise, .noise of the latch at its trip point
{head}
* inputs driven about the preamplifier's trip level, outputs held at the latch trip
vdl  dl 0 dc 0 ac 1
vlcm lcm 0 {bias['pre_trip']}
elp  lprep lcm dl 0 0.5
eln  lpren lcm dl 0 -0.5
xlat cm cm clk spd sh {trims} lout loutb vdd 0 lprep lpren llatp llatn pecsar_comparator_probe
vslp llatp lbp 0
vsln llatn lbn 0
vblp lbp 0 {bias['latch_trip']}
vbln lbn 0 {bias['latch_trip']}
hlp  hlp 0 vslp 1k
hln  hln 0 vsln 1k

.control
noise v(hlp,hln) vdl dec 40 1k 10G
setplot noise1
wrdata latch.dat inoise_spectrum
.endc
.end
"""
    rs = f"""pecsar comparator noise, .noise of the RS output about each candidate threshold
{head}
{rs_stage(vdd, trims)}
* each run leaves its spectrum in the odd plots noise1, noise3 ...
.control
{rs_runs(vdd)}
{rs_writes()}
.endc
.end
"""
    return {"noise_preamp.sp": preamp, "noise_latch.sp": latch, "noise_rs.sp": rs}


def rs_stage(vdd, trims):
    """One RS copy with its inputs driven about a level that the runs alter,
    outputs held at mid-rail."""
    return f"""* RS output: inputs driven about a candidate threshold, outputs held at mid-rail
vdr  dr 0 dc 0 ac 1
vrcm rcm 0 {RS_LEVELS[0] * vdd}
erp  rlatp rcm dr 0 0.5
ern  rlatn rcm dr 0 -0.5
xrs  cm cm clk spd sh {trims} rout routb vdd 0 rprep rpren rlatp rlatn pecsar_comparator_probe
vsrp rout rbp 0
vsrn routb rbn 0
vbrp rbp 0 {vdd / 2}
vbrn rbn 0 {vdd / 2}
hrp  hrp 0 vsrp 1k
hrn  hrn 0 vsrn 1k
"""


def rs_runs(vdd):
    return "\n".join(f"alter vrcm dc = {level * vdd:.6g}\nnoise v(hrp,hrn) vdr dec 40 1k 10G"
                     for level in RS_LEVELS)


def rs_writes():
    return "\n".join(f"setplot noise{1 + 2 * k}\nwrdata rs{k}.dat inoise_spectrum" for k in range(len(RS_LEVELS)))


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
def read_columns(path, count):
    """(x, [columns]) of an ngspice wrdata file with count vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != 2 * count:
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {2 * count} columns")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]


def crossing(time, signal, level, after, falling):
    """First time after 'after' where the signal crosses the level."""
    mask = time > after
    t, v = time[mask], signal[mask]
    if falling:
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    if len(index) == 0:
        raise BenchError(f"no {'fall' if falling else 'rise'} through {level:.3f} V after {after * 1e9:.1f} ns")
    i = index[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def trip_points(time, columns, raised, vdd, centre=0.0):
    """Bias, window and gain of each stage at the second decision, whose input
    sits 1 mV above the trip point centre.

    raised is the (time, columns) record of the same run with the second
    decision 1 mV further up. The gain is the change of the preamplifier's
    differential output between the two runs at the latch trip instant of the
    first, over the change of the input. The output difference at the trip
    point itself is not zero away from the untrimmed code, so the output over
    the input of one run is not the gain (at code 127 it read 1.10 at
    ff_hot)."""
    clk, inp, inn, out, outb, prep, pren, latp, latn = columns
    raised_time, raised_columns = raised
    _, raised_inp, raised_inn, _, _, raised_prep, raised_pren, _, _ = raised_columns
    at = lambda signal, t: float(np.interp(t, time, signal))
    half = 0.05e-9
    slope = lambda value, t: (value(t + half) - value(t - half)) / (2 * half)

    edge = crossing(time, clk, vdd / 2, PERIOD, falling=False)

    # latch trip, where the first latch output has fallen by a tenth of VDD
    trips = []
    for signal in (latp, latn):
        try:
            trips.append(crossing(time, signal, 0.9 * vdd, edge, falling=True))
        except BenchError:
            pass
    if not trips:
        raise BenchError("the latch did not trip in the second decision")
    trip = min(trips)
    pre_cm = lambda t: (at(prep, t) + at(pren, t)) / 2
    pre_slope = slope(pre_cm, trip)
    difference = lambda base, plus, minus: float(np.interp(trip, base, plus - minus))
    gain = ((difference(raised_time, raised_prep, raised_pren) - difference(time, prep, pren))
            / (difference(raised_time, raised_inp, raised_inn) - difference(time, inp, inn)))
    latch_cm = lambda t: (at(latp, t) + at(latn, t)) / 2
    latch_slope = -slope(latch_cm, trip)

    if min(pre_slope, latch_slope) <= 0 or gain <= 0:
        raise BenchError(f"slopes {pre_slope:.3g} and {latch_slope:.3g} V/s and gain {gain:.3g} "
                         "are not those of a decision")

    # the falling latch output, which drives the RS input through its threshold
    falling_side = latp if at(latp, trip + half) < at(latn, trip + half) else latn

    def rs_window(level):
        """Time the falling latch output takes from VDD to the level, at its slope there."""
        when = crossing(time, falling_side, level, trip - half, falling=True)
        rate = -slope(lambda t: at(falling_side, t), when)
        if rate <= 0:
            raise BenchError(f"the latch output does not fall through {level:.3f} V")
        return (vdd - level) / rate

    return {
        "delay_to_trip_ns": (trip - edge) * 1e9,
        "centre": centre,
        "pre_trip": pre_cm(trip),
        "pre_window": pre_cm(trip) / pre_slope,
        "gain": gain,
        "latch_trip": 0.9 * vdd,
        "latch_window": 0.1 * vdd / latch_slope,
        "rs_window": rs_window,
    }


def windowed(frequency, density_v, window):
    """rms of an input-referred density (V/rtHz) weighted by a window of length T."""
    if np.any(~np.isfinite(density_v)) or np.any(np.diff(frequency) <= 0):
        raise BenchError("noise record is not a finite spectrum over rising frequency")
    x = np.pi * frequency * window
    weight = np.sinc(x / np.pi) ** 2
    power = density_v ** 2 * weight
    area = np.sum((power[1:] + power[:-1]) * np.diff(frequency) / 2)
    return float(np.sqrt(area))


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def simulate(deck_name, work):
    try:
        ngspice.run(work, deck_name)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from error


def estimate(env, work, search=False):
    """Run the trip transient and the .noise runs in work; returns the input-referred
    noise in volts rms with its parts, windows and trip points. With search set the
    trip point is found by bisection at code 64 too, as a mismatch sample needs."""
    vdd = float(env["SIGNOFF_VDD"])
    spd = 1.0 if float(env.get("SIGNOFF_SPD", "1")) >= 0.5 else 0.0
    code = trim_code(env)
    try:
        decks.kit_cells(env["SIGNOFF_NETLIST"], work / "kit_cells.spice", KIT)
    except decks.DeckError as error:
        raise BenchError(str(error)) from error
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    (work / "probe.spice").write_text(netlist + "\n" + probe_copy(netlist))

    (work / "trip.sp").write_text(transient_deck(env, vdd, spd, code, search))
    simulate("trip.sp", work)
    try:
        centre = 1e-3 * ngspice.printed(work / "trip.log", ["trip_mv"])["trip_mv"]
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from error
    time, columns = read_columns(work / "trip.dat", 9)
    raised = read_columns(work / "raised.dat", 9)
    bias = trip_points(time, columns, raised, vdd, centre)

    for name, text in noise_decks(env, vdd, spd, bias, code).items():
        (work / name).write_text(text)
        simulate(name, work)
    parts = {}
    for stage, window in (("preamp", "pre_window"), ("latch", "latch_window")):
        frequency, (density,) = read_columns(work / f"{stage}.dat", 1)
        parts[stage] = windowed(frequency, density, bias[window])

    # the RS threshold is where its input-referred noise is lowest
    candidates = []
    for k, level in enumerate(RS_LEVELS):
        frequency, (density,) = read_columns(work / f"rs{k}.dat", 1)
        window = bias["rs_window"](level * vdd)
        candidates.append((windowed(frequency, density, window), level * vdd, window))
    parts["rs"], bias["rs_trip"], bias["rs_window"] = min(candidates)

    total, parts = input_referred(parts, bias["gain"])
    return total, parts, bias


def input_referred(parts, gain):
    """Total input noise and its parts, with the latch and RS parts referred to the
    comparator input through the preamplifier gain and added in power."""
    if not gain > 0 or set(parts) != {"preamp", "latch", "rs"}:
        raise BenchError(f"parts {sorted(parts)} with a gain of {gain} cannot be referred to the input")
    referred = {"preamp": parts["preamp"], "latch": parts["latch"] / gain, "rs": parts["rs"] / gain}
    total = float(np.sqrt(sum(value ** 2 for value in referred.values())))
    return total, referred


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not env.get(key):
            sys.exit(f"noise bench: {key} is not set")
    try:
        total, parts, bias = estimate(env, Path(env["SIGNOFF_DIR"]))
    except BenchError as error:
        sys.exit(f"noise bench: {error}")

    print(f"noise_mv_rms = {total * 1e3:.6g}")
    print(f"preamp_mv_rms = {parts['preamp'] * 1e3:.6g}")
    print(f"latch_mv_rms = {parts['latch'] * 1e3:.6g}")
    print(f"rs_bound_mv_rms = {parts['rs'] * 1e3:.6g}")
    print(f"window_ns = {bias['pre_window'] * 1e9:.6g}")
    print(f"latch_window_ns = {bias['latch_window'] * 1e9:.6g}")
    print(f"rs_window_ns = {bias['rs_window'] * 1e9:.6g}")
    print(f"delay_to_trip_ns = {bias['delay_to_trip_ns']:.6g}")
    print(f"trip_v = {bias['pre_trip']:.6g}")
    print(f"trip_mv = {bias['centre'] * 1e3:.6g}")
    print(f"rs_trip_v = {bias['rs_trip']:.6g}")
    print(f"gain_at_trip = {bias['gain']:.6g}")


if __name__ == "__main__":
    main()
