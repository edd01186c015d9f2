.. ---------------------------------------------------------------------------
.. datasheet.rst  pecsar 10-bit SAR ADC datasheet
.. ---------------------------------------------------------------------------

================
pecsar datasheet
================

1 Description and block diagram
===============================

pecsar is a 10-bit differential SAR ADC for SKY130, placed at the end of each
readout channel of a sensor-interface chip. It runs from one supply VDD of
1.71 to 1.89 V, which is also the reference, and takes a differential input
at 0.9 V common mode over the junction range of -40 to 85 C. A conversion
takes 13 clocks, which gives 769 kS/s from the 10 MHz clock (SPD = 1, fast
mode) and 76.9 kS/s from the 1 MHz clock (SPD = 0, slow mode).

The inputs are sampled on the top plates of two binary arrays of
cap_mim_m3_1 through bootstrapped nfet_01v8 switches, whose gate-discharge
cascode is a thick-oxide nfet_g5v0d10v5. Each array holds groups
of 512 down to 1 unit capacitor and one dummy unit, with an inverter driver of
nfet_01v8 and pfet_01v8 for each group. The bottom plates already hold the MSB
test code while the inputs are tracked (MSB preset), so the first decision
needs no switching. The two arrays then switch in complement, and the
top-plate common mode stays at the input common mode for the whole
conversion. The comparator is a clocked P-type dynamic preamplifier driving a
Song-type N-latch with an RS output, so the latch offset is divided by the
preamplifier gain. A seven-bit trim beside the preamplifier's input pair
moves the comparator's trip point. A sequencer in sky130_fd_sc_hd sets the
steps, holds the SAR register and drives the arrays, and with CAL high it
searches the trim code after each release of RST_N (section 5.4).

The block diagram shows one conversion path.

::

   VINP ─[bootstrapped switch]─┬─ TOPP ─┐        ┌────────────── comparator core ──────────────┐
                               │        ├────────┤ P-type dynamic preamp → Song N-latch → RS   ├── CMP
   VINN ─[bootstrapped switch]─┼─ TOPN ─┘        └──────── CMPCLK, SPD, SHORT, TRIM ───────────┘
                               │                                  ▲                              │
                   two binary MIM arrays                          │                              ▼
                   (512C ... 1C + dummy per side)          ┌──────┴────────────────────────────────┐
                   bottom-plate inverters ◄─ DACP/DACN ────┤ sequencer (SystemVerilog, sky130 hd)  ├── D[9:0], EOC
                                             SE, SEB ──────┤ CLK_FAST, CLK_SLOW, SPD, RST_N, CAL   │
                                                           └───────────────────────────────────────┘

The comparator core, the sampling switches and the arrays are drawn, and the
converter is simulated on their extracted layouts (section 10). The sequencer
is a netlist of kit cells, and the wires between the blocks are estimated
loads.

2 Absolute maximum ratings
==========================

The ratings below bound what may be applied to the pins of pecsar_adc. They
keep every device inside the range where the PDK's device models are valid,
and the converter is neither verified nor modelled beyond them. The pins are
internal to the chip and carry no protection of their own. The Basis column
says whether a rating follows from the PDK's device ratings or is the
design's own.

=======================================  ===========  ===========  ====  ======
Parameter                                Min          Max          Unit  Basis
=======================================  ===========  ===========  ====  ======
VDD to VSS                               -0.3         1.95         V     PDK
VINP, VINN to VSS                        0.9 - VDD/2  0.9 + VDD/2  V     design
CLK_FAST, CLK_SLOW, SPD, RST_N, CAL      VDD - 1.95   1.95         V     PDK
D9 to D0 and EOC, driven from outside    VDD - 1.95   1.95         V     PDK
Junction temperature                     -40          85           C     design
=======================================  ===========  ===========  ====  ======

The supply rating follows from the 1.95 V that the PDK allows on VDS of a
1.8 V device, since an off device in any stage carries the whole supply, and
from its limit of 0.3 V of forward bias on a junction. A digital input
reaches only gates, those of kit cells (the clock mux, three reset
flip-flops and an inverter) and those of the comparator's fast-tail enable.
Each is an nfet with its source at VSS and a pfet with its source at VDD, so
the input must stay within 1.95 V of both rails, the PDK's rating of VGS and
VGD. An output driven from outside meets the drains of its flip-flop's
output stage, where the 1.95 V on VDS is tighter than the 0.3 V junction
limit over the whole supply range. At VDD = 1.89 V the lowest level that
these ratings allow is -0.06 V.

The analog inputs are rated by the design. The switch_stress bench turns the
sampling switch on and off at both ends of the range 0.9 V ± VDD/2 and at
six levels between, and every device stays within 1.95 V and every junction
within 0.3 V of forward bias there (section 6.4), though the pfets XM2 and
XM4 pass the PDK's 0.1 V for a pfet (section 11). No input outside that range has been simulated, so the
driver must keep each input inside it. The junction temperature range is the
specification's operating range, over which every figure of this datasheet
is simulated. The device details of the PDK documentation give no
temperature rating, so no wider range is stated. Every rating holds with VDD
applied, and no bench powers the converter up or down with its inputs or
clocks driven.

The ratings rest on the PDK's device ratings below (SKY130 PDK
documentation, device details), which give the terminal voltages where the
device models are valid.

===============  ==========  ==========  =============  =============================================
Device           VGS, V      VDS, V      VBS, V         Used in
===============  ==========  ==========  =============  =============================================
nfet_01v8        0 to 1.95   0 to 1.95   +0.3 to -1.95  Every block and the kit cells
pfet_01v8        0 to -1.95  0 to -1.95  -0.1 to +1.95  Every block
pfet_01v8_lvt    0 to -1.95  0 to -1.95  -0.1 to +1.95  Preamplifier input pair and trim
pfet_01v8_hvt    0 to -1.95  0 to -1.95  -0.1 to +1.95  Kit cells
nfet_g5v0d10v5   0 to 5.5    0 to 11.0   0 to -5.5      Gate-discharge cascode XM8 of the sampling switch
===============  ==========  ==========  =============  =============================================

The PDK rates cap_mim_m3_1, the capacitor of the arrays and of the sampling
switch, for 5.0 V between its plates.

In the sampling switch every 1.8 V device stays within 1.95 V on VGS, VDS,
VGD, VBS and VBD, the thick-oxide cascode within its 5.5 V gate rating on
every terminal, and every junction within 0.3 V of forward bias, at every
corner (section 6.4). The PDK's pfet rows allow only 0.1 V of forward bias on
the body junction, which the switch's pfets XM2 and XM4 exceed at turn-on.
The comparator core exceeds 1.95 V at tt and at ff_hot, and its latch pfets
exceed 0.1 V of forward bias. Both are open items (section 11).

3 Recommended operating conditions
==================================

Every figure of this datasheet is simulated within the conditions below,
which are those of the benches. The converter is run at the two clock
frequencies alone.

=========================================  =====  =====  =====  ====
Parameter                                  Min    Typ    Max    Unit
=========================================  =====  =====  =====  ====
Supply VDD                                 1.71   1.80   1.89   V
Junction temperature                       -40    27     85     C
Input common mode, (VINP + VINN)/2                0.9           V
Differential input, VINP - VINN            -VDD          +VDD   V
CLK_FAST frequency, SPD = 1 (fast mode)           10            MHz
CLK_SLOW frequency, SPD = 0 (slow mode)           1             MHz
Clock duty cycle, both modes                      50            %
Clock period jitter                                      0.5    ns
Source resistance of each input                   1             kOhm
Load on each of D9 to D0 and EOC                  1.68          fF
=========================================  =====  =====  =====  ====

The common mode is held at exactly 0.9 V in every bench. The differential
full scale of ±VDD is reduced by the top-plate attenuation of section 9.2,
and the held inputs of the conversion figures lie at about 2% to 97% of the
range. The jitter is the clock uncertainty that the sequencer's timing
allows for (section 5.5).

Every conversion figure assumes each input driven through 1 kOhm of source
resistance. The held inputs step over 2 ns a quarter of a clock after each
step 0, while the sampling switches are open, and the sine points come from
a continuous sine behind the same resistance. The clocks are 1 ns ramps
buffered by a sky130_fd_sc_hd__buf_2 cell on a supply of its own at VDD, and
RST_N (1 ns ramps), SPD and CAL (static levels) pass through cells of the
same kind.
Each output is loaded by the D pin of a sky130_fd_sc_hd__dfxtp_1 flip-flop,
1.68 fF in the PDK's tt Liberty of sky130_fd_sc_hd. The power-up sequence and
the use of RST_N and CAL are given in section 5.4.

4 Pins
======

4.1 Functions
-------------

The top cell pecsar_adc has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - VINP
     - input
     - Positive analog input, 0.9 V common mode
   * - VINN
     - input
     - Negative analog input
   * - CLK_FAST
     - input
     - 10 MHz clock, 50% duty, used when SPD is high
   * - CLK_SLOW
     - input
     - 1 MHz clock, 50% duty, used when SPD is low
   * - SPD
     - input
     - Mode select, also switches the preamplifier tail width. Static, and
       changed only while RST_N is low
   * - RST_N
     - input
     - Reset, active low, asserted asynchronously and released through a
       two-stage synchroniser
   * - CAL
     - input
     - Calibration select. High runs the comparator offset calibration after
       each release of RST_N (section 5.4). Static, and changed only while
       RST_N is low
   * - D[9:0]
     - output
     - Last result, offset binary, D9 is the MSB. 512 at zero differential
       input
   * - EOC
     - output
     - High for the step after every load of D, except the first load after
       reset
   * - VDD
     - supply
     - Supply and reference, 1.71 to 1.89 V
   * - VSS
     - supply
     - Ground

The differential full scale is ±VDD, reduced by the top-plate attenuation
Ctot/(Ctot + Cp) that is given in section 9.2. One LSB of the ideal transfer
is 2·VDD/1024 (3.34 mV at 1.71 V). The clock that SPD does not select may run
or be held low.

4.2 Levels, loads and drive
---------------------------

The table gives the level of each pin, the load that it presents and the
drive that it needs or gives. A digital input's load is the pin capacitance,
in the PDK's tt Liberty of sky130_fd_sc_hd, of the cells that it reaches in
the sequencer netlist that the benches simulate.

