# ---------------------------------------------------------------------------
# decks.py  deck parts shared by the converter benches
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
import time
from pathlib import Path

from pecsar import codes, ngspice

ROOT = Path(__file__).resolve().parent.parent

# Held inputs at centres of codes of the ideal transfer (LSB 2 VDD / 1024), two
# beside mid-scale. The drawn arrays' top-plate attenuation of about 0.933
# spreads the ends to about 3% and 97% of the converter's range (codes near 30
# and 993), past the peaks of the model's -0.5 dBFS sine (94% of full scale).
HELD_CODES = [62, 189, 350, 511, 512, 674, 835, 961]
COMMON_MODE = 0.9
SOURCE_OHMS = 1000
EDGE_TIME = 1e-9

# ---------------------------------------------------------------------------
# Run options
# ---------------------------------------------------------------------------
# Gear at reltol 1e-4 decides half-LSB residues right and keeps the
# sequencer's flip-flops steady, where the damped trapezoid with chgtol 1e-16
# and gear at the default reltol did neither. The every-transistor runs use
# ngspice's default sparse solver: with the comparator core whose input short
# is on standard-Vt devices, KLU took six times the Newton iterations a step
# there, and the first 0.4 us of the power run took 17,842 iterations and
# 174 s of CPU against 2,965 and 46 s with the default solver. Where the
# registers are co-simulated, KLU takes the same iterations: the held inputs
# at ss_cold in fast mode converted to the same codes, with the top plates
# within 0.0015 mV, in 983 s of CPU against 1,100 s.
CONVERTER_OPTIONS = "method=gear reltol=1e-4"
COSIMULATED_OPTIONS = "method=gear reltol=1e-4 klu"

# The decks of the model's block runs, the calibration-input bench and the
# stopped transients. Gear at reltol 1e-4 read the residues within 0.011 mV
# of reltol 1e-5 at tt and ss_cold, at under half its CPU time. ngspice's
# defaults were 0.084 mV off.
# On these decks, which hold no sequencer logic, KLU took the same Newton
# iterations as the default solver in the residue run at tt, which read its
# residues within 0.0007 mV of the default solver in 472 s of CPU against 650 s
# (beside one and two other runs), and the trim search of a calibration sample
# ended at the same code and residual. A truncation-error tolerance of twice
# ngspice's default (trtol 14) took 17% fewer Newton iterations on the first
# four conversions of the residue run at tt and read their 24 residues within
# 0.0045 mV of trtol 7: the top plates float, so their charge, which the
# integration conserves, sets what is read before a decision.
BLOCK_OPTIONS = "method=gear reltol=1e-4 klu trtol=14"

# The residue run integrates by the trapezoidal rule. On its first three
# conversions at tt it took 32% fewer Newton iterations than gear and read the
# 30 plate differences before a decision within 0.0054 mV of gear at reltol
# 1e-5, where gear at reltol 1e-4 was 0.0127 mV off. Over the whole run at tt
# and two mismatch samples its residues stayed within 0.011 mV of gear at
# reltol 1e-4, at a third less CPU.
RESIDUE_OPTIONS = "method=trap reltol=1e-4 klu trtol=14"

# ---------------------------------------------------------------------------
# Stand-in sequencer outputs
# ---------------------------------------------------------------------------
# register outputs: clock to Q, edge and output resistance
CLOCK_TO_Q = 0.35e-9
REGISTER_EDGE = 0.2e-9
REGISTER_OHMS = 500

# Trim code of the comparator before calibration
UNTRIMMED = 64

STAND_IN_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_1",
                  "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__and2b_4",
                  "sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfxtp_1"]


class DeckError(RuntimeError):
    """A netlist that a deck cannot be built from."""


