# pecsar

pecsar is a 10-bit differential SAR ADC for SKY130, placed at the end of each
readout channel of a sensor-interface chip. The supply VDD (1.71 to 1.89 V) is
also the reference, the input common mode is 0.9 V and the junction range is
-40 to 85 C. Two binary cap_mim_m3_1 arrays sample the inputs on their top
plates through bootstrapped nfet_01v8 switches, with the MSB test code already
on the bottom plates (MSB preset). A clocked P-type dynamic preamplifier drives
a Song-type N-latch with an RS output, so the latch offset is divided by the
preamplifier gain. A sequencer in sky130_fd_sc_hd takes 13 clocks per
conversion, which gives 769 kS/s at 10 MHz (SPD = 1) and 76.9 kS/s at 1 MHz
(SPD = 0).

```
 VINP ─[bootstrapped switch]─┬─ TOPP ─┐        ┌────────────── comparator core ──────────────┐
                             │        ├────────┤ P-type dynamic preamp → Song N-latch → RS   ├── CMP
 VINN ─[bootstrapped switch]─┼─ TOPN ─┘        └───────────── CMPCLK, SPD ───────────────────┘
                             │                                  ▲                              │
                 two binary MIM arrays                          │                              ▼
                 (512C ... 1C + dummy per side)          ┌──────┴────────────────────────────────┐
                 bottom-plate inverters ◄─ DACP/DACN ────┤ sequencer (SystemVerilog, sky130 hd)  ├── D[9:0], EOC
                                           SE, SEB ──────┤ CLK_FAST, CLK_SLOW, SPD, RST_N        │
                                                         └───────────────────────────────────────┘
```

## 1 Results

The figures below come from one run of `.ci/run` on a clean clone on
2026-12-23 (`signoff run signoff/pecsar.toml`, report in
`build/signoff/pecsar/`). Every figure is from the schematic with estimated
wire loads; no block is drawn yet and the model is not built. The worst value
over the corners tt, ss_cold and ff_hot is given.

| Row | Limit | Figure | Source | Status |
|-----|-------|--------|--------|--------|
| Held-input code error after best-fit gain and offset, fast mode | at most 1 LSB | 1.38 LSB (tt), 1.19 LSB (ss_cold) | schematic | missed; ff_hot fast and all slow-mode runs refused by the bench |
| Total supply power, fast mode, tt | at most 150 uW | 39.7 uW | schematic | met |
| Comparator offset sigma, 30 fixed-seed samples | at most 4 mV (stretch 2 mV) | 2.43 mV (ff_hot) | schematic | met, stretch missed |
| Comparator input-referred noise, .noise estimate | at most 1.0 mV rms | 0.28 mV (ff_hot) | schematic | met |
| Decision time at 1 mV, fast mode | at most 20 ns | 7.26 ns (ss_cold) | schematic | met |
| Comparator output changes during precharge | 0 | 0 | schematic | met |
| Off sampling-switch leakage, input at 0 V, top plate at 0.9 V, ff_hot | at most 280 pA | 42.1 pA | schematic | met |
| Sampling-switch resistance change over 0.1 to 1.7 V | at most 300 Ohm | 81 Ohm (ss_cold) | schematic | met |
| Top plates within -0.3 V and VDD + 0.3 V | margin at least 0 | 0.29 V (ss_cold, fast) | schematic | met where the run completed |
| Sequencer testbench failures, unknown outputs after reset | 0 | 0, 0 | RTL in Icarus | met |
| SNDR, DNL, INL, model agreement | see specification | not measured | model | model not built |
| Sequencer setup and hold slack, routing violations | see specification | not measured | flow | flow not built |

The noise figure is an estimate from .noise of the preamplifier over its
measured integration window. It leaves out the latch and RS noise, referred
through the preamplifier gain, as its testbench states. The open items and
their reasons are listed in `signoff/pending`, which CI prints. The whole run took 26 min 42 s of wall time on 8 cores. The longest
bench was the whole-converter run at ss_cold in fast mode, at 1,585 s of
ngspice CPU time.

## 2 Commands

Two commands cover normal use. Both install the Python packages they use.

| Command        | Does |
|----------------|------|
| `make convert` | Builds the sequencer netlist and runs the whole converter on transistors at tt in fast mode, then prints its eight codes |
| `make check`   | All of CI: builds everything from source, runs pytest, runs `signoff run signoff/pecsar.toml` whole and prints the open items |

`.ci/run` calls `make check` on a clean tree. The sign-off command `signoff`
is a required tool of this project and is installed on the build machine.
Only its last line, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that every
failing item is on the list of open items in `signoff/pending`.

## 3 Tools

The build uses ngspice 45, Yosys with read_slang, OpenROAD, Icarus Verilog and
the sky130A PDK under `$PDK_ROOT`, as installed on the build machine, and
Python 3 with numpy, scipy, pytest and matplotlib (`requirements.txt`).

## 4 Files

The sources are laid out as follows.

| Folder      | Content |
|-------------|---------|
| `cells/`    | One SPICE subcircuit a block, and the top level `pecsar_adc.spice`. `pecsar_cdac.spice` is generated by `cells/gen_cdac.py` |
| `rtl/`      | The sequencer in SystemVerilog |
| `logic/`    | Synthesis, CDL export and the sequencer testbench |
| `benches/`  | ngspice testbenches, one for each figure |
| `pecsar/`   | The whole-converter bench and its code decoding |
| `tables/`   | gm/ID and switch tables built in ngspice (`make tables`) |
| `signoff/`  | Sign-off configuration, the copied locked limits and the open items |
| `tests/`    | pytest cases, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/`      | Design review findings and the record of design failures |