.. list-table::
   :header-rows: 1
   :widths: 11 9 14 38 28

   * - Pin
     - Direction
     - Level
     - Load presented
     - Drive
   * - VINP, VINN
     - input
     - Analog, 0.9 V ± VDD/2
     - While SE is high, the top plate of its own array through the
       sampling switch: 6.05 pF at tt and 4.87 to 7.44 pF over the corners
       (top-plate capacitance of one side, model bench, CI run on d2b5a98,
       2026-12-26, section 9.2), behind at most 224 Ohm of switch resistance
       (section 6.4). The input also charges the bottom plate of the
       switch's boot capacitor through a weak device. While SE is low it
       sees the open switch, which leaks 49.7 pA at ff_hot
     - 1 kOhm of source resistance is assumed, which gives a tracking time
       constant of at most 13.32 ns (ss_cold, section 6.4)
   * - CLK_FAST
     - input
     - CMOS, 0 to VDD
     - A1 of sky130_fd_sc_hd__mux2_1, 1.88 fF
     - 1 ns ramps through sky130_fd_sc_hd__buf_2 in the benches
   * - CLK_SLOW
     - input
     - CMOS, 0 to VDD
     - A0 of sky130_fd_sc_hd__mux2_1, 1.56 fF
     - As CLK_FAST
   * - SPD
     - input
     - CMOS, static
     - S of sky130_fd_sc_hd__mux2_1, 3.40 fF, and the gates of the
       comparator's fast-tail enable, an nfet_01v8 and a pfet_01v8 of W 0.5
       um and L 0.15 um
     - Static level through sky130_fd_sc_hd__buf_2
   * - RST_N
     - input
     - CMOS, asynchronous
     - RESET_B of three sky130_fd_sc_hd__dfrtp_1, 3.60 fF each
     - 1 ns ramps through sky130_fd_sc_hd__buf_2
   * - CAL
     - input
     - CMOS, static
     - A of one sky130_fd_sc_hd__clkinv_1, 3.08 fF
     - Static level through sky130_fd_sc_hd__buf_2
   * - D9 to D0, EOC
     - output
     - CMOS, 0 to VDD
     - Specified into 1.68 fF each, the D pin of a sky130_fd_sc_hd__dfxtp_1.
       The sequencer's timing takes 20 fF on each and leaves 10 ns of each
       period to the reader's wiring and setup (section 5.5)
     - Q of a sky130_fd_sc_hd__dfrtp_1, whose Liberty limit is 175 fF
   * - VDD
     - supply
     - 1.71 to 1.89 V
     - The converter's supply current (section 8)
     - Also the reference, so its noise and drops reach the conversion
   * - VSS
     - supply
     - 0 V
     - Return of the supply current
     -

5 Timing
========

5.1 Clocks and steps
--------------------

A sky130_fd_sc_hd mux cell passes the clock that SPD selects, and the sequencer
flip-flops take its rising edge. One step is one period of that clock. The
bottom plates settle in the high half of a step. In the low half CMPCLK is
high and the comparator decides, and its RS output holds the decision until
the sequencer takes it at the next rising edge. CMPCLK is the inverted clock
gated by an enable that changes only while the inverted clock is low, which
keeps CMPCLK free of glitches.

The clock figures of the two modes are given below.

=================================  ===========  ===========
Figure                             Fast mode    Slow mode
=================================  ===========  ===========
SPD                                1            0
Clock                              10 MHz       1 MHz
Step                               100 ns       1 us
Conversion, 13 steps               1.3 us       13 us
Conversion rate                    769 kS/s     76.9 kS/s
Tracking, steps 1 and 2            200 ns       2 us
Decision window, low half-step     50 ns        500 ns
=================================  ===========  ===========

The table gives the 13 steps of a conversion.

.. list-table::
   :header-rows: 1
   :widths: 10 8 82

   * - Step
     - SE
     - Action
   * - 0
     - 0
     - D is loaded and EOC is raised. The bottom plates return to the preset
       code while the sampling switches are still open
   * - 1, 2
     - 1
     - The top plates track the inputs
   * - 3
     - 0
     - The inputs are sampled at the rising edge that starts the step. The
       MSB is decided with no switching
   * - 4 to 12
     - 0
     - The previous bit is stored, the next bit is tested and decided

Ten decisions are made in a conversion. Because the bottom plates are reset
with the switches open, each floating top plate returns to its last sampled
input and no node leaves the rails.

5.2 EOC and D
-------------

D and EOC change together, one flip-flop delay after the rising edge that
starts step 0. EOC stays high for that step, and D holds its value for the
13 steps up to the next load, so D can be taken at the falling edge of EOC.
The result on D belongs to the input sampled 10 clocks earlier, at the start
of step 3.

5.3 Reset
---------

While RST_N is low, SE, CMPCLK, SHORT and EOC are low, D is 0, the DAC
register holds the preset code and the trim holds code 64 (1000000). The
release of RST_N passes two synchroniser flip-flops. With CAL low the third
rising edge after the release is a step 0 that loads D without raising
EOC. The first EOC follows at the 16th rising edge and
publishes the first complete conversion. A step counter forced to a value
outside the cycle returns to step 0 at the next edge, and a clock glitch
therefore costs at most two conversions.

The sequencer testbench in Icarus, on the PDK's Verilog models, checks
these sequences (reset in mid-conversion, counter values 13 to 15, slow mode
selected in reset). In the CI run on d2b5a98, 2026-12-26 it made 7,043 checks
with 0 failures and 0 unknown outputs after reset. Each run of the adc bench
also resets the converter in mid-conversion and then reads its eight
conversions with each EOC at its scheduled edge.

5.4 Power-up and calibration
----------------------------

The comparator's trip point is set by a seven-bit trim code (TRIM6 to TRIM0)
in the comparator core. On the schematic each step of the code moves the
trip point by about h, where h is half the step of the search, and a higher
code raises it. On the extracted core bits 2 to 6 step the trip point
monotonically, but bits 1 and 0 move it by far less than their weight, and
bit 0 lowers it (section 6.3). Code 64 (1000000)
leaves the comparator untrimmed. With CAL high the sequencer
searches the code after each release of RST_N, before the first conversion.
The top plates are first sampled and then shorted to each other by a
switch in the comparator core (SHORT) with the sampling switches open. They
then sit at the input common mode, and the differential input during the
calibration does not matter.

At power-up RST_N is held low until VDD and the selected clock are present,
and SPD and CAL are set during that time. The benches hold RST_N low for two
clocks, and no shorter reset pulse has been simulated. The sequencer reads
CAL at the first two rising edges after the release, so CAL must stay static
from before the release until after the second of them. It needs no
synchroniser of its own for that reason. A change of CAL at any later time
has no effect until the next reset.

The table gives the sequence with CAL high, counted in rising edges of the
selected clock after the release of RST_N. Each output changes one
flip-flop delay after the edge that is named, and each decision is made in
the low half of its clock.

.. list-table::
   :header-rows: 1
   :widths: 10 6 8 20 56

   * - Edges
     - SE
     - SHORT
     - TRIM6 to TRIM0
     - Action
   * - 1, 2
     - 0
     - 0
     - 1000000
     - The synchroniser releases the sequencer. CAL is read at both edges
   * - 3, 4
     - 1
     - 0
     - 1000000
     - Two clocks of sampling with the bottom plates at the preset code, so
       that the top plates take the input common mode
   * - 5
     - 0
     - 0
     - 1000000
     - The sampling switches open. SE and SHORT are both low for one clock,
       so that the inputs are never tied together through the switches
   * - 6 to 9
     - 0
     - 1
     - 1000000
     - The top plates are shorted and settle for four clocks. At the 0.9 V
       common mode the short has 11 kOhm at ss_cold, 33 ns on the two
       plates, so a full-scale sampled difference is down to 0.012 mV at
       the first decision in fast mode, and under 0.0001 mV at tt and
       ff_hot
   * - 10 to 12
     - 0
     - 1
     - 1000000
     - Three decisions on bit 6
   * - 13 to 27
     - 0
     - 1
     - Bits 6 to 1 under search, TRIM0 = 0
     - At edges 13, 16, 19, 22 and 25 the bit under test is kept if at least
       two of its three decisions were 1, and the next bit is set for its
       own three decisions
   * - 28
     - 0
     - 0
     - Final code, TRIM0 = 1
     - Bit 1 is decided, TRIM0 is set and the short opens. The code is held
       until the next reset
   * - 29
     - 0
     - 0
     - Final code
     - Step 0, which loads D without raising EOC
   * - 30, 31
     - 1
     - 0
     - Final code
     - Steps 1 and 2 of the first conversion: the top plates track the
       inputs
   * - 32
     - 0
     - 0
     - Final code
     - Step 3: the first input is sampled
   * - 42
     - 0
     - 0
     - Final code
     - Step 0: the first result is loaded and EOC is raised

The search tests even codes only. The final TRIM0 = 1 places the applied
code half way between the last code kept and the next one up, so on the
schematic the residual offset lies within ±h and carries no mean offset of
half a step. On the extracted core it does not: the residual is several h
with a negative mean, and without mismatch the code found leaves more
offset than code 64 at every corner (section 6.3).
The calibration takes 30 clocks from the release of RST_N to the start of
the first conversion's sampling, 26 more than a start with CAL low: 2.6 us
in fast mode and 26 us in slow mode. It ends after exactly 18 decisions, and
a register upset that leaves no bit under test ends it too, so the converter
cannot remain in calibration.

Throughout the calibration EOC is low, D holds the 0 that the reset gave it,
the DAC register holds the preset code, and CMPCLK pulses only for the 18
decisions. A reset during the search stops it, and the next release with CAL
high starts a whole calibration. With CAL low the trim holds code 64 from
the reset on, SHORT stays low, and the converter starts as in section 5.3,
with its first step 0 at the third edge, the first input sampled at the
sixth and the first EOC at the 16th.

The sequencer testbench follows the calibration edge by edge: the two
sampling clocks, the clock with SE and SHORT low, the four settling clocks, the
18 decisions, the code after each
bit against a reference search of the same decisions, EOC and D held, the
final odd code, a reset in mid-search and CAL changed while converting. It
sweeps the offset across and beyond the trim range without noise, scripts
one wrong decision in each bit so that only a majority gives the expected
code, and runs 100 searches with seeded comparator noise of 0.36 mV rms
against h = 0.5 mV, of which at most 5 may end more than two codes from the
noise-free result. Its count of clocks from the release to the first
conversion's sampling is the calibration time of section 6.3. At tt in fast
mode the co-simulated held-input run of the adc bench calibrates after each
release on the converter's transistors. It checks that SHORT rises once and
falls before the first step 0, that the comparator decides 18 times while
the top plates are shorted and SE is low, and that the final code is odd.

