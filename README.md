# pecsar

pecsar is a 10-bit differential SAR ADC for SKY130, placed at the end of each
readout channel of a sensor-interface chip. The supply VDD (1.71 to 1.89 V) is
also the reference, the input common mode is 0.9 V and the junction range is
-40 to 85 C. Two binary cap_mim_m3_1 arrays sample the inputs on their top
plates through bootstrapped nfet_01v8 switches, with the MSB test code already
on the bottom plates (MSB preset). A clocked P-type dynamic preamplifier drives
a Song-type N-latch with an RS output, so the latch offset is divided by the
preamplifier gain. A 7-bit current trim beside the input pair takes out the
comparator offset: with CAL high, the sequencer shorts the top plates after
each release of RST_N and searches the trim code with three votes a bit
before the first conversion. A sequencer in sky130_fd_sc_hd takes 13 clocks
per conversion, which gives 769 kS/s at 10 MHz (SPD = 1) and 76.9 kS/s at
1 MHz (SPD = 0).

```
 VINP ─[bootstrapped switch]─┬─ TOPP ─┐        ┌────────────── comparator core ──────────────┐
                             │        ├────────┤ P-type dynamic preamp → Song N-latch → RS   ├── CMP
 VINN ─[bootstrapped switch]─┼─ TOPN ─┘        └──── CMPCLK, SPD, SHORT, TRIM[6:0] ──────────┘
                             │                                  ▲                              │
                 two binary MIM arrays                          │                              ▼
                 (512C ... 1C + dummy per side)          ┌──────┴────────────────────────────────┐
                 bottom-plate inverters ◄─ DACP/DACN ────┤ sequencer (SystemVerilog, sky130 hd)  ├── D[9:0], EOC
                                           SE, SEB ──────┤ CLK_FAST, CLK_SLOW, SPD, RST_N, CAL   │
                                                         └───────────────────────────────────────┘
```

## 1 Results

The figures below come from one run of `.ci/run` on a clean clone of commit
d7951b2 with an empty HOME on 2026-12-27 (`signoff run` on
signoff/comparator.toml, signoff/sample_switch.toml, signoff/cdac.toml and
signoff/pecsar.toml, reports in `build/signoff/`). The comparator core, the
sampling switches and the arrays are simulated from their extracted layouts
in every bench that contains them. The sequencer is simulated from its
netlist, and the wires between the blocks are estimated loads. The worst
value over the corners tt, ss_cold and ff_hot is given unless a row says
otherwise. The pecsar datasheet gives every figure at each corner.