# ---------------------------------------------------------------------------
# Kit cells and netlists
# ---------------------------------------------------------------------------
def kit_cells(netlist, target, cells):
    """Write the kit cells that the sign-off netlist does not already hold."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    defined = set()
    for line in Path(netlist).read_text().split("\n"):
        if line.lower().startswith(".subckt"):
            defined.add(line.split()[1].lower())
    wanted = [c for c in cells if c.lower() not in defined]
    copies, keep = [], False
    for line in kit.read_text().split("\n"):
        words = line.split()
        if words[:1] == [".subckt"] and words[1] in wanted:
            keep = True
            wanted.remove(words[1])
        if keep:
            copies.append(line)
        if keep and words[:1] == [".ends"]:
            keep = False
    if wanted:
        raise DeckError(f"kit cells not found: {' '.join(wanted)}")
    Path(target).write_text("\n".join(copies) + "\n")


def without_subcircuit(text, name):
    """A netlist with one subcircuit taken out, so that a bench can define its own."""
    kept, inside = [], False
    for line in text.split("\n"):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        if not inside:
            kept.append(line)
        if inside and words[:1] and words[0].lower() == ".ends":
            inside = False
    if inside:
        raise DeckError(f"{name} has no .ends in the netlist")
    return "\n".join(kept)


def with_ports(text, cell, name, nets):
    """The subcircuit cell of a netlist renamed name, with the inner nets as more ports,
    and the ports it had."""
    lines = text.split("\n")
    heads = [index for index, line in enumerate(lines)
             if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell]
    if len(heads) != 1:
        raise DeckError(f"{len(heads)} subcircuits named {cell} in the netlist")
    start = heads[0]
    end = next((index for index in range(start, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise DeckError(f"{cell} has no .ends")
    header_end = start + 1
    while header_end < end and lines[header_end].startswith("+"):
        header_end += 1
    ports = " ".join([lines[start]] + [line[1:] for line in lines[start + 1:header_end]]).split()[2:]
    body = lines[header_end:end]
    found = set()
    for line in body:
        if line.strip() and not line.lstrip().startswith("*"):
            found.update(word.lower() for word in line.split()[1:])
    missing = [net for net in nets if net.lower() not in found]
    if missing:
        raise DeckError(f"{cell} has no net {', '.join(missing)}")
    return "\n".join([" ".join([".subckt", name] + ports + list(nets))] + body + [f".ends {name}"]) + "\n", ports


# ---------------------------------------------------------------------------
# Sources and clocks
# ---------------------------------------------------------------------------
def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def fast_mode(env):
    return float(env.get("SIGNOFF_SPD", "1")) >= 0.5


def clock_period(env):
    """Step of the mode in env: 100 ns in fast mode (SPD = 1), 1 us in slow mode."""
    return 100e-9 if fast_mode(env) else 1000e-9


def clock_source(vdd, period, edge_time=EDGE_TIME):
    """Clock with its rising edge centred on period/2 + k*period."""
    return (f"pulse(0 {vdd} {period / 2 - edge_time / 2:.6g} {edge_time} {edge_time} "
            f"{period / 2 - edge_time:.6g} {period:.6g})")


def input_points(start, moves):
    """PWL points of VINP and VINN about the common mode, at the differential input start
    from time 0 and then moved over 2 ns to each level of moves, a (time, volts) list."""
    vinp, vinn = [(0, COMMON_MODE + start / 2)], [(0, COMMON_MODE - start / 2)]
    for time, vdiff in moves:
        vinp += [(time, vinp[-1][1]), (time + 2e-9, COMMON_MODE + vdiff / 2)]
        vinn += [(time, vinn[-1][1]), (time + 2e-9, COMMON_MODE - vdiff / 2)]
    return vinp, vinn


def held_inputs(first_code, moves, vdd):
    """Input points at the centre of first_code from time 0 (mid-scale when None), then
    at the centre of each code of moves, a (time, code) list."""
    start = 0.0 if first_code is None else codes.centre_input(first_code, vdd)
    return input_points(start, [(time, codes.centre_input(code, vdd)) for time, code in moves])


def sine_sources(amplitude, frequency, phase):
    """VINP and VINN sources of a differential sine of peak amplitude about the common mode,
    at phase (rad) at time 0."""
    degrees = math.degrees(phase) % 360
    return (f"sin({COMMON_MODE} {amplitude / 2:.12g} {frequency:.12g} 0 0 {degrees:.12g})",
            f"sin({COMMON_MODE} {-amplitude / 2:.12g} {frequency:.12g} 0 0 {degrees:.12g})")


def source_lines(vdd, vinp, vinn):
    """Supplies and the inputs through the source resistance. An input is a list of
    PWL points or a source specification."""
    vinp, vinn = (v if isinstance(v, str) else f"pwl({pwl(v)})" for v in (vinp, vinn))
    return [
        "* Supplies: VDD feeds the converter alone",
        f"vvdd vdd 0 {vdd}",
        f"vclk vclk 0 {vdd}",
        "",
        "* Inputs through the source resistance",
        f"vinp inp_src 0 {vinp}",
        f"vinn inn_src 0 {vinn}",
        f"rsrcp inp_src vinp {SOURCE_OHMS}",
        f"rsrcn inn_src vinn {SOURCE_OHMS}",
        "",
    ]


def converter_lines(vdd, clock, fast, reset=None, calibrate=False):
    """Clocks, mode, calibration and reset through kit buffers on their own supply, and the
    converter. Without a reset waveform RST_N is tied high through 1 kOhm."""
    outputs = " ".join(f"D{i}" for i in range(9, -1, -1))
    lines = [
        "* Clocks and controls through kit buffers on their own supply",
        f"vckf ckf_src 0 {clock if fast else 0}",
        f"vcks cks_src 0 {0 if fast else clock}",
        f"vspd spd_src 0 {vdd if fast else 0}",
        f"vcal cal_src 0 {vdd if calibrate else 0}",
        "xbufckf ckf_src 0 0 vclk vclk clk_fast sky130_fd_sc_hd__buf_2",
        "xbufcks cks_src 0 0 vclk vclk clk_slow sky130_fd_sc_hd__buf_2",
        "xbufspd spd_src 0 0 vclk vclk spd sky130_fd_sc_hd__buf_2",
        "xbufcal cal_src 0 0 vclk vclk cal sky130_fd_sc_hd__buf_2",
    ]
    if reset is None:
        lines.append("rrst rst_n vclk 1k")
    else:
        lines += [f"vrst rst_src 0 pwl({pwl(reset)})",
                  "xbufrst rst_src 0 0 vclk vclk rst_n sky130_fd_sc_hd__buf_2"]
    return lines + [
        "",
        "* Converter",
        f"xadc vinp vinn clk_fast clk_slow spd rst_n cal {outputs} EOC vdd 0 pecsar_adc",
        "",
    ]


def run_lines(saves, options, period, stop, control=("run",)):
    """Transient to stop, stepping at most a twentieth of a clock, writing saves to
    waves.dat after the control lines, which start the analysis."""
    return [
        "",
        f".save {' '.join(saves)}",
        f".option {options}",
        f".tran {period / 200:.6g} {stop:.6g} 0 {period / 20:.6g}",
        ".control",
        *control,
        f"wrdata waves.dat {' '.join(saves)}",
        ".endc",
        ".end",
    ]


# ---------------------------------------------------------------------------
# Stand-in sequencer
# ---------------------------------------------------------------------------
def register(levels, period, vdd):
    """PWL of a register output that takes levels[k] after clock edge k - 1, levels[0] from time 0."""
    points = [(0, levels[0] * vdd)]
    for edge, (before, after) in enumerate(zip(levels, levels[1:])):
        if before != after:
            t = period / 2 + edge * period + CLOCK_TO_Q
            points += [(t, before * vdd), (t + REGISTER_EDGE, after * vdd)]
    return pwl(points)


def stand_in_sequencer(table, period, vdd, short=None, trim_sources=False):
    """pecsar_sequencer's output cells fed from register waveforms, one row of
    (sample, decide, P code, N code) a step. short holds SHORT's level in each
    step, low throughout when None. With trim_sources the trim bits come
    through kit inverters from the sources vtb6 to vtb0, set to the untrimmed
    code, which a stopped transient alters; otherwise the code is tied."""
    ports = ("CLK_FAST CLK_SLOW SPD RST_N CAL CMP SE SEB CMPCLK SHORT "
             + " ".join(f"TRIM{k}" for k in range(6, -1, -1)) + " "
             + " ".join(f"DACP{k}" for k in range(9, -1, -1)) + " "
             + " ".join(f"DACN{k}" for k in range(9, -1, -1)) + " "
             + " ".join(f"D{k}" for k in range(9, -1, -1)) + " EOC VDD VSS")
    lines = [
        f".subckt pecsar_sequencer {ports}",
        "* clock selection",
        "xmux     CLK_SLOW CLK_FAST SPD VSS VSS VDD VDD selected sky130_fd_sc_hd__mux2_1",
        "xclkbuf  selected VSS VSS VDD VDD clock sky130_fd_sc_hd__clkbuf_4",
        "",
        "* register outputs",
    ]
    sample = [row[0] for row in table]
    decide = [row[1] for row in table]
    lines.append(f"vsample  sample_q VSS pwl({register(sample, period, vdd)})")
    lines.append(f"rsample  sample_q sample {REGISTER_OHMS}")
    lines.append(f"vdecide  decide_q VSS pwl({register(decide, period, vdd)})")
    lines.append(f"rdecide  decide_q decide {REGISTER_OHMS}")
    # The N array takes the complement of its own register, which equals the
    # P register in a conversion and differs only where one array is stepped alone.
    for side, column in (("", 2), ("n", 3)):
        for bit in range(9, -1, -1):
            levels = [(row[column] >> bit) & 1 for row in table]
            lines.append(f"vsar{side}{bit}   sar{side}{bit}_q VSS pwl({register(levels, period, vdd)})")
            lines.append(f"rsar{side}{bit}   sar{side}{bit}_q sar{side}{bit} {REGISTER_OHMS}")
    lines += [
        "",
        "* output cells of the sequencer",
        "xcmpclk  clock decide VSS VSS VDD VDD CMPCLK sky130_fd_sc_hd__and2b_4",
        "xse      sample VSS VSS VDD VDD SE sky130_fd_sc_hd__buf_4",
        "xseb     sample VSS VSS VDD VDD SEB sky130_fd_sc_hd__inv_4",
    ]
    for bit in range(9, -1, -1):
        lines.append(f"xdacp{bit}   sar{bit} VSS VSS VDD VDD DACP{bit} sky130_fd_sc_hd__buf_2")
        lines.append(f"xdacn{bit}   sarn{bit} VSS VSS VDD VDD DACN{bit} sky130_fd_sc_hd__inv_2")
    if short is None:
        lines += ["", "* short open", "xshort   VSS VSS VSS VDD VDD SHORT sky130_fd_sc_hd__buf_2"]
    else:
        lines += ["", "* short",
                  f"vshort   short_q VSS pwl({register(short, period, vdd)})",
                  f"rshort   short_q shorted {REGISTER_OHMS}",
                  "xshort   shorted VSS VSS VDD VDD SHORT sky130_fd_sc_hd__buf_2"]
    if trim_sources:
        lines += ["", "* trim code, 1000000 until the control script sets it"]
        for bit in range(6, -1, -1):
            level = 0 if (UNTRIMMED >> bit) & 1 else vdd
            lines += [f"vtb{bit}     tb{bit} VSS {level}",
                      f"xtrim{bit}   tb{bit} VSS VSS VDD VDD TRIM{bit} sky130_fd_sc_hd__inv_1"]
    else:
        lines += ["", "* trim at its untrimmed code, 1000000"]
        for bit in range(6, -1, -1):
            level = "VDD" if (UNTRIMMED >> bit) & 1 else "VSS"
            lines.append(f"xtrim{bit}   {level} VSS VSS VDD VDD TRIM{bit} sky130_fd_sc_hd__buf_2")
    lines += [
        "",
        "* the decision is taken by a flip-flop input, and the unused outputs are held low",
        "xcapture clock CMP VSS VSS VDD VDD captured sky130_fd_sc_hd__dfxtp_1",
    ]
    for name in [f"D{k}" for k in range(9, -1, -1)] + ["EOC"]:
        lines.append(f"r{name.lower():<7} {name} VSS 1meg")
    lines.append(".ends pecsar_sequencer")
    return lines


def stand_in_deck(env, title, vinp, vinn, table, period, stop, saves, options=BLOCK_OPTIONS,
                  short=None, control=None):
    """The converter with its sequencer replaced by the stand-in on the rows of table.
    A control script (a StoppedTransient) runs the analysis and sets the trim code."""
    vdd = float(env["SIGNOFF_VDD"])
    fast = float(env.get("SIGNOFF_SPD", "1")) >= 0.5
    clock = clock_source(vdd, period)
    lines = [
        title,
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'cells' / 'pecsar_adc.spice'}",
        ".include bench_cells.spice",
        "",
        *source_lines(vdd, vinp, vinn),
        *converter_lines(vdd, clock, fast),
    ]
    lines += stand_in_sequencer(table, period, vdd, short, trim_sources=control is not None)
    lines += run_lines(saves, options, period, stop, ("run",) if control is None else control.lines)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Stopped transient
# ---------------------------------------------------------------------------
def stopped_head(env, title):
    """Title, includes and supplies of a comparator deck for a StoppedTransient,
    with SPD set by the mode in env."""
    vdd = float(env["SIGNOFF_VDD"])
    return [
        title,
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".include bench_cells.spice",
        "",
        "* supplies",
        f"vddc vddc 0 {vdd}",
        f"vddl vddl 0 {vdd}",
        f"vspd spd  0 {vdd if fast_mode(env) else 0}",
    ]


def stopped_inputs():
    """Comparator inputs for a StoppedTransient: each at the common mode through its
    series DC source (vdiffp, vdiffn) and the source resistance, onto a MIM capacitor
    of the array's size."""
    return [
        f"vcmp cmp 0 {COMMON_MODE}",
        f"vcmn cmn 0 {COMMON_MODE}",
        "vdiffp vip cmp dc 0",
        "vdiffn vin cmn dc 0",
        f"rsp  vip inp {SOURCE_OHMS}",
        f"rsn  vin inn {SOURCE_OHMS}",
        "xcp  inp 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8",
        "xcn  inn 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8",
    ]