The calibration input bench runs the sequence up to the last decision on
the extracted sampling switches, arrays and comparator core, with the
differential input held at zero, +VDD and -VDD from the start. The
sequencer's own output cells drive the switches, the arrays, CMPCLK and
SHORT, and the bench's search takes the decisions and sets the trim code in
place of its registers. In the CI run on d2b5a98 (2026-12-26) a full-scale
input left 0.012 mV at the first decision at ss_cold and below 0.0001 mV at
tt and ff_hot, against h of 0.34, 0.42 and 0.51 mV there, and each corner
found the same code with each of the three inputs, 67 at tt and ss_cold
and 65 at ff_hot. The rows calibration_input_settled (at most 0.2 mV) and
calibration_input_code (no change of code) hold this at every corner.

.. figure:: calibration_timing.png
   :width: 600px

   Power-up with CAL high at tt in fast mode: SE, SHORT, CMPCLK and EOC,
   the trim code and the differential top plate over the calibration and the
   first conversion, against the rising edges after the release of RST_N
   (held-input adc run, sequencer registers co-simulated), CI run on f44baaf,
   2026-12-25, drawn by doc/plots/timing.py.

5.5 Sequencer implementation
----------------------------

The sequencer is taken through the PDK's stock OpenROAD flow (platform
sky130hd) by logic/flow.sh, from the SystemVerilog to a routed layout. The
flow places, repairs and times at the slow (ss, 1.60 V, -40 C) and fast (ff,
1.95 V, 100 C) Liberty corners of sky130_fd_sc_hd, which bound the supply
range, with a derate of 5% on early and late paths. Both clocks are
constrained, as physically exclusive groups behind the clock mux. The
outputs to the arrays must settle within 4 ns of the clock, CMPCLK must rise
within 2 ns of the falling edge, and CMP may arrive up to 25 ns after it in
fast mode. The clocks carry 0.5 ns of uncertainty for jitter, and D and EOC
are timed into 20 fF each with 10 ns of each period left to the reader's
wiring and setup. The table gives the figures of the flow bench in the CI run on
d2b5a98, 2026-12-26.

===========================================  =======  ===========  ====
Figure                                       Value    Limit        Unit
===========================================  =======  ===========  ====
Worst setup slack, slow corner, routed       0.447    at least 0   ns
Worst hold slack, fast corner, routed        0.118    at least 0   ns
Derate applied, early and late               5        at least 5   %
Routing violations after detailed routing    0        0
Flow run time                                166      (wall)       s
===========================================  =======  ===========  ====

The setup figure is the CMPCLK output at the slow corner and the hold figure
the reset synchroniser at the fast corner. The transistor netlist that the
converter benches simulate is synthesised separately for the tt corner by
the project's own Yosys script, and is not the routed netlist of the flow.

6 Electrical characteristics
============================

6.1 Corners
-----------

The figures are given at the three sign-off corners below.

=========  =======  ======  ============  ========
Corner     Devices  VDD     Temperature   Passives
=========  =======  ======  ============  ========
tt         tt       1.80 V  27 C          typical
ss_cold    ss       1.71 V  -40 C         high
ff_hot     ff       1.89 V  85 C          low
=========  =======  ======  ============  ========

In the tables of this datasheet the Netlist column says what was simulated.
Extracted means the block from its extracted layout. Schematic means the
block's netlist without its wiring. Mixed means the extracted switches,
arrays and comparator core together with the sequencer's netlist and the
estimated wires between the blocks. RTL means the sequencer's SystemVerilog
in Icarus. Where a figure names both modes, it is the worse of the two. A
stretch limit is given in parentheses after the binding one.

In the tables of sections 6.2 and 6.3, Typ is the figure at tt, and Min and
Max are the lowest and the highest of the figures at tt, ss_cold and ff_hot.
The At column names the corners that give Min and Max, in that order.

The figures name the CI run that made them, d2b5a98 where no other run is
named. The CI run on 284d245
(2026-12-26), after the block decks and the co-simulated adc runs moved to
ngspice's KLU solver and the offset bench to one stopped transient, gave the
same figures to the digits printed here but for five: the offset sigma at
ss_cold is 2.49 mV (2.50), the fractional code error at ff_hot in slow mode
0.056 LSB (0.055), the residue at ss_cold 0.0376 LSB (0.0374), the SNDR at
ss_cold 61.15 dB (61.14), and the calibration-input bench at tt found code 65
with each of its three inputs (67), a search whose votes sit within
microvolts of the trip point. Its held-input codes, power, decision times,
order and first-decision figures and calibration bench figures are those of
d2b5a98.