| Row | Limit | Figure | Source | Status |
|-----|-------|--------|--------|--------|
| Held-input code error after best-fit gain and offset, both modes | at most 1 LSB | 0.571 LSB (ss_cold, fast mode), 0.439 LSB (tt), 0.172 LSB (ff_hot) | transistors, switches, arrays and comparator extracted | met |
| Same, inputs 45, 965, 190, 830, 330 and then 690, 511, 512, +VDD, -VDD, ss_cold fast mode | at most 1 LSB | 0.540 LSB, 511 and 512 to their own codes | transistors, switches, arrays and comparator extracted | met |
| Model against transistors, held-input codes, both modes | at most 1 LSB | 1 LSB | model and transistors | met |
| Top plates against the model before each of the 80 held-input decisions, both modes | at most 0.1 LSB | 0.068 LSB (ff_hot, slow mode), 0.060 LSB (ff_hot, fast), 0.051 LSB (ss_cold), 0.048 LSB (tt) | transistors and model | met |
| Fractional code error after best-fit gain and offset, both modes | at most 0.25 LSB | 0.056 LSB (ff_hot, slow mode) | transistors, switches, arrays and comparator extracted | met |
| Sampled top plates of eight near-Nyquist sine points against the model, tt fast mode | at most 0.25 LSB | 0.201 LSB | transistors and model | met |
| Held inputs with CAL high, tt fast mode | the rows above | calibrated to code 65, then 0.439 LSB code error and 0.048 LSB top plates | transistors, switches, arrays and comparator extracted | met |
| Total supply power, fast mode, tt | at most 150 uW | 71.9 uW over one conversion at code 336: arrays 33.8, sequencer 19.8, comparator 17.3, switches 0.9 uW | transistors, switches, arrays and comparator extracted | met |
| Comparator offset sigma before trim, 30 fixed-seed samples | at most 4 mV (stretch 2 mV) | 2.54 mV (ff_hot), 2.49 mV (ss_cold), 2.47 mV (tt) | extracted | met, stretch missed |
| Comparator input-referred noise, .noise estimate, code 64 | at most 1.0 mV rms | 0.344 mV (ff_hot) | extracted | met |
| Same at trim codes 0 and 127 | at most 1.0 mV rms | 0.351 mV (ff_hot, code 127), 0.339 mV (ff_hot, code 0) | extracted | met |
| Decision time at 1 mV, fast mode, codes 64, 0 and 127 | at most 20 ns | 18.07 ns (ss_cold, code 64), 18.29 ns (ss_cold, code 0) | extracted | met |
| Decision time at 1 mV, slow tail alone | at most 50 ns | 42.21 ns (ss_cold) | extracted | met |
| Comparator output changes during precharge, both modes and at codes 0 and 127 | 0 | 0 | extracted | met |
| Trip point of a conversion's first decision after code 45 or 965, against a running search, fast mode | at most 0.75 mV | 0.004 mV (ff_hot), 0.003 mV (tt) | extracted | met |
| Calibration residual after trim, 30 samples, mean square | at most 0.25 mV^2 (0.5 mV rms) | 1.69 mV^2 at tt (1.30 rms, mean -1.18 mV), 1.38 mV^2 at ss_cold (1.18 rms, mean -1.02 mV), 0.87 mV^2 at ff_hot (0.93 rms, mean -0.73 mV), every run gave a value | extracted | missed, in `signoff/pending` |
| Trim range, smaller side | at least 13.2 mV | 18.75 mV (ss_cold), 23.44 mV (tt), 27.19 mV (ff_hot) | extracted | met |
| Top-plate difference left at the first decision of the calibration with +VDD or -VDD held through it, fast mode | at most 0.2 mV | 0.0114 mV (ss_cold), below 0.0001 mV at tt and ff_hot | switches, arrays and comparator extracted | met |
| Trim code found with +VDD or -VDD held, against the inputs held together | no change | code 67 at tt and ss_cold and 65 at ff_hot, with every input | switches, arrays and comparator extracted | met |
| Calibration time, release of RST_N to the first sampling | at most 32 clocks | 30 clocks | RTL in Icarus | met |
| Top-plate residue after gain, attenuation and offset fit | at most 0.25 LSB | 0.038 LSB (ff_hot); 0.125 LSB worst of 30 mismatch samples at tt | switches, arrays and comparator extracted | met |
| Top plates within -0.3 V and VDD + 0.3 V | margin at least 0 | 0.36 V of margin below (ff_hot), 0.33 V above (ss_cold) | transistors, switches, arrays and comparator extracted | met |
| Highest VGS, VDS, VGD, VBS or VBD on a 1.8 V device of the sampling switch | at most 1.95 V | 1.938 V (ff_hot); 1.945 V at ss, 1.89 V, -40 C | switch extracted | met |
| Highest voltage on the switch's thick-oxide cascode | at most 5.5 V | 3.44 V (ff_hot); 3.50 V at ss, 1.89 V, -40 C | switch extracted | met |
| Largest junction forward bias in the sampling switch | at most 0.3 V | 0.234 V (ff_hot); 0.226 V at ss, 1.89 V, -40 C; the pfets XM2 and XM4, past the PDK's 0.1 V for a pfet (`signoff/pending`) | switch extracted | met |
| Off sampling-switch leakage, input at 0 V, top plate at 0.9 V, ff_hot | at most 280 pA | 49.7 pA | switch extracted | met |
| Sampling-switch resistance change over 0.1 to 1.7 V | at most 100 Ohm | 63.1 Ohm (ss_cold); 88.8 Ohm at 1.71 V and 85 C (ff) | switch extracted | met |
| Systematic DNL of the array's nominal group weights, top plate loaded by 50 fF | at most 0.1 LSB | 0.015 LSB (ff_hot) | extracted | met |
| Comparator DRC (KLayout and Magic), LVS | 0 errors, match | 0, match (145 devices, 189 extracted transistors); core 17.56 x 68.44 um, 1201.8 um^2 | layout | met |
| Sampling-switch and array DRC (KLayout and Magic), LVS | 0 errors, match | 0, match | layout | met |
| Sequencer testbench failures, unknown outputs after reset | 0 | 0 of 7,043 checks, 0 | RTL in Icarus on the PDK's Verilog models | met |
| SNDR, fast mode, -0.5 dBFS at 384.4 kHz, 1st percentile of 200 arrays | at least 55 dB (stretch 58 dB) | 60.84 dB (ff_hot), 61.05 dB (tt), 61.15 dB (ss_cold) | model | met, stretch met |
| DNL and INL, 99th percentile of 200 fixed-seed arrays | at most 0.7 and 1.0 LSB | 0.187 and 0.153 LSB | model | met |
| Sequencer setup and hold slack, slow and fast Liberty, 5% derate, routed | at least 0 ns | 0.447 ns setup, 0.118 ns hold | OpenROAD flow | met |
| Planted faults | caught | comparator.toml: missing contact (LVS); cdac.toml: missing top-plate via3 (LVS), half the channel shields left out (weight_dnl); pecsar.toml: groups 5 and 6 swapped, step-count slip, last vote taken as the majority, slow tail at L 20 um, trim wired to the other outputs | model, RTL, transistors, layout | see the paragraph on the run below |