class StoppedTransient:
    """Control lines of one comparator transient stopped 5 ns into the precharge
    after each evaluation, where the script reads the comparator output, which
    the RS output holds through the precharge, and sets the trim code and the
    input for the next decision. The input is a pair of series DC sources, one
    a side; the trim bits come through kit inverters from the sources VTB6 to
    VTB0, under the prefix trim. The first evaluation ends at first_end, one
    clock by default, and each of the others a clock after the one before. The
    first decision starts the analysis with start, the deck's own .tran ("run")
    or a tran line."""

    def __init__(self, period, vdd, inputs=("vdiffp", "vdiffn"), start="run", output="v(out)",
                 trim="vtb", first_end=None):
        self.period, self.vdd = period, vdd
        self.inputs, self.start = inputs, start
        self.output, self.trim = output, trim
        self.first_end = period if first_end is None else first_end
        self.decisions = 0
        self.lines = []

    def add(self, *lines):
        self.lines += lines

    def bit(self, bit, level):
        """Line that sets TRIM<bit> to level (0 or 1) through its inverter."""
        return f"alter {self.trim}{bit} dc = {0 if level else self.vdd}"

    def code(self, code, bits=7):
        for bit in range(bits):
            self.add(self.bit(bit, (code >> bit) & 1))

    def difference(self, volts=None, vector=None):
        """Differential input, a number or the name of a control vector."""
        positive, negative = self.inputs
        if vector is None:
            self.add(f"alter {positive} dc = {volts / 2:.6e}", f"alter {negative} dc = {-volts / 2:.6e}")
        else:
            self.add(f"let half = {vector} / 2", f"alter {positive} dc = $&half",
                     "let half = -half", f"alter {negative} dc = $&half")

    def decide(self):
        """Run to the next stop and leave the output's level in the vector decision."""
        self.decisions += 1
        stop = self.first_end + (self.decisions - 1) * self.period + 0.05 * self.period
        self.add("delete all", f"stop when time > {stop:.6e}",
                 self.start if self.decisions == 1 else "resume",
                 f"let decision = {self.output}[length({self.output}) - 1] gt {self.vdd / 2}")

    def run_lines(self, stop):
        """The deck's last lines: a transient to stop that the control lines run."""
        return [f".save {self.output}", f".option {BLOCK_OPTIONS}", f".tran 0.1n {stop:.6g} 0 0.5n",
                ".control", *self.lines, ".endc", ".end"]

    def bisect(self, steps, span):
        """Trip point of the code in place by bisection over +-span, left between
        the vectors low and high."""
        self.add(f"let low = {-span}", f"let high = {span}")
        for _ in range(steps):
            self.add("let trial = (low + high) / 2")
            self.difference(vector="trial")
            self.decide()
            self.add("if decision", "  let high = trial", "else", "  let low = trial", "end")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def simulate(work, name, note=""):
    """Run name.sp in work and print its CPU time; exits on a failed simulation."""
    try:
        cpu = ngspice.run(work, f"{name}.sp")
    except ngspice.SimulationError as error:
        sys.exit(f"{name} bench: {error}")
    print(f"ngspice CPU time {cpu:.1f} s, {note}log in {name}.log")


class Background:
    """An ngspice run started in its own folder, collected later with its own CPU time.
    Its output goes to a log file, so that a full pipe never stalls it."""

    def __init__(self, work, name):
        self.work, self.name = Path(work), name
        self.log = self.work / f"{name}.log"
        self.started = time.monotonic()
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.work,
                                            stdout=log, stderr=subprocess.STDOUT)

    def stop(self):
        if self.process.returncode is None:
            self.process.kill()
            self.process.wait()

    def collect(self):
        """Wait for the run and return its CPU and wall time in s; raises SimulationError."""
        # wait4 reads this child's own usage, where RUSAGE_CHILDREN would also count
        # every other run that finished meanwhile
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - self.started
        text = self.log.read_text(errors="replace")
        if self.process.returncode != 0:
            raise ngspice.SimulationError(f"ngspice exited with {self.process.returncode} on "
                                          f"{self.name}.sp, see {self.log}")
        if ngspice.failed(text, ""):
            raise ngspice.SimulationError(f"ngspice reported an error on {self.name}.sp, see {self.log}")
        return usage.ru_utime, wall