The CI run on 6e5a623 (2026-12-27), after the model bench's block runs went
at once (the weight run in three records, the ramp run in one record a
level, the ramps' slope set from a full scale of 0.92 VDD), the noise
estimate's bisection to gear at reltol 1e-4 and the block decks to trtol 14,
moved these of the figures printed here: top plates against the model
0.068 LSB at ff_hot in slow mode (0.069), 0.060 LSB at ff_hot in fast mode
(0.058), 0.051 LSB at ss_cold (0.050); noise at trim code 0 0.210 mV at
ss_cold (0.212) and 0.264 mV at tt (0.265), at code 127 0.203 mV at ss_cold
(0.204); first decision 0.004 mV at ff_hot (0.001) and 0.001 mV at ss_cold
(0.003); residual offset 1.69, 1.38 and 0.87 mV² at tt, ss_cold and ff_hot
(1.64, 1.43, 1.02); trim range 18.75 mV at ss_cold (18.87); residue 0.0371
LSB at ss_cold (0.0374) and 0.0361 LSB at ff_hot (0.0353); DNL 0.187 LSB at
ff_hot (0.188); INL 0.136 LSB at tt (0.135) and 0.148 LSB at ss_cold
(0.154); the calibration-input bench found code 67 at tt with each input.
The model's parameters in section 9 moved in their last printed digits, for
example the MSB step of the residue fit at ff_hot 0.116 LSB (0.112) and the
MSB settling at ss_cold 19.4 ns (19.7). Held-input codes, power, decision
times, SNDR and order figures are as printed; the planted trim_sign fault
gave a trim range of -60.35 mV (-60.23 in the run on 284d245).

The CI run on d7951b2 (2026-12-27), after the residue run moved to the
trapezoidal rule, the power run to one measured conversion and the noise
estimate's read runs to a 0.05 ns step, gave the figures of sections 6.2,
6.3, 7.1, 7.3 and 8.1, which name it. The figures of the other sections were
not compared with it one by one. Its row figures there (the sampling
switch's rows, SNDR, DNL and INL) are those printed with the changes listed
above.

6.2 Converter
-------------

The table gives the whole-converter figures of the CI run on d7951b2,
2026-12-27 (adc bench, eight held inputs through 1 kOhm, and order bench). The top-plate
figures compare the transistors with the model of section 9 on the same bit
path, in LSB of the mean unit weight.

==========================================  =====  =====  =====  ===============  =============  =========  =======
Figure                                      Min    Typ    Max    At               Limit          Unit       Netlist
==========================================  =====  =====  =====  ===============  =============  =========  =======
Code error after fit, both modes            0.172  0.439  0.571  ff_hot, ss_cold  at most 1      LSB        mixed
Fitted gain, fast mode                      1.070  1.085  1.105  ss_cold, ff_hot                 code/code  mixed
Lowest top-plate voltage, both modes        0.059  0.100  0.141  ff_hot, ss_cold  above -0.3     V          mixed
Highest top-plate voltage, both modes       1.679  1.731  1.791  ss_cold, ff_hot  below VDD+0.3  V          mixed
Top plates against the model, both modes    0.048  0.048  0.068  tt, ff_hot       at most 0.1    LSB        mixed
Sine top plates against the model, fast            0.201         tt alone         at most 0.25   LSB        mixed
Fractional code error, both modes           0.023  0.023  0.056  tt, ff_hot       at most 0.25   LSB        mixed
Code error after fit, order bench, fast            0.540         ss_cold alone    at most 1      LSB        mixed
==========================================  =====  =====  =====  ===============  =============  =========  =======

At ss_cold the fractional code error is 0.037 LSB. The sine points are
converted at tt alone, and the order bench at ss_cold alone (section 7.5).
Every figure is within its limit at every corner in both modes. The largest
code error of the adc bench, 0.571 LSB, is at ss_cold in fast mode, on the
input at the centre of code 674. At ff_hot the top plates differ from the
model by 0.068 LSB in slow mode and 0.060 LSB in fast mode.

6.3 Comparator
--------------

The comparator figures below come from the CI run on d7951b2, 2026-12-27,
on the extracted core at trim code 64, or at the code that the row names.
At trim codes 0 and 127 the input is placed 1 mV either side of that code's
own trip point. The noise is an estimate from .noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. The
preamplifier noise is integrated over its measured window, and the latch and
RS noise is referred to the input through the preamplifier gain at the latch
trip point. That gain is the change of the output difference between two
runs whose inputs are 1 mV apart, read at the latch trip instant of the
first.

============================================  =====  =====  =====  ===============  =============  ======  ===================  =========
Figure                                        Min    Typ    Max    At               Limit          Unit    Bench                Netlist
============================================  =====  =====  =====  ===============  =============  ======  ===================  =========
Offset sigma before trim, 30 samples, fast    2.47   2.47   2.54   tt, ff_hot       at most 4 (2)  mV      comparator_offset    extracted
Input-referred noise, fast                    0.215  0.268  0.344  ss_cold, ff_hot  at most 1.0    mV rms  comparator_noise     extracted
Preamplifier gain at the latch trip point     6.61   7.56   8.95   ff_hot, ss_cold                 V/V     comparator_noise     extracted
Decision time at 1 mV, fast                   7.57   10.51  18.07  ff_hot, ss_cold  at most 20     ns      comparator_decision  extracted
Decision time at 1 mV, slow tail alone        16.83  24.32  42.21  ff_hot, ss_cold  at most 50     ns      comparator_decision  extracted
Output changes in precharge, both modes       0      0      0      every corner     0                      comparator_decision  extracted
Input-referred noise, fast, trim code 0       0.210  0.264  0.339  ss_cold, ff_hot  at most 1.0    mV rms  comparator_noise     extracted
Input-referred noise, fast, trim code 127     0.203  0.266  0.351  ss_cold, ff_hot  at most 1.0    mV rms  comparator_noise     extracted
Preamplifier gain at the trip, trim code 0    6.72   7.58   8.86   ff_hot, ss_cold                 V/V     comparator_noise     extracted
Preamplifier gain at the trip, trim code 127  6.57   7.63   9.39   ff_hot, ss_cold                 V/V     comparator_noise     extracted
Decision time at 1 mV, fast, trim code 0      7.72   10.75  18.29  ff_hot, ss_cold  at most 20     ns      comparator_decision  extracted
Decision time at 1 mV, fast, trim code 127    7.02   9.81   17.27  ff_hot, ss_cold  at most 20     ns      comparator_decision  extracted
Output changes in precharge, codes 0 and 127  0      0      0      every corner     0                      comparator_decision  extracted
First decision against a running search       0.001  0.003  0.004  ss_cold, ff_hot  at most 0.75   mV      first_decision       extracted
============================================  =====  =====  =====  ===============  =============  ======  ===================  =========

Every figure of the table meets its binding limit. The offset sigma misses
its stretch limit of 2 mV at every corner (section 11). The first decision
is measured in fast mode at trim code 64 (section 7.5).

The offset calibration of section 5.4 is measured by the calibration bench
on the comparator core, whose search applies the .noise estimate of each
corner and sample as seeded input noise, and by the sequencer testbench. The
search deck lists its devices in the order of the noise estimate's deck, so
that both draw the same mismatch for a sample. The table gives its figures
from the CI run on d7951b2, 2026-12-27, where each of the 90 runs gave a
value, so each mean square is over 30 samples. The nominal run of each
corner gives the trim range.

============================================  ======  ======  ======  ======  =============  ======  ===========  =========
Figure                                        Min     Typ     Max     At      Limit          Unit    Bench        Netlist
============================================  ======  ======  ======  ======  =============  ======  ===========  =========
Residual offset after trim, mean square       0.87    1.69    1.69    ff, tt  at most 0.25   mV²     calibration  extracted
Trim range, smaller of the two sides          18.75   23.44   27.19   ss, ff  at least 13.2  mV      calibration  extracted
Calibration time, release to first sampling           30                      at most 32     clocks  logic        RTL
============================================  ======  ======  ======  ======  =============  ======  ===========  =========

The residual misses its limit at every corner, which is an open item
(section 11): 1.18, 1.30 and 0.93 mV rms at ss_cold, tt and ff_hot, with
means of -1.02, -1.18 and -0.73 mV. The trim groups' sources are reset in
every precharge, and on the extracted core bits 2 to 6 step the trip point
monotonically, but bits 1 and 0 move it by far less than their weight, and
bit 0 lowers it, so the search ends on a step of bit 2 and the centring half
step of TRIM0 is missing (pecsar design failures, section 9). Without
mismatch the search ends at code 67 at tt and ss_cold and at code 65 at
ff_hot, and leaves -0.25, -0.34 and -0.66 mV, where code 64 leaves -0.41,
-0.18 and -0.53 mV. The half step h of the nominal core is 0.34, 0.42 and
0.51 mV at ss_cold, tt and ff_hot.

The residual offset is the trip point left at the final code, squared and
averaged over 30 fixed-seed mismatch samples, so its limit of 0.25 mV² is
0.5 mV rms with the mean included. The trim range is the shift of the trip
point from code 64 to code 0 and to code 127, the smaller of the two. Its
limit is 4 sigma of an untrimmed offset of 3.3 mV sigma (pecsar
architecture, section 8.4). The calibration time counts the rising edges
from the release of RST_N to the start of the first conversion's sampling in
the Icarus simulation of the RTL, where no corner applies. The offset sigma
above is the untrimmed figure, measured with the trim at code 64.

6.4 Sampling switch
-------------------

Each input is sampled through an nfet_01v8 (W 7, L 0.2) whose gate is lifted
to the input plus VDD by a 0.3 pF MIM boot capacitor while SE is high. The
gate is discharged through a thick-oxide nfet_g5v0d10v5 cascode, because the
gate reaches VIN + VDD and no 1.8 V device there stays within 1.95 V at
turn-off above mid-range inputs. At turn-on the boot capacitor's bottom plate
is held at ground for about 1.6 ns (tt) while the gate is lifted to VDD, and
is released only then, so that no node of the switch starts below ground.
SE and SEB each carry about 25 fF inside the cell, which slows the
sequencer's edges enough to keep the boost devices within their rating, and
a 1 x 1 um MIM capacitor holds the node between XM5 and XM12, which floats
in hold, against the kick of the SE fall.

Every 1.8 V device of the switch must stay within 1.95 V on VGS, VDS, VGD,
VBS and VBD, the thick-oxide cascode within its 5.5 V gate rating, and no
junction may be forward biased by more than 0.3 V, the PDK's limit for an
nfet (SKY130 PDK documentation, device details). The PDK allows a pfet 0.1 V,
which XM2 and XM4 exceed at turn-on (section 11). The switch_stress bench turns the switch on
and off at both ends of the input range and at six levels between, with
every device's nodes saved at a 10 ps step. It also runs at ss, 1.89 V and
-40 C, where the boosted gate is highest.

The sampling-switch figures below come from the CI run on d2b5a98, 2026-12-26
(sample_switch and switch_stress benches, extracted switch, with its SE and SEB
driver cells from their netlists). The leakage is run at ff_hot alone, where
it is worst.

===============================================  ======  =======  ======  ============  ====
Figure                                           tt      ss_cold  ff_hot  Limit         Unit
===============================================  ======  =======  ======  ============  ====
Highest on-resistance, input 0.1 to 1.7 V        211     197      224                   Ohm
On-resistance change, input 0.1 to 1.7 V         57.9    63.1     57.9    at most 100   Ohm
Same, at 1.71 V, worst of -40 C and 85 C         84.0    86.6     88.8    at most 100   Ohm
Tracking time constant, 1 kOhm source            10.59   13.32    8.57                  ns
Off leakage, input at 0 V, top plate at 0.9 V                     49.7    at most 280   pA
Highest voltage on a 1.8 V device                1.846   1.802    1.939   at most 1.95  V
Same, at ss, 1.89 V and -40 C                            1.946            at most 1.95  V
Highest voltage on the thick-oxide cascode       3.36    3.25     3.44    at most 5.5   V
Same, at ss, 1.89 V and -40 C                            3.50             at most 5.5   V
Largest junction forward bias                    0.218   0.202    0.234   at most 0.3   V
Same, at ss, 1.89 V and -40 C                            0.226            at most 0.3   V
Gate within 0.5 V of the input after SE falls    0.57    0.77     0.52                  ns
===============================================  ======  =======  ======  ============  ====

The highest 1.8 V figure is XM7's gate to drain at turn-off at the bottom of
the range at ff_hot and at the crossing, and XM3 or XM5 drain to source at
tt and ss_cold. The largest forward bias is XM2's VDD terminal above its
well at ff_hot and XM4's GATE terminal above its well at the other corners,
both at turn-on, past the PDK's 0.1 V for a pfet (section 11). The turn-off
time is the worse of the bottom and the top of the range.

7 Conversion and residue results
================================

7.1 Held-input conversions
--------------------------

The adc bench converts eight held differential inputs on the whole
converter, each placed at the centre of a code of the ideal transfer from
code 62 to code 961. The drawn arrays' top-plate attenuation (section 9.2)
spreads them to codes 24 to 999 at tt in fast mode, about 2% to 97% of the
range. The sequencer's registers and logic are co-simulated in Icarus
through d_cosim, and every cell that drives or reads an analog block stays a
transistor netlist. The table gives the codes and the errors after a best-fit gain and
offset of the CI run on d7951b2, 2026-12-27, in fast mode. The fast-mode run
at tt has CAL high and calibrates after each release of RST_N, to code 65,
and every other run has CAL low. Slow mode gave the same codes at ff_hot.
At tt it gave 336 for the input at the centre of code 350 (error -0.40 LSB),
and at ss_cold 992 for the input at the centre of code 961 (error -0.17 LSB).

=================  ====  ======  =======  ======  ======  ======
Input at centre     tt           ss_cold          ff_hot
-----------------  ------------  ---------------  --------------
of code            Code  Error   Code     Error   Code    Error
=================  ====  ======  =======  ======  ======  ======
62                 24    -0.19   31       +0.13   15      +0.14
189                162   +0.07   167      +0.27   155     -0.17
350                337   +0.44   339      +0.04   333     -0.05
511                511   -0.19   511      -0.20   511     +0.08
512                512   -0.27   512      -0.27   512     -0.03
674                688   +0.02   685      -0.57   691     -0.01
835                863   +0.39   858      +0.20   869     +0.12
961                999   -0.27   993      +0.40   1008    -0.09
Fitted offset            -43.06           -35.46          -53.64
=================  ====  ======  =======  ======  ======  ======

Errors are in LSB, and the worst error and the fitted gain are given in
section 6.2. The fitted line is code = gain × centre + offset. It passes
close to mid-scale, and with a gain above 1 its offset at code 0 is
negative. Both mid-scale inputs convert to their own codes at every corner
in both modes.

.. figure:: adc_transfer.png
   :width: 600px

   Held-input codes and their error after the gain and offset fit at each
   corner and mode (filled fast, open slow), CI run on 262fe3a, 2026-12-24,
   with the switches and arrays on their netlists and the held inputs at the
   centres of ideal codes 31 to 993.

7.2 Top plates and fractional codes
-----------------------------------

The adc bench reads the differential top-plate voltage at each of the 80
decisions of the held inputs and compares it with the model's prediction on
the bit path that the transistors took (section 9). The worst difference is
0.069 LSB, at ff_hot in slow mode, against the limit of 0.1 LSB, and 0.058
LSB at ff_hot in fast mode. At tt and ss_cold it is at most 0.050 LSB.
At tt in fast mode a second co-simulated run samples eight points of the
model's -0.5 dBFS near-Nyquist sine (384.4 kHz), where the tracking lag alone
is 7.6 LSB, and its sampled top plates differ from the model's by at most
0.201 LSB. The residue left after the last decision, divided by the mean
unit weight, extends each held code to a fractional code. Its worst error
after a best-fit gain and offset is 0.055 LSB (ff_hot, slow mode), against
0.172 LSB for the whole codes of the same run, which mostly measures
quantisation. All figures are from the CI run on d2b5a98, 2026-12-26.

7.3 Top-plate residue
---------------------

The residue bench steps the bottom plates along the ideal SAR path of the
same eight codes with the switches, both arrays, their drivers and the
comparator core. It reads the differential top-plate voltage before bits 7
to 0 and fits sampling gain, attenuation and offset. The run integrates by
the trapezoidal rule, whose residues at tt and on two mismatch samples stayed
within 0.011 mV of gear at reltol 1e-4. The table gives its figures from the
CI run on d7951b2, 2026-12-27 (fast mode, mixed netlist).

=========================================  ======  =======  ======  ============  ====
Figure                                     tt      ss_cold  ff_hot  Limit         Unit
=========================================  ======  =======  ======  ============  ====
Worst residue error                        0.0334  0.0351   0.0376  at most 0.25  LSB
Worst of 30 mismatch samples               0.125                    at most 0.25  LSB
=========================================  ======  =======  ======  ============  ====

The 30 fixed-seed samples at tt vary the switches, the arrays and the
comparator together. The fitted gain of the held-input conversions is close
to the inverse of the top-plate attenuation at each corner (section 9.2).

7.4 Held inputs with every transistor
-------------------------------------

``make conversions`` converts the eight held inputs with every transistor
of the sequencer at the three corners in both modes, six ngspice runs at
once outside CI, with CAL low. Its last run was made on the files of
974b796 on 2026-12-25, on the comparator core before its input short was
widened, with the switches, arrays and comparator extracted;
each run took 3,786 to 4,769 s of ngspice CPU time (ff_hot fast to ss_cold
slow). Every held-input row was met in all six runs. The target itself
exited with status 2, because ``signoff sim`` judged the sine row, which only
the run at tt in fast mode makes, in all six runs and found it not measured
in five (pecsar design failures, section 9).

==================================  ======  ======  =======  =======  ======  ======  =============  =========
Figure                              tt              ss_cold           ff_hot          Limit          Unit
----------------------------------  --------------  ----------------  --------------  -------------  ---------
Mode                                fast    slow    fast     slow     fast    slow
==================================  ======  ======  =======  =======  ======  ======  =============  =========
Code error after fit                0.688   0.812   0.892    0.926    0.827   0.827   at most 1      LSB
Fitted gain                         1.084   1.083   1.069    1.069    1.102   1.102                  code/code
Lowest top-plate voltage            0.100   0.100   0.141    0.141    0.059   0.059   above -0.3     V
Highest top-plate voltage           1.733   1.733   1.663    1.663    1.783   1.784   below VDD+0.3  V
Model against transistors, codes    1       1       1        1        1       1       at most 1      LSB
Top plates against the model        0.053   0.053   0.049    0.046    0.064   0.068   at most 0.1    LSB
Fractional code error               0.015   0.015   0.035    0.035    0.018   0.043   at most 0.25   LSB
Supply power, held conversions      56.3    5.53    55.2     4.91     66.6    7.49    at most 150    uW
==================================  ======  ======  =======  =======  ======  ======  =============  =========

The codes equal those of the co-simulated adc runs of the CI run on
f44baaf at five of the six corners and modes. At ss_cold in fast mode the
inputs at the centres of codes 511 and 512 gave 511, where the co-simulated
run gave 512; at tt the two modes gave 999 and 998 for the input at the
centre of code 961, in both runs. The
sine points of the same make run, at tt in fast mode with the sequencer
co-simulated, missed the model's top plates by 0.200 LSB at most (limit
0.25 LSB). The supply power is taken over the seven conversions after the
first, which convert the held inputs from code 162 up, so it differs from
CI's power run over one conversion of code 336 (section 8.1); the split by
block is in section 8.2.

The run before it, on b18ad7a on 2026-12-24, simulated the switches and
arrays from their netlists, before they were drawn, and gave code errors of
0.385 to 0.468 LSB and 45.4 uW at tt in fast mode.

7.5 Conversion order and the first decision
-------------------------------------------

A conversion's first decision tests bit 9 on the sampled input, with no
redundancy behind it, after two sampling clocks with the comparator in
precharge. The order bench converts held inputs on the whole converter at
ss_cold in fast mode with CAL low, in two runs released once each: the
centres of codes 45, 965, 190, 830 and 330, and then 690, 511, 512, +VDD and
-VDD, so that each code beside mid-scale follows a code near full scale.
The inputs come through 1 kOhm each and move a quarter clock after each step
0, as in the adc bench. The table gives its codes from the CI run on
d2b5a98, 2026-12-26.

=================  ======  ======
Input              Code    Error
=================  ======  ======
Centre of 45       12      -0.28
Centre of 965      997     +0.11
Centre of 190      168     +0.54
Centre of 830      852     -0.41
Centre of 330      317     -0.29
Centre of 690      703     +0.42
Centre of 511      511     -0.01
Centre of 512      512     -0.08
+VDD               1023
-VDD               0
=================  ======  ======

Errors are in LSB after a best-fit gain and offset of the eight centres
(gain 1.070, offset -35.88), and the worst is 0.540 LSB against the limit
of 1 LSB. The full-scale inputs are left out of the fit.

The first decision bench drives the extracted comparator core's inputs, each
a MIM capacitor of the array's size behind 1 kOhm, through the steps of a
conversion: a conversion of the centre of code 45 or 965 along its ideal
search path, the return to the preset code, two sampling clocks with the
comparator in precharge, and the next conversion's first decision. The trip
point of that decision is found by bisection, one such pair of conversions
a trial, and compared with the trip point inside a running search, one
decision after the other. The row takes the larger difference against a
limit of 0.75 mV, a quarter LSB at the top plates at 1.71 V. Its figures in
the CI run on d2b5a98, 2026-12-26, at trim code 64 in fast mode:

=====================================  ======  =======  ======  =============  ====
Trip point                             tt      ss_cold  ff_hot  Limit          Unit
=====================================  ======  =======  ======  =============  ====
First decision after code 45           -0.356  -0.181   -0.503                 mV
First decision after code 965          -0.356  -0.181   -0.503                 mV
Inside a running search                -0.353  -0.178   -0.504                 mV
Larger difference                      0.003   0.003    0.001   at most 0.75   mV
=====================================  ======  =======  ======  =============  ====

The trim groups' source resets hold every group's sources at VSS through
each precharge, so a first decision starts from the state of any other
decision. The bench runs in fast mode only, and slow mode was not measured
with it.

8 Power
=======

8.1 Supply power in CI
----------------------

The supply power is measured on VDD at tt in fast mode, with the whole
converter as transistors, over one conversion of the input at the centre of
code 350 (code 336) after one warm-up conversion. The bench's clock and
control buffers have a separate supply and the input driver is excluded, so
VDD carries the converter alone. The table gives the figures of the CI run
on d7951b2, 2026-12-27.

=================================================  ======  =======  ======  ===========  ====  ===================  =========
Figure                                             tt      ss_cold  ff_hot  Limit        Unit  Bench                Netlist
=================================================  ======  =======  ======  ===========  ====  ===================  =========
Total supply power, fast mode                      71.9                     at most 150  uW    adc                  mixed
Comparator energy per decision at 1 mV, fast mode  2.28    1.67     3.00                 pJ    comparator_decision  extracted
Comparator energy per decision at 1 mV, slow mode  2.15    1.55     2.97                 pJ    comparator_decision  extracted
=================================================  ======  =======  ======  ===========  ====  ===================  =========

The total includes the array switching, the comparator, the drivers, the
sampling switches and the sequencer. Two measured conversions gave 71.86
and 71.83 uW in the CI run on d2b5a98, so one is measured. The run meters
each block's supply too, and in the CI run on d7951b2 it put 33.79 uW in the
arrays and their drivers, 17.31 uW in the comparator, 19.83 uW in the
sequencer and 0.93 uW in the sampling switches. The power run has CAL low.
Over the eight held inputs with every transistor (section 7.4), with the
switches and arrays on their netlists, the converter drew 45.4 uW, and the
first release gave 45.2 uW over its own eight held inputs. The shares
of the code converted and of the extracted wiring in these differences have
not been separated. CI measures no power in slow mode or at ss_cold and
ff_hot, because those runs co-simulate the sequencer's registers, which draw
nothing from VDD.

8.2 Power by block
------------------

Each block of the converter draws VDD through its own 0 V source in the
every-transistor runs (pecsar/adc_bench.py, metered_top), and the bench fails
when the blocks differ from the total by more than 1%. The arrays include
their bottom-plate drivers, and the sequencer includes its clock mux and the
drivers of the array controls, SE, SEB, CMPCLK, SHORT and TRIM. All runs
have CAL low.

The first table splits the power of the ``make conversions`` run on the
files of 974b796, 2026-12-25 (section 7.4), over the seven conversions after
the first of the held inputs, at every corner in both modes. Fast mode
converts at 769.2 kS/s and slow mode at 76.92 kS/s. The figure of merit is
Walden's, P / (2^ENOB fs), with the ENOB of the model's SNDR at the same
corner in fast mode from the CI run on f44baaf (60.97, 61.12 and 60.75 dB at
tt, ss_cold and ff_hot); the model gives no slow-mode SNDR, so slow mode has
the energy per conversion only.

================================  =======  =======  =======  =======  =======  =======  =======
Block                             tt                ss_cold           ff_hot            Unit
--------------------------------  ----------------  ----------------  ----------------  -------
Mode                              fast     slow     fast     slow     fast     slow
================================  =======  =======  =======  =======  =======  =======  =======
Arrays and their drivers          20.9     2.10     27.5     2.25     19.9     2.54     uW
Sampling switches                 0.93     0.09     0.81     0.08     1.36     0.40     uW
Comparator                        14.8     1.37     9.78     0.89     20.8     2.06     uW
Sequencer                         19.7     1.97     17.1     1.69     24.5     2.48     uW
Total                             56.3     5.53     55.2     4.91     66.6     7.49     uW
Energy per conversion             73.2     71.9     71.7     63.9     86.6     97.4     pJ
Walden figure of merit            80                77                97                fJ/step
================================  =======  =======  =======  =======  =======  =======  =======

In fast mode the arrays take 30 to 50% of the power, the sequencer 31 to
37%, the comparator 18 to 31% and the sampling switches under 2%. Slow mode
takes about a tenth of the power at the same energy per conversion, within
13%. At ss_cold the arrays draw more than at tt although the supply is
lower; the cause was not looked into.

CI's every-transistor power run split its two measured conversions at code
336 at tt in fast mode in the CI run on d2b5a98, 2026-12-26:

========================  ==========  =====
Block                     tt, fast    Unit
========================  ==========  =====
Arrays and their drivers  33.79       uW
Sampling switches         0.93        uW
Comparator                17.31       uW
Sequencer                 19.82       uW
Total                     71.85       uW
========================  ==========  =====

The arrays draw 12.9 uW more over code 336 than over the held inputs of the
make run at tt in fast mode, which was made on the core before its input
short was widened and before its source resets, and the comparator 2.5 uW
more; how much of the difference the codes converted make was not
separated.

9 Model of errors and noise
===========================

9.1 Model
---------

Records too long for a transistor run (SNDR, DNL, INL) come from a Python
model of the converter, whose parameters are measured by block runs at the
same corner in the same bench. The model bench runs the following all at
once, one ngspice a run, with the comparator core, the sampling switches and
the arrays from their extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Run
     - What it measures
   * - Weights
     - The converter's own top plates, arrays, switches and comparator (in
       precharge), driven by the stand-in sequencer of the residue bench.
       Each group of each array is toggled alone from the preset code, and
       the differential top-plate step read at the decision instant is that
       group's nominal weight; the MSB is toggled in both arrays together.
       The same run, in two further records that start from their own
       operating point, samples input levels from -0.95 to +0.95 VDD for the
       sampling gain and offset, moves each to its nearest code and reads
       what is left for the input-referred residue e(v), reads the plates'
       nonlinear charge h(x) from the sampled levels against the residue,
       and times the MSB move for the DAC settling constant
   * - Units
     - 200 separate cap_mim_m3_1 units (w = l = 1.5 um) with the PDK's
       mismatch switched on in their own deck, read at 1 MHz. The PDK carries
       a mismatch coefficient for the unit, so no published coefficient is
       used. A zero sigma stops the bench
   * - Ramps
     - The same converter with each input ramped through five levels in
       both directions, one run a level, in fast mode, at the slope of a
       -0.5 dBFS near-Nyquist sine at 45 degrees for a full scale of
       0.92 VDD (the weight runs of the three corners put the model's full
       scale at 0.906 to 0.935 VDD). The sampled top plate against the held
       one at the same level gives the lag, and less the tracking lag it
       gives the hold delay d(v) after the SE fall, fitted as a quadratic in
       the input
   * - Switch
     - The sampling switch's on-resistance at 0.1 to 1.7 V (the
       sample_switch deck)
   * - Offset, noise
     - The comparator's own offset by bisection (the comparator_offset deck,
       no mismatch) and its .noise estimate (the comparator_noise bench)