The noise figure is an estimate from .noise of the preamplifier over its
measured integration window, with the latch and RS noise referred to the input
through the preamplifier gain at the trip point. ngspice has no periodic noise
analysis, so no transient noise figure exists. The gain is the change of
the preamplifier's output difference between two runs 1 mV apart at the
latch trip, which holds at the extreme trim codes too. The open items and
their reasons are listed in `signoff/pending`, which CI prints. It holds
three items. The calibration leaves more offset than its 0.5 mV rms limit.
Every trim group's sources are reset to VSS in precharge, and on the
extracted core bits 2 to 6 step the trip point monotonically, but bits 1
and 0 move it by far less than their weight, and bit 0 lowers it, so the
search ends on a step of bit 2 (pecsar design failures, section 9, with the earlier
trim structures). The comparator core has no device-stress rows yet, and on
its extraction before the source resets the clock edge took the latch nfets
past 1.95 V at tt and at ff_hot and forward-biased its latch pfets by about
0.2 V. The sampling switch's pfets XM2 and XM4 are forward biased by
0.18 to 0.23 V at turn-on, within the switch's own 0.3 V rows but past the
0.1 V that the PDK allows a pfet (datasheet, section 11). The supply power
split by block at every corner and mode comes from `make conversions` on the
files of 974b796, on the core before its input short was widened, whose six
runs met every held-input row (datasheet, sections 7.4 and 8.2).

The run on ef9e877, whose model bench writes its stand-in netlist through
one helper, ended with rc 0 after 66 min 43 s from a clean clone with an
empty HOME (2026-12-27, nothing else simulating), with every row figure and
fault figure of the run on d7951b2 below. Its converter rows took 58.3
minutes and its planted faults 6.5 minutes; the longest bench was again the
adc run at tt in fast mode, 33.2 minutes, its power run 1,373 s of ngspice
CPU.

The run on d7951b2 from a clean clone with an empty HOME ended with rc 0
after 62 min 1 s of wall time (2026-12-27, nothing else simulating):
SIGNOFF PASS for the comparator, the sampling switch and the array, 43 of 44
converter rows with the calibration residual open (SIGNOFF OPEN), and all
five converter faults caught (step_count 967, broken_majority 89,
slow_tail_length 372.4 ns, swapped_group DNL 32.07 LSB, trim_sign
-60.35 mV). The converter's rows took 54.1 minutes and its planted faults
5.5 minutes. In this run the residue run integrated by the trapezoidal rule,
the power run measured one conversion after its warm-up, and the noise
estimate's read runs stepped at most 0.05 ns; of the figures in the table,
the residue, the noise at code 64 and at code 0 and the mismatch residue
moved against the run on 6e5a623 (0.0376 LSB at ff_hot against 0.0361,
0.344 and 0.339 mV against 0.345 and 0.340, 0.125 LSB against 0.126). The
machine ran faster than in the run on 6e5a623: a residue run took 141 to
221 s of ngspice CPU (673 to 831 s there), a co-simulated held-input run
593 to 722 s, the sine points 683 s and the every-transistor power run
1,197 s. The longest bench was the adc run at tt in fast mode, 29.4 minutes
of wall time. Landing CI runs have taken 94% to more than 104% of the wall
time of a run here on the same files, and the machine's speed changes by
more than a factor of two from one run to the next.

The run on 6e5a623 from a clean clone with an empty HOME ended with rc 0
after 142 min 3 s of wall time (2026-12-27, nothing else simulating), with
the verdicts of the run on 284d245: SIGNOFF PASS for the comparator, the
sampling switch and the array, 43 of 44 converter rows with the calibration
residual open (SIGNOFF OPEN), and all five converter faults caught (step_count
967, broken_majority 89, slow_tail_length 372.4 ns, swapped_group DNL
32.07 LSB, trim_sign -60.35 mV). The converter's rows took about 127 minutes
and its planted faults 12.6 minutes (18.3 in the run on 284d245). The machine
ran slower than in that run: the adc decks, which did not change, took 9 to
36% more ngspice CPU (the every-transistor power run 3,265 s against 2,396 s),
and a residue run took 673 to 831 s although trtol 14 cut its Newton
iterations by 17%. The landing CI run of the files after 284d245 was stopped
at its limit of 7,200 s in the planted faults, after 6,888 s here. In this
run the model bench ran its block runs at once, the noise estimate bisected
in gear, and the block decks ran at trtol 14; the figures that moved are
listed above the table. The longest bench was again the adc run at tt in
fast mode, its power run at 4,112 s of wall time.

The run on 284d245 from a clean clone with an empty HOME ended with rc 0
after 114 min 48 s of wall time (2026-12-26, nothing else simulating), with
the verdicts of the run on d2b5a98 below: SIGNOFF PASS for the comparator,
the sampling switch and the array, 43 of 44 converter rows with the
calibration residual open (SIGNOFF OPEN), and all five converter faults
caught with the same figures. The converter's rows took 94.3 minutes and its
planted faults 18.3 minutes. The landing CI run of the files after d2b5a98
had been stopped at its limit of 7,200 s; landing runs have taken 94 to 96%
of the wall time of the same files here. In this run the decks without
sequencer logic, the co-simulated adc runs and the noise bench's transient
ran on KLU, and the offset bench bisected in one stopped transient: a
residue run took 347 to 615 s of ngspice CPU (495 to 732 s in the run on
d2b5a98), a co-simulated held-input run with CAL low 727 to 933 s (921 to
1,094 s) and an offset run 14 to 72 s of wall time. The longest bench was again the adc run
at tt in fast mode, 49.1 minutes, its every-transistor power run, which keeps
the default solver, at 2,396 s of CPU.

The run on d2b5a98 from a clean clone with an empty HOME ended with rc 0
after 125 min 39 s of wall time (2026-12-26, nothing else simulating):
SIGNOFF PASS for the comparator, the sampling switch and the array, and 43
of 44 converter rows, the calibration residual being the one open row
(SIGNOFF OPEN). All five of the converter's planted faults were caught:
step_count (967 failures), broken_majority (89 failures), slow_tail_length
(a 372.4 ns slow-mode decision), swapped_group (a DNL of 32.1 LSB) and
trim_sign (a trim range of -60.2 mV). The converter's rows took 106.9
minutes and its planted faults 16.3 minutes. Its ngspice runs took more CPU
than those of the run on 548c195: 1,177 s, 973 s and 2,260 s for the adc
run's held inputs, sine points and power at tt in fast mode, and 495 to
650 s for a residue run. One residue run at tt, two at once after the CI
run on the same machine, took 571 s of CPU on the files of ab47860, before
the source resets, and 689 s on d2b5a98: the resets cost about a fifth more
CPU, and the files before them took more CPU than the 244 to 388 s of the
run on 548c195.