Each decision compares v = v_s - m - h(v_s - m) + h(v_s) with the comparator
offset, where v_s is the sampled value, m = sum_k (b_k - p_k) w_k the move of
the bottom plates, b the tested code, p the preset code and w_k the sum of the
two arrays' weights of group k. The sampled value is
g (v_p - v_n) + o + e(v) - h(g (v_p - v_n)), where each side is taken
(tau(v) + d(v)) dv/dt behind its input with tau(v) = (1 kOhm + Ron(v)) Ctop,
plus kT/C noise of sqrt(2kT/Ctop). The residue e(v) is a cubic with a
constant term, fitted by least squares together with a step on every read
whose code clears the preset MSB; the step is added to the MSB weight. The
plate charge h(x) has x^2 and x^3 terms. Each
decision also sees the unsettled part of the last move, e^(-t/tau_DAC), and
the comparator noise. Capacitor mismatch draws each group of n units with a
relative sigma of sigma_unit/sqrt(n), the attenuation following the array's
total.

The SNDR is taken from a coherent sine of 2047 cycles in 4096 conversions
(384.4 kHz in fast mode) at -0.5 dBFS, with noise and mismatch, for each of
200 fixed-seed arrays. The figure of the sndr row is the 1st percentile over
the arrays, so that 99% of the arrays meet it. DNL and INL come from the code
density of a slow ramp of 32 conversions a code without noise, with the two
end codes left out and INL taken from the end-point line. Their row figures
are the 99th percentile of each array's worst code over the 200 arrays.