The run before it, on 548c195 from a clean clone with an empty HOME, ended
with rc 0 after 78 min 55 s of wall time (2026-12-26, nothing else simulating):
SIGNOFF PASS for the comparator, the sampling switch and the array, and 41
of 42 converter rows, the calibration residual being the one open row
(SIGNOFF OPEN). All five of the converter's planted faults were caught:
step_count (967 failures), broken_majority (89 failures), slow_tail_length
(a 393.7 ns slow-mode decision), swapped_group (a DNL of 32.1 LSB) and
trim_sign (a trim range of -59.9 mV). The converter's rows took 64.3
minutes and its planted faults 12.8 minutes. The longest bench was the adc
run at tt in fast mode, 32.2 minutes: its held-input run with CAL high, sine
points and every-transistor power run took 686 s, 560 s and 1,533 s of
ngspice CPU at once. The 33 residue runs took 244 to 388 s of CPU each, the
three calibration input runs of a corner 86 to 118 s each.

The run before it, on ffbaa9f, was stopped in its planted faults after its
converter rows had ended in error at 122 minutes: 26 of its 33 residue runs
passed the bench's time-out of 10 minutes, eight at a time beside the adc
runs, at 505 to 587 s of CPU where they finished, so both residue rows were
not measured. The residue bench now has 20 minutes. Its other rows gave the
same worst figures as the run on 548c195.

The runs below were made on the core before its input short was widened.

The run on 10f1f38, whose changes since fe051db are records only, ended
with rc 0 after 59 min 54 s from a clean clone with an empty HOME and
nothing else simulating (2026-12-25), with the same verdicts, the same five
faults caught and every one of its 159 row figures equal to those of the
run on fe051db. Its converter rows took 48.3 minutes and its faults 10.1
minutes; its longest bench was again the adc run at tt in fast mode, 22.5
minutes (662 s, 576 s and 1,532 s of CPU there became 471 s, 399 s and
1,056 s on the quieter machine).

The run on fe051db from a clean clone with an empty HOME ended with rc 0
after 69 min 50 s of wall time (2026-12-25; the last run of make conversions
shared the machine for its first six minutes, nothing else after):
SIGNOFF PASS for the comparator, the sampling switch and the array, and 39
of 40 converter rows, the calibration residual being the one open row
(SIGNOFF OPEN). All five of the converter's planted faults were caught:
step_count (967 failures), broken_majority (89 failures), slow_tail_length
(a 386.9 ns slow-mode decision), swapped_group (a DNL of 32.1 LSB) and
trim_sign (a trim range of -59.9 mV). Every figure of that run equals the
run on f44baaf but for the calibration residual, whose search now takes the
mismatch draw of its noise estimate, and the noise at trim codes 0 and 127,
which moved by 0.0013 mV at most. The converter's rows took 57.6 minutes
and its planted faults 10.3 minutes, swapped_group the longest (three model
runs one after the other). The longest bench was the adc run at tt in fast
mode, 32.3 minutes: its held-input run with CAL high, sine points and
every-transistor power run took 662 s, 576 s and 1,532 s of ngspice CPU at
once. Eight at a time, the 33 residue runs took about 21 minutes, the 93
calibration runs about 15 minutes and the 90 offset runs about 20 minutes,
beside the other benches. CI is beyond its 30-minute aim because of these
sampled benches and the adc run. Before the noise estimate was split into
one deck a stage and the calibration samples left out the range's trip
points, CI did not finish within its two hours (pecsar design failures,
section 2).

The run on f44baaf, before those changes, gave the same verdicts for the
four configurations, with step_count, broken_majority, slow_tail_length and
trim_sign caught; its calibration bench took about 78 minutes of wall time,
and it was stopped after more than 2 h 31 min, with swapped_group still
running.