The adc bench runs the weight and offset runs at its own corner and mode,
predicts the eight held codes without noise or mismatch, and prints the
worst difference from the transistor codes. It also predicts the top-plate
voltage before each of the 80 decisions of the held inputs on the bit path
that the transistors took, and at tt in fast mode the sampled top plates of
eight points of the near-Nyquist sine with the tracking lag and hold delay,
and prints the worst differences in LSB.

9.2 Measured parameters
-----------------------

The table gives the parameters that the model bench measured in the CI run
on d2b5a98, 2026-12-26 (fast mode, comparator core at trim code 64,
switches and arrays extracted).

==============================================  ======  =======  ======  ======
Parameter                                       tt      ss_cold  ff_hot  Unit
==============================================  ======  =======  ======  ======
MSB weight, both arrays                         472.2   478.8    463.8   LSB
MSB step of the residue fit, in that weight     0.130   0.154    0.112   LSB
Top-plate attenuation, P array                  0.922   0.935    0.906
Top-plate capacitance, each side                6.05    7.44     4.87    pF
Unit capacitance                                5.446   6.792    4.305   fF
Unit capacitor sigma                            0.293   0.277    0.311   %
Sampling gain                                   1.0003  1.0003   1.0004
Sampling offset                                 0.004   0.004    0.002   mV
Residue fit, worst misfit                       0.031   0.029    0.037   mV
Plate charge at the top of the range            0.182   0.200    0.184   LSB
Hold delay after the SE fall, mid-range         2.02    2.51     1.56    ns
Hold delay fit, worst misfit                    0.120   0.125    0.123   ns
Comparator offset, no mismatch                  -0.337  -0.190   -0.513  mV
Comparator noise, .noise estimate               0.267   0.215    0.345   mV rms
kT/C noise, differential                        0.037   0.029    0.045   mV rms
MSB settling to 0.25 LSB                        14.8    19.7     11.5    ns
DAC settling constant                           1.97    2.61     1.52    ns
Switch resistance change, 0.1 to 1.7 V          57.9    63.1     57.9    Ohm
==============================================  ======  =======  ======  ======

Weights are in LSB of 2·VDD/1024 at the corner's supply. The residue's part
from mismatch of the switches, arrays and comparator is left out of the
model. The residue bench puts it at 0.126 LSB, the worst of 30 samples at tt
(section 7.3).

9.3 Results
-----------

The table gives the model's figures and its agreement with the transistors
in the CI run on d2b5a98, 2026-12-26.

==============================================  ======  =======  ======  ================  ====  =====
Figure                                          tt      ss_cold  ff_hot  Limit             Unit  Bench
==============================================  ======  =======  ======  ================  ====  =====
SNDR, fast mode, 1st percentile of 200 arrays   61.05   61.14    60.84   at least 55 (58)  dB    model
SNDR, fast mode, median of 200 arrays           61.13   61.22    60.95                     dB    model
SNDR, no noise, no mismatch                     61.46   61.48    61.49                     dB    model
DNL, 99th percentile of 200 arrays              0.187   0.187    0.188   at most 0.7       LSB   model
INL, 99th percentile of 200 arrays              0.135   0.154    0.153   at most 1.0       LSB   model
Model against transistors, held inputs          1       1        0       at most 1         LSB   adc
Top plates against the model, both modes        0.048   0.050    0.069   at most 0.1       LSB   adc
==============================================  ======  =======  ======  ================  ====  =====

The code agreement holds at every corner in both modes. In every run the
input at the centre of code 511 converts to 511 on the transistors and in
the model, and its fractional code is 511.48 to 511.50 (section 7.2). The
transistors give one code more than the model for the input at the centre
of code 835 at tt in slow mode (863 against 862), of code 350 at tt in fast
mode (337 against 336) and of code 961 at ss_cold in fast mode (993
against 992), and no other input differs. The ideal converter gives
61.46 dB at -0.5 dBFS. At tt and ss_cold noise, mismatch and distortion
together cost at most about 0.4 dB, and at ff_hot 0.65 dB. Without noise or
mismatch the model gives 61.46 to 61.49 dB at the three corners.

The planted fault that swaps the controls of groups 5 and 6 in the array
netlist moved the model's DNL to 32.1 LSB at every corner in the CI run on
3c6b0dc, 2026-12-25, and the DNL limit caught it.

.. figure:: model_dnl_inl.png
   :width: 600px

   DNL and INL of the first array, and the 99th percentile of each code over
   200 arrays, at ff_hot in fast mode (model), CI run on 262fe3a, 2026-12-24,
   with the switches and arrays on their netlists.

.. figure:: model_spectrum.png
   :width: 600px

   Spectrum of the first array's -0.5 dBFS sine at 384.4 kHz, ff_hot, fast
   mode (model), CI run on 262fe3a, 2026-12-24, with the switches and arrays
   on their netlists.

10 Layout
=========

The comparator core, the sampling switch and the array are drawn, each by a
short gdstk script that places its devices and draws its wires explicitly:
layout/comparator.py, layout/sample_switch.py and layout/cdac.py. The scripts
share one module of SKY130 layers, design rules and drawing helpers (a box, a
via, a via stack, an implant and a label), layout/rules.py, and none holds a
router. Each block has a configuration of its own (signoff/comparator.toml,
signoff/sample_switch.toml, signoff/cdac.toml) that runs DRC in KLayout and
Magic, LVS in netgen and a capacitance-only extraction, and holds the block
alone to its rows. The converter's benches (signoff/pecsar.toml) run on the
three extractions. The sequencer is placed and routed by the OpenROAD flow
(section 5.5), and its transistor netlist is simulated as a schematic. The
converter has no top-level layout: the wires between the blocks are
estimates in cells/pecsar_adc.spice for a floorplan with the two arrays
mirrored about the comparator axis and their top-plate buses facing it.

The figures of this section come from the CI run on d2b5a98, 2026-12-26
(``signoff run`` on the three block configurations), on the layouts as
committed with this section. The sampling switch and the array gave the same
figures in the CI run on f44baaf, 2026-12-25.

10.1 Comparator core
--------------------

The preamplifier input pair is common centroid, ABBA over BAAB with a dummy
at each end. The latch injection pair sits on the axis between dummies and
is mirrored rather than interleaved, and the two halves of the core are
mirrored about that axis, so that both preamplifier outputs see the same
wiring. Each cross-coupled latch net runs on its own row in one half and on
its partner's row in the other, swapping at the axis, so that both see the
clock wires alike. The trim array stands above the input pair. The array on
PREN is drawn in one half and mirrored into the other as the array on PREP,
and the input short and its inverter stand at the left end of the service
rows. The short's nfet, one finger 12 um wide, sets the height of the
service nfet row. The source resets of the trim groups stand in two p-type
pockets of the array's well, those of bits 6 to 3 between the switches and
the fingers and those of bits 2 to 0 between the small switches and the
single fingers. Each reset's drain lies on its group's existing source
strap, so the resets add 0.1 to 0.4 fF of wiring to a source node. A bridge
of well in each half keeps the small switches within reach of an n-tap.

===========================================  ==========================
Figure                                       Value
===========================================  ==========================
Size                                         17.56 x 68.44 um
Area                                         1201.8 um^2
DRC errors, KLayout and Magic                0
LVS, netgen                                  match, 145 devices
Extracted transistors                        189
Extracted wiring capacitance                 306.6 fF, no resistors
Decision time at 1 mV, fast, tt              10.52 ns
Decision time at 1 mV, fast, ss_cold         18.07 ns
Decision time at 1 mV, fast, ff_hot          7.57 ns
===========================================  ==========================

The planted missing contact (one via1 cut left out on a latch gate) was
caught by LVS in the same run. The core before the trim, 17.56 x 32.74 um with 127.9 fF of
wiring, gave 12.10 ns at ss_cold in the CI run on 3c6b0dc, 2026-12-25, and
the drawing before it, 22.26 x 38.26 um with 155.2 fF, gave 12.61 ns in the
CI run on 0b73a25, 2026-12-24.

.. figure:: comparator_layout.png
   :width: 450px

   Comparator core as drawn by layout/comparator.py (make layout-png).

10.2 Sampling switch
--------------------

The 23 devices of the switch stand in two rows under the 12 x 12 um boot
capacitor, whose bottom plate BOTTOM and top plate BOOT reach their devices
directly. GATE and BOOT run on tracks of their own, away from OUT, which
leaves the cell at its lower left on a short met1 column. The thick-oxide
cascode XM8 has its own hvi region with the PDK's thick-oxide spacing. The
five small capacitors (CLAMP, LATE, SE, SEB and KICK) share one VSS plate
under the VSS rail, and the KICK capacitor's strap stands beside the SEB
capacitor's rather than the SE capacitor's.

===========================================  ==========================
Figure                                       Value
===========================================  ==========================
Size                                         24.37 x 39.01 um
Area                                         950.4 um^2
DRC errors, KLayout and Magic                0
LVS, netgen                                  match, 23 devices
Extracted wiring capacitance                 86.7 fF, no resistors
Highest 1.8 V device voltage, three corners  1.938 V (ff_hot)
Same at ss, 1.89 V, -40 C                    1.945 V
Highest thick-oxide terminal voltage         3.502 V (ss, 1.89 V, -40 C)
Largest junction forward bias                0.234 V (ff_hot)
Resistance change over 0.1 to 1.7 V          62.8 Ohm (ss_cold)
Same at 1.71 V, -40 and 85 C                 88.4 Ohm (ff_hot, 85 C)
Off leakage, ff_hot                          49.7 pA
===========================================  ==========================

.. figure:: sample_switch_layout.png
   :width: 350px

   Sampling switch as drawn by layout/sample_switch.py (make layout-png).

10.3 Array
----------

One array is drawn and placed twice in the converter. Its 1,024 units (the
ten binary groups and the dummy unit DUM) fill a 32 x 32 core inside a full
ring of 132 dummy units whose plates are both on VSS. Every binary group of
two or more units has its centroid at the array centre in both axes; group 0
and DUM, one unit each, sit half a pitch from it. Each unit's bottom plate is
its own met3 plate, and the top plate is a met4 strip over each column,
joined by a bus beyond the north ring that faces the comparator. The
bottom-plate tracks run in met1 in the channels between the columns, under a
met4 VSS shield, and reach buses along the south edge, where the ten drivers
stand in a row. No bottom-plate or digital line runs under or beside the
top-plate strips.

===========================================  ==========================
Figure                                       Value
===========================================  ==========================
Size                                         176.10 x 121.60 um
Area                                         21,414 um^2
DRC errors, KLayout and Magic                0
LVS, netgen                                  match, 1,044 devices
Extracted wiring capacitance                 1,526.7 fF, no resistors
Of which TOP to VSS                          350 fF
Systematic DNL of the nominal group weights  0.012 (tt), 0.010 (ss_cold), 0.015 LSB (ff_hot)
Binary share of the top plate, 50 fF load    0.935 (tt), 0.947 (ss_cold), 0.920 (ff_hot)
===========================================  ==========================

The weights are read by an AC run on the extraction with each bottom plate
driven in turn and the top plate loaded by 50 fF for the comparator and the
wire to it (cdac_weights bench). The TOP to VSS capacitance is mostly the
side coupling of the top plates to the met4 shield beside them; it sets the
attenuation of section 9.2. Two planted faults were caught in the same run:
the top-plate via3 of one group 9 unit left out (LVS), and the channel
shields of the right half of the array left out, so that the bottom-plate
tracks there run unshielded beside the top-plate strips (weight_dnl).

.. figure:: cdac_layout.png
   :width: 500px

   Array as drawn by layout/cdac.py (make layout-png): drivers at the bottom,
   top-plate bus at the top.

10.4 Converter area
-------------------

The table adds up the blocks of one converter. Without a top-level layout it
leaves out the wiring between the blocks and any space between them.

===========================================  =========  =========
Block                                        Count      Area, um^2
===========================================  =========  =========
Array                                        2          42,828
Sampling switch                              2          1,901
Comparator core                              1          1,202
Sequencer, routed die at 40% utilisation     1          5,874
Sum                                                     51,805
===========================================  =========  =========

The sequencer's cells cover 2,541 um^2 of its 76.64 x 76.64 um die (flow
bench, CI run on f44baaf, 2026-12-25).

10.5 What the extraction moved
------------------------------

The table compares the figures of the CI run on 3c6b0dc, 2026-12-25 (run C),
which this datasheet gave before the offset trim, with those of the CI run
on 0b73a25, 2026-12-24 (run A), and gives beside them the figures of the CI
run on 55613ed, 2026-12-25 (run D), and those of the CI run on f44baaf,
2026-12-25 (run E), the last on the core before its input short was widened. Run A simulated the comparator core from
the extraction of its earlier drawing and the sampling switches and the
arrays from their netlists with estimated wire loads, with the held inputs
at the centres of ideal codes 31 to 993. The table lists each figure of
sections 6 to 10 whose worst value over the three corners moved by more than
one step of its last digit from run A to run C, once where two tables give
it. The worst value is the highest of the three, or the lowest for the
top-plate voltage at the bottom of the range, the preamplifier gain, the
fitted offset, the MSB weight, the attenuation and the SNDR, or the largest
in magnitude for the comparator offset. The held-input codes of section 7.1
are left out, because the inputs moved.