The run before it, on 55613ed, failed with rc 2 after 6,712 s: with the
offset trim in the comparator core the lvt input short leaked 1.5 nA at
ff_hot, which missed five converter rows there, and the noise estimate read
too low a gain at trim code 127 and in 29 of the 90 calibration runs. Both
are repaired in 69714c1 (pecsar design failures, section 9).

The run on 3c6b0dc from a clean clone with an empty HOME passed every check
in 35 min 53 s of wall time with nothing else simulating: SIGNOFF PASS for
the four configurations, 34 of 34 converter rows and six planted faults.
Its longest bench was the adc run at tt in fast mode. The run before it, on
0f8f952, failed with rc 2 after 36 min 59 s: the 1.8 V stress row at the
crossing read 1.955 V, and the slow-tail planted fault was not caught
because its extracted layout shorted CLK to VDD. Both are repaired in
3c6b0dc (pecsar design failures, section 7).

Earlier runs: the run on 262fe3a took 34 min 31 s, its longest bench the same
adc run at 13 min 54 s; the run on 0b73a25 took 45 min 50 s with other
simulations sharing the machine.

The results at the crossing corners, run once outside CI, are in pecsar
crossings, section 2.

## 2 Budgets

The noise and distortion budget holds the SNDR at the worst corner, 1.71 V,
with a -0.5 dBFS sine near Nyquist and 0.95 attenuation (1.084 V rms). It is
input referred and differential. The table below sets each allocation beside
the figure used now, which is measured where its basis names a run and is
held at the allocation where it does not.

| Source | Allocation (mV rms) | Used now (mV rms) | Basis |
|--------|---------------------|-------------------|------------------------------|
| Quantisation | 0.96 | 0.96 | LSB/√12 at 1.71 V |
| Comparator | 0.60 (row limit 1.00) | 0.357 | comparator_noise, worst corner of the CI run |
| Sampling kT/C | 0.05 | 0.045 | model bench, sqrt(2kT/Ctop) with the measured 4.80 pF at ff_hot |
| Capacitor mismatch | 0.35 | 0.35 | held at the allocation; in the model the median SNDR of 200 arrays is 60.93 dB against 60.88 dB with nominal weights (ff_hot) |
| Tracking distortion | 0.37 | 0.33 | HD3 = Δτ·ω/4 with the worst resistance change of the CI run (88.8 Ohm, row switch_resistance_spread_low_supply) on 5.9 pF at 373 kHz |
| Settling | 0.30 | 0.00 | model bench, DAC constant 2.66 ns at ss_cold, so e^-18 of a move is left at the decision |
| Top-plate residue | 0.64 | 0.23 | worst of 30 mismatch samples at tt (0.088 LSB), times 0.77 from peak to rms |
| Total | 1.43 | 1.16 | SNDR 59.4 dB by the budget; the model gives 60.82 dB at ff_hot |

On the first whole converter's cells the residue bench gave 0.51 LSB peak at tt and
0.77 LSB at ff_hot (runs of 2026-12-24, pecsar design failures, section 4).
The budget's total is a sum of allocations and measured lines, so it is an
estimate. The sndr row is held by the model, which simulates the conversion
of each sample with every term at once. The drawn arrays' top-plate
attenuation is 0.906 to 0.935 over the corners (model bench of the CI run
on d7951b2), below the budget's 0.95, which lowers the signal by 0.14 to
0.41 dB; the
model's SNDR includes it.

The power budget is for fast mode at the typical corner. The CI run on d7951b2
measured 71.9 uW on VDD over one conversion, with the array switching, the
comparator, the drivers, the switches and the sequencer together, against
the 110 uW allocation and the specification's 150 uW.

pecsar has no feedback amplifier and no self-biased block. The comparator is
clocked and every bias comes from VDD through a switched device, so no
stability or start-up row applies.

## 3 Commands

Six commands cover normal use. Each installs the Python packages it uses.

| Command | Does |
|---------|------|
| `make convert` | Builds the sequencer netlist and the comparator layout, and runs the adc bench at tt in fast mode as CI does: the model's block runs, then three ngspice runs at once (the eight held inputs with the sequencer's registers co-simulated, eight points of the near-Nyquist sine, and three conversions with every transistor for the power), about 10 minutes. It says so before it starts, names its log, prints the codes, the model's codes and top plates and the rows' figures in every case, and exits non-zero when a conversion row is missed |
| `make conversions` | Outside CI: the eight held inputs with every transistor of the sequencer at tt, ss_cold and ff_hot in both modes, six runs of 63 to 80 minutes of ngspice CPU at once on six cores; results in the pecsar datasheet, sections 7.4 and 8.2 |
| `make flow` | Takes the sequencer through the stock OpenROAD flow into build/flow, about two minutes on two cores |
| `make plots` | Draws the datasheet's plots from the sign-off run folders under `build/` (or `PLOT_BUILD`) |
| `make check` | All of CI: builds everything from source, runs pytest, runs `signoff run` on signoff/comparator.toml, signoff/sample_switch.toml, signoff/cdac.toml and then signoff/pecsar.toml, and prints the open items |
| `make gds`, `make layout-png` | Draw the three layouts into build/gds, and their pictures into doc/ |
| `make crossings` | Outside CI: each block's shortest bench at the crossing corners (slow and cold at 1.89 V, slow and fast hot at 1.71 V, passives against transistors); results in pecsar crossings |

`.ci/run` calls `make check` on a clean tree. The sign-off command `signoff`
is a required tool of this project and is installed on the build machine.
Only its last line, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that every
failing item is on the list of open items in `signoff/pending`.

## 4 What each run simulates

Three configurations of kind analog hold the drawn blocks alone. Each draws
its block from its script in layout/ (all three share layout/rules.py), runs
DRC in KLayout and Magic and LVS in netgen, and extracts it with its wiring
capacitance. signoff/comparator.toml holds decision_time on the extracted
core and plants a missing contact, which LVS must catch.
signoff/sample_switch.toml holds the switch's device-stress, resistance and
leakage rows on the extracted switch. signoff/cdac.toml holds the systematic
DNL of the extracted array's nominal group weights, read by an AC run with
each bottom plate driven in turn, and plants a missing top-plate via3 (LVS)
and channel shields left out over half the array (weight_dnl).

signoff/pecsar.toml (kind models) gives the comparator, the sampling switch
and the array their layouts, so every bench that contains them simulates
their extractions. The sequencer stays on its netlist, and the wires between
the blocks are estimated loads in cells/pecsar_adc.spice. The row lines that
`signoff` prints read "on the schematic" for these mixed netlists, and the
line after them names the cells that stayed schematic.

The adc bench runs the whole converter for 120 clocks, with eight held inputs
through 1 kOhm, clocks through standard-cell buffers on their own supply and outputs
loaded by standard-cell flip-flops, in gear at reltol 1e-4, on ngspice's KLU solver where the
registers are co-simulated and on its default solver where every transistor is. In each of
its six runs the sequencer's registers and logic are co-simulated in Icarus
through ngspice's d_cosim, while the clock mux, CMPCLK gate, SE and SEB drivers
and DAC buffers stay standard-cell transistors. At tt in fast mode two more
ngspice runs go beside the held inputs: eight points of the model's
near-Nyquist sine, also co-simulated, and a short run with every transistor
(one warm-up and one measured conversion) for the power row. The table gives
the ngspice CPU time of each in the CI run on d7951b2.

| Run | Sequencer | CPU in the CI run |
|-----|-----------|-------------------|
| held inputs, every corner and mode | co-simulated | 593 to 722 s |
| sine points, tt fast mode | co-simulated | 683 s |
| power, tt fast mode | every transistor | 1,197 s |

Before the conversions, each adc run measures the group weights, the
sampling gain and offset, the top-plate residue and plate charge, the DAC
settling and the comparator offset at its own corner and mode, on the step
of that mode (234 to 245 s of CPU in the same run). At tt in fast mode it also measures the
hold delay on input ramps, the switch resistance, the unit capacitors and the
comparator noise. It then predicts the codes and the top plate before every
decision with the model and prints model_error_lsb and top_plate_model_lsb.
The model bench runs the same block runs at each corner in fast mode, all at
once, one ngspice each, with the weight run in three records and the ramp run
in one record a level, and then the model over 200 fixed-seed arrays (2 min
16 s of wall time at tt with nothing else running, `signoff sim` on cfd28e7).
The pecsar datasheet, section 9, gives the model's equations and
parameters.