=======  ================================================  =======  =======  ========  =======  ========  =======  ========  =========
Section  Figure                                            Run A    Run C    A to C    Run D    C to D    Run E    D to E    Unit
=======  ================================================  =======  =======  ========  =======  ========  =======  ========  =========
6.2      Code error after fit, both modes                  0.468    0.509    +0.041    1.030    +0.521    0.926    -0.104    LSB
6.2      Fitted gain, fast mode                            1.033    1.090    +0.057    1.102    +0.012    1.102    0.000     code/code
6.2      Lowest top-plate voltage, both modes              -0.007   0.058    +0.065    0.059    +0.001    0.059    0.000     V
6.2      Highest top-plate voltage, both modes             1.951    1.791    -0.160    1.783    -0.008    1.783    0.000     V
6.2      Top plates against the model, both modes          0.037    0.048    +0.011    2.611    +2.563    0.074    -2.537    LSB
6.2      Sine top plates against the model, fast           0.150    0.173    +0.023    0.203    +0.030    0.200    -0.003    LSB
6.2      Fractional code error, both modes                 0.060    0.033    -0.027    0.535    +0.502    0.044    -0.491    LSB
6.3      Offset sigma before trim, 30 samples, fast        3.30     2.95     -0.35     2.04     -0.91     2.56     +0.52     mV
6.3      Input-referred noise, fast                        0.350    0.357    +0.007    0.395    +0.038    0.380    -0.015    mV rms
6.3      Preamplifier gain at the latch trip point         5.36     7.39     +2.03     5.62     -1.77     5.90     +0.28     V/V
6.3      Decision time at 1 mV, fast                       12.60    12.11    -0.49     16.26    +4.15     16.40    +0.14     ns
6.3      Decision time at 1 mV, slow tail alone            37.39    35.69    -1.70     42.24    +6.55     42.66    +0.42     ns
6.4      Highest on-resistance, input 0.1 to 1.7 V         222      224      +2        224      0         224      0         Ohm
6.4      On-resistance change, input 0.1 to 1.7 V          61.5     63.1     +1.6      63.1     0.0       63.1     0.0       Ohm
6.4      Same, at 1.71 V, worst of -40 C and 85 C          87.9     88.8     +0.9      88.8     0.0       88.8     0.0       Ohm
6.4      Tracking time constant, 1 kOhm source             12.42    13.32    +0.90     13.32    0.00      13.32    0.00      ns
6.4      Off leakage, ff_hot                               48.7     49.7     +1.0      49.7     0.0       49.7     0.0       pA
6.4      Highest 1.8 V device voltage, ss, 1.89 V, -40 C   1.942    1.946    +0.004    1.946    0.000     1.946    0.000     V
6.4      Largest junction forward bias                     0.218    0.234    +0.016    0.234    0.000     0.234    0.000     V
6.4      Same, at ss, 1.89 V and -40 C                     0.214    0.226    +0.012    0.226    0.000     0.226    0.000     V
6.4      Gate within 0.5 V of the input after SE falls     0.54     0.77     +0.23     0.77     0.00      0.77     0.00      ns
7.1      Fitted offset, fast mode                          -17.05   -45.78   -28.73    -51.60   -5.82     -52.07   -0.47     LSB
7.3      Worst residue error                               0.0245   0.0203   -0.0042   0.0545   +0.0342   0.0364   -0.0181   LSB
7.3      Worst of 30 mismatch samples                      0.109    0.088    -0.021    0.124    +0.036    0.127    +0.003    LSB
8.1      Total supply power, fast mode, tt                 54.8     60.4     +5.6      68.7     +8.3      69.6     +0.9      uW
8.1      Comparator energy per decision, fast mode         1.86     1.78     -0.08     2.78     +1.00     2.79     +0.01     pJ
8.1      Comparator energy per decision, slow mode         1.78     1.70     -0.08     2.74     +1.04     2.75     +0.01     pJ
9.2      MSB weight, both arrays                           496.2    470.2    -26.0     465.5    -4.7      464.7    -0.8      LSB
9.2      MSB step of the residue fit, in that weight       0.110    0.092    -0.018    0.342    +0.250    0.145    -0.197    LSB
9.2      Top-plate attenuation, P array                    0.969    0.918    -0.051    0.909    -0.009    0.908    -0.001
9.2      Top-plate capacitance, each side                  7.10     7.36     +0.26     7.42     +0.06     7.43     +0.01     pF
9.2      Sampling offset                                   0.014    0.004    -0.010    0.004    0.000     0.004    0.000     mV
9.2      Plate charge at the top of the range              0.117    0.114    -0.003    0.184    +0.070    0.190    +0.006    LSB
9.2      Hold delay after the SE fall, mid-range           2.30     2.53     +0.23     2.51     -0.02     2.51     0.00      ns
9.2      Hold delay fit, worst misfit                      0.119    0.125    +0.006    0.126    +0.001    0.126    0.000     ns
9.2      Comparator offset, no mismatch                    0.103    -0.571   -0.674    -0.513   +0.058    -0.483   +0.030    mV
9.2      kT/C noise, differential                          0.047    0.045    -0.002    0.045    0.000     0.045    0.000     mV rms
9.2      MSB settling to 0.25 LSB                          17.4     20.1     +2.7      19.6     -0.5      19.6     0.0       ns
9.2      DAC settling constant                             2.29     2.66     +0.37     2.59     -0.07     2.59     0.00      ns
9.3      SNDR, fast mode, 1st percentile of 200 arrays     60.86    60.82    -0.04     60.03    -0.79     60.75    +0.72     dB
9.3      SNDR, fast mode, median of 200 arrays             60.97    60.93    -0.04     60.19    -0.74     60.85    +0.66     dB
9.3      INL, 99th percentile of 200 arrays                0.133    0.125    -0.008    0.448    +0.323    0.152    -0.296    LSB
10.1     Comparator core area                              851.7    575.0    -276.7    991.1    +416.1    1061.3   +70.2     um^2
10.1     Comparator extracted wiring capacitance           155.2    127.9    -27.3     276.0    +148.1    283.2    +7.2      fF
10.1     Decision time at 1 mV, fast, block alone          12.61    12.10    -0.51     16.28    +4.18     16.44    +0.16     ns
=======  ================================================  =======  =======  ========  =======  ========  =======  ========  =========

Run C differs from run A in three ways at once: the switches and the arrays
are extracted, the held inputs moved to the centres of ideal codes 62 to 961
for the drawn arrays' attenuation, and the comparator core was redrawn
(17.56 x 32.74 um, against 22.26 x 38.26 um). The comparator figures of
sections 6.3, 8.1, 9.2 and 10.1 come from benches of the core alone and move with
the redraw. The code and top-plate-voltage figures (code error, fitted
offset, top-plate voltages and their agreement with the model, fractional
code error, residue error) move with the inputs. The figures that follow the
attenuation are the attenuation itself; the top-plate capacitance, 0.26 pF
higher; the fitted gain, within 0.001 of the inverse of the attenuation at
each corner; the MSB weight, 512 times the attenuation within 0.1 LSB; the
supply power, about 10% higher, in which the shares of the extracted wiring
and of the code converted (338 against 346) have not been separated; and the
SNDR, 0.04 dB lower at the 1st percentile and the median, while the SNDR
without noise or mismatch moved by at most 0.03 dB at any corner. The switch
figures of section 6.4 and the hold delay and DAC settling of section 9.2
move with the extracted switches and arrays.

Run D differs from run C in the comparator core and the sequencer. The core
gained the trim array and the input short, its slow tail XMT1 was widened
from 0.75 to 1.1 um, and it was redrawn at 17.56 x 56.44 um. The sequencer
gained the calibration, which the held-input run at tt in fast mode applies.
The switches, the arrays and the held inputs are those of run C, and the
switch figures of section 6.4 did not move. The core's wiring capacitance
rose by 148.1 fF, its decision times in fast mode by about a third and those
of the slow tail by about a fifth, and its energy per decision by 1.00 pJ at
ff_hot. The figures at ff_hot moved most. Besides those of the table, the
worst misfit of the residue fit there rose from 0.025 to 0.739 mV, the DNL
from 0.187 to 0.406 LSB and the model's difference from the transistors'
codes from 1 to 3 codes (slow mode), and the SNDR without noise or mismatch
fell from 61.48 to 60.79 dB. The cause of the misses at ff_hot is given
with run E below.

Run E differs from run D in the comparator's input short, the calibration
sequence, the estimate of the comparator's gain and the converter decks'
solver. The short (XMWN, XMWP) is on standard-Vt devices, an nfet and a pfet
of 4/0.3, in place of lvt devices, an nfet of 1/0.15 and a pfet of 1/0.35,
and the core's service rows grew taller, to 17.56 x 60.44 um. The lvt pair
leaked 1.5 nA at ff_hot with the plates 1.5 V apart, which drained the held
top plates by 0.55 mV a microsecond in slow mode, and that was the cause of
the misses of run D at ff_hot. The sequencer holds SHORT high for four
clocks before the first decision of the search in place of one, so the
calibration takes 30 clocks in place of 27. The noise bench reads the
preamplifier gain at the latch trip as the change of the output difference
between two runs 1 mV apart at the trip instant, where it took the output
over the input of one run, and the calibration bench uses the same estimate.
The converter decks run on ngspice's default sparse solver in place of KLU.
The switches, the arrays and the held inputs are those of run D, and the
switch figures of section 6.4 did not move.

In run E the converter figures at ff_hot are within their limits. Besides
those of the table, the worst misfit of the residue fit there fell from
0.739 to 0.035 mV, the DNL from 0.406 to 0.187 LSB and the model's
difference from the transistors' codes from 3 codes to 1, and the SNDR
without noise or mismatch rose from 60.79 to 61.49 dB. With the new gain
estimate the noise at trim code 127 is 0.391 mV rms at ff_hot, against 1.762
mV rms, and the preamplifier gain there 5.71, against 1.10. All 90
calibration runs gave a value, against 61 in run D. The worst code error,
0.926 LSB, is now at ss_cold, where run D gave 0.801 LSB, and the untrimmed
offset sigma rose at every corner, to 2.56 mV at ff_hot.

11 Open items
=============

The items below are open after the CI run on d7951b2, 2026-12-27.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Item
     - State
   * - Residual offset after the calibration
     - Mean squares of 1.69, 1.38 and 0.87 mV² at tt, ss_cold and ff_hot
       in the CI run on d7951b2 against the limit of 0.25 mV² (section 6.3). On the extracted core
       bits 2 to 6 step the trip point monotonically, but bits 1 and 0 move
       it by far less than their weight, and bit 0 lowers it, so the search
       ends on a step of bit 2 (pecsar design failures, section 9)
   * - Comparator offset, stretch limit of 2 mV
     - Missed at every corner, at 2.54 mV (ff_hot), 2.49 mV (ss_cold) and
       2.47 mV (tt). The stretch limit gates nothing and holds the untrimmed
       offset. The start-up calibration of section 5.4 trims the offset in
       use to the residual given in section 6.3
   * - Power outside tt fast mode
     - Not measured in CI, because those runs co-simulate the sequencer's
       registers. The make conversions run on the files of 974b796 measured
       every corner and mode, split by block (section 8.2); it is not
       repeated by CI
   * - Comparator device ratings
     - The core exceeds 1.95 V at tt as well as at ff_hot. On the extracted
       core the latch nodes XP and XN rise above VDD at the clock edge, which
       puts 2.01 V at tt, 2.09 V at ff_hot in fast mode and 2.06 V in slow
       mode across the latch nfets (XMIN, XMIP, XMNP, XMNN), and 1.91 V at
       ss_cold. The same edge forward-biases the latch pfets on XP and XN by
       0.20 to 0.21 V at every corner (comparator_decision runs of signoff
       sim on the files of a88fc65, 2026-12-26, every device's terminals read
       from the saved nodes). The trim groups' source resets and the wider
       slow tail came later, and their terminals have not been read. The
       comparator has no stress limit yet
   * - Junction rating of the pfets
     - The PDK's device details allow a pfet 0.1 V of forward bias on its
       body junction, where the switch_stress bench holds every junction of
       the sampling switch to 0.3 V (section 2). The switch's pfets exceed
       0.1 V at turn-on: XM2 (its VDD terminal above its well, BOOT) by 0.18
       to 0.23 V and XM4 (GATE above BOOT) by 0.20 to 0.23 V over the three
       corners and the crossing ss, 1.89 V, -40 C, and the largest forward
       bias that the bench prints, 0.234 V at ff_hot, is XM2's. Its nfets
       stay below 0.1 V (switch_stress runs of signoff sim on the files of
       3a09390, 2026-12-26, read device by device). The comparator's latch
       pfets exceed 0.1 V as well (item above)
   * - Top-plate move at ss_cold in slow mode
     - Seen once with every transistor (section 7.4) and not reproduced;
       cause not found
   * - Top-level layout
     - Not drawn. The blocks are extracted, and the wires between them are
       estimated loads in cells/pecsar_adc.spice