The flow bench runs logic/flow.sh in its own run folder: the stock OpenROAD
flow with CORNERS = slow fast, the constraints in logic/flow/ and a 5% derate,
and reads setup and hold slack, the derate the timer applied and the routing
violations from the final reports.

The sample_switch bench holds the switch's resistance and leakage rows, and
the switch_stress bench the device-rating rows, on two switches of the pair
driven by the sequencer's own SE and SEB cells and turned on and off at both
ends of the input range at a 10 ps step.

The logic bench runs the RTL against the PDK's own Verilog models of
sky130_fd_sc_hd in Icarus, with a behavioural comparator of known offset and
fixed-seed noise for the calibration. Eight planted faults are applied to
copies, each a patch in `tests/faults/`: a missing contact in the comparator
layout must fail LVS, a top-plate via3 left out of the array must fail LVS,
the channel shields left out over half the array must move weight_dnl past
its limit, the slow tail part drawn at L 20 um instead of 2 um must fail
decision_time_slow, a step-count slip and a vote that keeps the last decision
instead of the majority must each fail the logic bench, the trim array wired
to the other preamplifier outputs must fail trim_range, and the controls of
groups 5 and 6 swapped in the array's port list must move the model's DNL
past the dnl row.

The calibration bench runs the trim search on the extracted comparator core
for each of 30 fixed-seed mismatch samples at every corner, in one ngspice
session a sample: three decisions a bit with the core's .noise estimate
applied as seeded input noise, then the trip point at the final code found by
bisection. The inputs are held together by the bench's own sources through
1 kOhm with the noise between them, because an input-referred noise source
cannot be placed across the closed short.

The order bench converts held inputs on the whole converter at ss_cold in
fast mode with CAL low, in two co-simulated runs of five conversions each
(the centres of codes 45, 965, 190, 830 and 330, then 690, 511, 512, +VDD
and -VDD), and reads the eight code centres after a best-fit gain and
offset. The first decision bench drives the extracted comparator core's top
plates, each a MIM capacitor behind 1 kOhm, through a conversion of code 45
or 965, the return to the preset code and two sampling clocks, and finds the
trip point of the next first decision by bisection in one stopped
transient, against the trip point inside a running search, at every corner.

## 5 Tools

The build uses ngspice 45 (with d_cosim), Yosys with read_slang, OpenROAD
and OpenROAD-flow-scripts under `$FLOW_HOME`, Icarus Verilog, Magic, netgen,
KLayout and the sky130A PDK under `$PDK_ROOT`, as installed on the build
machine, and Python 3 with numpy, scipy, pytest, matplotlib and gdstk
(`requirements.txt`). The layout picture is drawn with the klayout module of
`$PYTHON_EXE` (`make layout-png`).

## 6 Files

The sources are laid out as follows.

| Folder | Content |
|--------|---------|
| `cells/` | One SPICE subcircuit a block, and the top level `pecsar_adc.spice`. `pecsar_cdac.spice` is generated by `cells/gen_cdac.py` |
| `rtl/` | The sequencer in SystemVerilog |
| `logic/` | Synthesis, CDL export, the split for co-simulation, the sequencer testbench, and the OpenROAD flow script with its settings and constraints (`logic/flow/`) |
| `layout/` | The comparator layout script and its picture |
| `benches/` | ngspice testbenches, one for each figure |
| `pecsar/` | The converter model and the command benches (adc, residue, noise, model, flow) with their decoding and fits |
| `tables/` | gm/ID and switch tables built in ngspice (`make tables`) |
| `signoff/` | Sign-off configurations, the copied locked limits and the open items |
| `crossings/` | The crossing-corner configuration |
| `tests/` | pytest cases, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | The datasheet, design review, design failures and crossing results. Its PNG plots are drawn by `make layout-png` and by the scripts in `doc/plots/` (`make plots`) |
