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
preamplifier gain. A sequencer in sky130_fd_sc_hd sets the steps, holds the
SAR register and drives the arrays.

The block diagram shows one conversion path.

::

   VINP ─[bootstrapped switch]─┬─ TOPP ─┐        ┌────────────── comparator core ──────────────┐
                               │        ├────────┤ P-type dynamic preamp → Song N-latch → RS   ├── CMP
   VINN ─[bootstrapped switch]─┼─ TOPN ─┘        └───────────── CMPCLK, SPD ───────────────────┘
                               │                                  ▲                              │
                   two binary MIM arrays                          │                              ▼
                   (512C ... 1C + dummy per side)          ┌──────┴────────────────────────────────┐
                   bottom-plate inverters ◄─ DACP/DACN ────┤ sequencer (SystemVerilog, sky130 hd)  ├── D[9:0], EOC
                                             SE, SEB ──────┤ CLK_FAST, CLK_SLOW, SPD, RST_N        │
                                                           └───────────────────────────────────────┘

The comparator core, the sampling switches and the arrays are drawn, and the
converter is simulated on their extracted layouts (section 8). The sequencer
is a netlist of kit cells, and the wires between the blocks are estimated
loads.

2 Pins
======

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
Ctot/(Ctot + Cp) that is given in section 5.2. One LSB of the ideal transfer
is 2·VDD/1024 (3.34 mV at 1.71 V). The clock that SPD does not select may run
or be held low.

3 Timing
========

3.1 Clocks and steps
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

3.2 EOC and D
-------------

D and EOC change together, one flip-flop delay after the rising edge that
starts step 0. EOC stays high for that step, and D holds its value for the
13 steps up to the next load, so D can be taken at the falling edge of EOC.
The result on D belongs to the input sampled 10 clocks earlier, at the start
of step 3.

3.3 Reset
---------

While RST_N is low, SE, CMPCLK and EOC are low, D is 0 and the DAC register
holds the preset code. The release of RST_N passes two synchroniser
flip-flops. The third rising edge after the release is a step 0 that loads D
without raising EOC. The first EOC follows at the 16th rising edge and
publishes the first complete conversion. A step counter forced to a value
outside the cycle returns to step 0 at the next edge, and a clock glitch
therefore costs at most two conversions.

The sequencer testbench in Icarus, on the PDK's Verilog models, checks
these sequences (reset in mid-conversion, counter values 13 to 15, slow mode
selected in reset). In the CI run on 262fe3a, 2026-12-24 it made 415 checks
with 0 failures and 0 unknown outputs after reset. Each run of the adc bench
also resets the converter in mid-conversion and then reads its eight
conversions with each EOC at its scheduled edge.

3.4 Sequencer implementation
----------------------------

The sequencer is taken through the PDK's stock OpenROAD flow (platform
sky130hd) by logic/flow.sh, from the SystemVerilog to a routed layout. The
flow places, repairs and times at the slow (ss, 1.60 V, -40 C) and fast (ff,
1.95 V, 100 C) Liberty corners of sky130_fd_sc_hd, which bound the supply
range, with a derate of 5% on early and late paths. Both clocks are
constrained, as physically exclusive groups behind the clock mux. The
outputs to the arrays must settle within 4 ns of the clock, CMPCLK must rise
within 2 ns of the falling edge, and CMP may arrive up to 25 ns after it in
fast mode. The table gives the figures of the flow bench in the CI run on
262fe3a, 2026-12-24.

===========================================  =======  ===========  ====
Figure                                       Value    Limit        Unit
===========================================  =======  ===========  ====
Worst setup slack, slow corner, routed       0.478    at least 0   ns
Worst hold slack, fast corner, routed        0.124    at least 0   ns
Derate applied, early and late               5        at least 5   %
Routing violations after detailed routing    0        0
Flow run time                                166      (wall)       s
===========================================  =======  ===========  ====

The setup figure is the CMPCLK output at the slow corner and the hold figure
the reset synchroniser at the fast corner. The transistor netlist that the
converter benches simulate is synthesised separately for the tt corner by
the project's own Yosys script, and is not the routed netlist of the flow.

4 Electrical characteristics
============================

4.1 Corners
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
estimated wires between the blocks. Where a figure names both modes, it is the worse of the two. A
stretch limit is given in parentheses after the binding one.

4.2 Converter
-------------

The table gives the whole-converter figures of the CI run on 262fe3a, 2026-12-24 (adc bench, eight
held inputs through 1 kOhm). The top-plate figures compare the transistors
with the model of section 7 on the same bit path, in LSB of the mean unit
weight.

========================================  ======  =======  ======  =============  =========  =======
Figure                                    tt      ss_cold  ff_hot  Limit          Unit       Netlist
========================================  ======  =======  ======  =============  =========  =======
Code error after fit, both modes          0.468   0.385    0.402   at most 1      LSB        mixed
Fitted gain, fast mode                    1.027   1.021    1.033                  code/code  mixed
Lowest top-plate voltage, both modes      0.038   0.082    -0.007  above -0.3     V          mixed
Highest top-plate voltage, both modes     1.896   1.757    1.951   below VDD+0.3  V          mixed
Top plates against the model, both modes  0.014   0.012    0.037   at most 0.1    LSB        mixed
Sine top plates against the model, fast   0.150                    at most 0.25   LSB        mixed
Fractional code error, both modes         0.019   0.022    0.060   at most 0.25   LSB        mixed
========================================  ======  =======  ======  =============  =========  =======

4.3 Comparator
--------------

The comparator figures below come from the CI run on 262fe3a, 2026-12-24, on the
extracted core. The noise is an estimate from .noise, because ngspice has
no periodic noise analysis and its devices are silent in transient. The
preamplifier noise is integrated over its measured window, and the latch and
RS noise is referred to the input through the preamplifier gain at the latch
trip point.

==============================================  ======  =======  ======  =============  ======  ===================  =========
Figure                                          tt      ss_cold  ff_hot  Limit          Unit    Bench                Netlist
==============================================  ======  =======  ======  =============  ======  ===================  =========
Offset sigma before trim, 30 samples, fast      3.21    3.30     3.19    at most 4 (2)  mV      comparator_offset    extracted
Input-referred noise, fast                      0.282   0.258    0.350   at most 1.0    mV rms  comparator_noise     extracted
Preamplifier gain at the latch trip point       5.74    6.11     5.36                   V/V     comparator_noise     extracted
Decision time at 1 mV, fast                     7.38    12.60    5.41    at most 20     ns      comparator_decision  extracted
Decision time at 1 mV, slow tail alone          20.99   37.39    14.32   at most 50     ns      comparator_decision  extracted
Output changes in precharge, both modes         0       0        0       0                      comparator_decision  extracted
==============================================  ======  =======  ======  =============  ======  ===================  =========

4.4 Sampling switch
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
junction may be forward biased by more than 0.3 V (SKY130 PDK
documentation, device details). The switch_stress bench turns the switch on
and off at both ends of the input range and at six levels between, with
every device's nodes saved at a 10 ps step. It also runs at ss, 1.89 V and
-40 C, where the boosted gate is highest.

The sampling-switch figures below come from the CI run on 262fe3a, 2026-12-24
(sample_switch and switch_stress benches, schematic). The leakage is run at
ff_hot alone, where it is worst.

===============================================  ======  =======  ======  ============  ====
Figure                                           tt      ss_cold  ff_hot  Limit         Unit
===============================================  ======  =======  ======  ============  ====
Highest on-resistance, input 0.1 to 1.7 V        209     194      222                   Ohm
On-resistance change, input 0.1 to 1.7 V         56.4    61.5     57.2    at most 100   Ohm
Same, at 1.71 V, worst of -40 C and 85 C         82.6    85.6     87.9    at most 100   Ohm
Tracking time constant, 1 kOhm source            9.97    12.42    8.12                  ns
Off leakage, input at 0 V, top plate at 0.9 V                     48.7    at most 280   pA
Highest voltage on a 1.8 V device                1.861   1.863    1.938   at most 1.95  V
Same, at ss, 1.89 V and -40 C                            1.942            at most 1.95  V
Highest voltage on the thick-oxide cascode       3.36    3.26     3.45    at most 5.5   V
Same, at ss, 1.89 V and -40 C                            3.51             at most 5.5   V
Largest junction forward bias                    0.202   0.194    0.218   at most 0.3   V
Same, at ss, 1.89 V and -40 C                            0.214            at most 0.3   V
Gate within 0.5 V of the input after SE falls    0.39    0.54     0.34                  ns
===============================================  ======  =======  ======  ============  ====

The highest 1.8 V figure is XM7's gate to drain at turn-off at the bottom of
the range at ff_hot and at the crossing, and XM3 or XM5 drain to source at
tt and ss_cold. The turn-off time is the worse of the bottom and the top of
the range.

5 Conversion and residue results
================================

5.1 Held-input conversions
--------------------------

The adc bench converts eight held differential inputs, each placed at the
centre of a code of the ideal transfer from about 3% to 97% of the range, on
the whole converter. The sequencer's registers and logic are co-simulated in
Icarus through d_cosim, and every cell that drives or reads an analog block
stays a transistor netlist. The table gives the codes and the errors after a
best-fit gain and offset of the CI run on 262fe3a, 2026-12-24, in fast mode. Slow mode gave the
same codes at ss_cold and ff_hot, and at tt it gave 181 and 843 for the
inputs at the centres of codes 189 and 835 (errors +0.46 and -0.47 LSB).

=================  ====  ======  =======  ======  ======  ======
Input at centre     tt           ss_cold          ff_hot
-----------------  ------------  ---------------  --------------
of code            Code  Error   Code     Error   Code    Error
=================  ====  ======  =======  ======  ======  ======
31                 18    +0.03   21       +0.04   15      +0.02
189                180   -0.25   182      -0.26   178     -0.24
350                346   +0.39   347      +0.38   345     +0.39
511                511   +0.02   511      +0.02   511     +0.03
512                512   -0.00   512      -0.00   512     -0.00
674                678   -0.39   677      -0.39   679     -0.40
835                844   +0.24   842      +0.25   846     +0.23
993                1006  -0.04   1003     -0.05   1009    -0.03
Fitted offset            -13.87           -10.69          -17.05
=================  ====  ======  =======  ======  ======  ======

Errors are in LSB, and the worst error and the fitted gain are given in
section 4.2. The fitted line is code = gain × centre + offset. It passes
close to mid-scale, where the two inputs convert to 511 and 512 at all three
corners, and with a gain above 1 its offset at code 0 is negative.

.. figure:: adc_transfer.png
   :width: 600px

   Held-input codes and their error after the gain and offset fit at each
   corner and mode (filled fast, open slow), CI run on 262fe3a, 2026-12-24.

5.2 Top plates and fractional codes
-----------------------------------

The adc bench reads the differential top-plate voltage at each of the 80
decisions of the held inputs and compares it with the model's prediction on
the bit path that the transistors took (section 7). The worst difference is
0.037 LSB, at ff_hot in slow mode, and at most 0.014 LSB at tt and ss_cold.
At tt in fast mode a second co-simulated run samples eight points of the
model's -0.5 dBFS near-Nyquist sine (384.4 kHz), where the tracking lag alone
is 7.1 LSB, and its sampled top plates differ from the model's by at most
0.150 LSB. The residue left after the last decision, divided by the mean
unit weight, extends each held code to a fractional code. Its worst error
after a best-fit gain and offset is 0.060 LSB (ff_hot, slow mode), against
the 0.4 LSB of the whole codes, which mostly measure quantisation. All
figures are from the CI run on 262fe3a, 2026-12-24.

5.3 Top-plate residue
---------------------

The residue bench steps the bottom plates along the ideal SAR path of the
same eight codes with the switches, both arrays, their drivers and the
comparator core. It reads the differential top-plate voltage before bits 7
to 0 and fits sampling gain, attenuation and offset. The table gives its
figures from the CI run on 262fe3a, 2026-12-24 (fast mode, mixed netlist).

=========================================  ======  =======  ======  ============  ====
Figure                                     tt      ss_cold  ff_hot  Limit         Unit
=========================================  ======  =======  ======  ============  ====
Worst residue error                        0.0193  0.0245   0.0223  at most 0.25  LSB
Worst of 30 mismatch samples               0.109                    at most 0.25  LSB
=========================================  ======  =======  ======  ============  ====

The 30 fixed-seed samples at tt vary the switches, the arrays and the
comparator together. The fitted gain of the held-input conversions is close
to the inverse of the top-plate attenuation at each corner (section 7.2).

5.4 Held inputs with every transistor
-------------------------------------

``make conversions`` converts the eight held inputs with every transistor
of the sequencer at the three corners in both modes, six ngspice runs at
once outside CI. It was run once, on b18ad7a on 2026-12-24, and each run
took 1,359 to 1,642 s of ngspice CPU time. Fast and slow mode gave the same
codes at ss_cold and ff_hot; at tt, slow mode gave 181 and 843 for the
inputs at the centres of codes 189 and 835, where fast mode gave 180 and
844.

==================================  ======  ======  =======  =======  ======  ======  =============  =========
Figure                              tt              ss_cold           ff_hot          Limit          Unit
----------------------------------  --------------  ----------------  --------------  -------------  ---------
Mode                                fast    slow    fast     slow     fast    slow
==================================  ======  ======  =======  =======  ======  ======  =============  =========
Code error after fit                0.393   0.468   0.385    0.385    0.402   0.402   at most 1      LSB
Fitted gain                         1.027   1.026   1.021    1.021    1.033   1.033                  code/code
Lowest top-plate voltage            0.038   0.038   0.083    -0.205   -0.007  -0.007  above -0.3     V
Highest top-plate voltage           1.896   1.897   1.758    2.007    1.948   1.949   below VDD+0.3  V
Model against transistors, codes    1       0       1        0        1       1       at most 1      LSB
Top plates against the model        0.012   0.013   0.011    0.011    0.017   0.237   at most 0.1    LSB
Fractional code error               0.018   0.019   0.022    0.023    0.020   0.057   at most 0.25   LSB
Supply power                        45.4                                              at most 150    uW
==================================  ======  ======  =======  =======  ======  ======  =============  =========

Two results of this run are failures or open. The top plates missed the
model by 0.237 LSB at ff_hot in slow mode, because the weight run that gave
the model its sampling gain tracked for 200 ns in either mode; it now runs
on the step of its mode, and the co-simulated run at that corner and mode
then gave 0.037 LSB (adc bench run of 2026-12-24 on 262fe3a). At ss_cold in
slow mode both top plates moved by about 0.84 V, in opposite directions, for
the half step of the first decision of the sixth conversion and came back to
their former course at the next edge, which set the lowest and highest
top-plate figures of that run (2.007 V is 3 mV inside its limit) and changed
no code. The same deck run again up to that decision, with the DAC lines and
the comparator output saved, showed no such move, so its cause is not found;
it is listed in section 9.

The supply power with every transistor over the conversions of the eight
held inputs is 45.4 uW at tt in fast mode. CI measures power on a short run
of one warm-up and two measured conversions at code 346 (section 6).

6 Power
=======

The supply power is measured on VDD at tt in fast mode, with the whole
converter as transistors, over two conversions of the input at the centre of
code 350 (code 346) after one warm-up conversion. The bench's clock and
control buffers have a separate supply and the input driver is excluded, so
VDD carries the converter alone. The table gives the figures of the CI run on 262fe3a, 2026-12-24.

=================================================  ======  =======  ======  ===========  ====  ===================  =========
Figure                                             tt      ss_cold  ff_hot  Limit        Unit  Bench                Netlist
=================================================  ======  =======  ======  ===========  ====  ===================  =========
Total supply power, fast mode                      54.8                     at most 150  uW    adc                  mixed
Comparator energy per decision at 1 mV, fast mode  1.34    0.95     1.86                 pJ    comparator_decision  extracted
Comparator energy per decision at 1 mV, slow mode  1.19    0.82     1.78                 pJ    comparator_decision  extracted
=================================================  ======  =======  ======  ===========  ====  ===================  =========

The total includes the array switching, the comparator, the drivers, the
sampling switches and the sequencer. The two measured conversions gave 54.81
and 54.77 uW. Over the eight held inputs with every transistor (section 5.4)
the same converter drew 45.4 uW, and the first release gave 45.2 uW over its
own eight held inputs. The share of the code converted in that difference
has not been separated. Power in
slow mode and at ss_cold and ff_hot is not measured, because those runs
co-simulate the sequencer's registers, which draw nothing from VDD.

7 Model of errors and noise
===========================

7.1 Model
---------

Records too long for a transistor run (SNDR, DNL, INL) come from a Python
model of the converter, whose parameters are measured by block runs at the
same corner in the same bench. The model bench runs the following, with the
comparator core from its extracted layout.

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
       The same run samples input levels from -0.95 to +0.95 VDD for the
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
       both directions, at the slope of the model's sine at 45 degrees, in
       fast mode. The sampled top plate against the held one at the same
       level gives the lag, and less the tracking lag it gives the hold
       delay d(v) after the SE fall, fitted as a quadratic in the input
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

7.2 Measured parameters
-----------------------

The table gives the parameters that the model bench measured in the CI run on 262fe3a, 2026-12-24
(fast mode, comparator extracted, arrays and switches schematic).

==============================================  ======  =======  ======  ======
Parameter                                       tt      ss_cold  ff_hot  Unit
==============================================  ======  =======  ======  ======
MSB weight, both arrays                         499.1   501.3    496.2   LSB
MSB step of the residue fit, in that weight     0.092   0.110    0.088   LSB
Top-plate attenuation, P array                  0.975   0.979    0.969
Top-plate capacitance, each side                5.72    7.10     4.55    pF
Unit capacitance                                5.446   6.792    4.305   fF
Unit capacitor sigma                            0.293   0.277    0.311   %
Sampling gain                                   1.0003  1.0003   1.0004
Sampling offset                                 0.013   0.012    0.014   mV
Residue fit, worst misfit                       0.018   0.016    0.026   mV
Plate charge at the top of the range            0.103   0.117    0.104   LSB
Hold delay after the SE fall, mid-range         1.76    2.30     1.28    ns
Hold delay fit, worst misfit                    0.115   0.119    0.115   ns
Comparator offset, no mismatch                  0.073   0.073    0.103   mV
Comparator noise, .noise estimate               0.282   0.258    0.350   mV rms
kT/C noise, differential                        0.038   0.030    0.047   mV rms
MSB settling to 0.25 LSB                        12.8    17.4     9.6     ns
DAC settling constant                           1.69    2.29     1.27    ns
Switch resistance change, 0.1 to 1.7 V          56.4    61.5     57.2    Ohm
==============================================  ======  =======  ======  ======

Weights are in LSB of 2·VDD/1024 at the corner's supply. The residue's part
from mismatch of the switches, arrays and comparator is left out of the
model. The residue bench puts it at 0.109 LSB, the worst of 30 samples at tt
(section 5.3).

7.3 Results
-----------

The table gives the model's figures and its agreement with the transistors
in the CI run on 262fe3a, 2026-12-24.

==============================================  ======  =======  ======  ================  ====  =====
Figure                                          tt      ss_cold  ff_hot  Limit             Unit  Bench
==============================================  ======  =======  ======  ================  ====  =====
SNDR, fast mode, 1st percentile of 200 arrays   61.04   61.07    60.86   at least 55 (58)  dB    model
SNDR, fast mode, median of 200 arrays           61.12   61.16    60.97                     dB    model
SNDR, no noise, no mismatch                     61.49   61.46    61.47                     dB    model
DNL, 99th percentile of 200 arrays              0.156   0.156    0.187   at most 0.7       LSB   model
INL, 99th percentile of 200 arrays              0.125   0.125    0.133   at most 1.0       LSB   model
Model against transistors, held inputs          1       1        1       at most 1         LSB   adc
Top plates against the model, both modes        0.014   0.012    0.037   at most 0.1       LSB   adc
==============================================  ======  =======  ======  ================  ====  =====

The code agreement holds in both modes. Slow mode agrees exactly at every
corner, and fast mode differs by one code on one or two inputs at each
corner. At tt the inputs at the centres of codes 189 and 835 convert to 180
and 844 on the transistors and to 181 and 843 in the model. Their
fractional codes with every transistor are 181.06 and 843.97 (section 5.4),
so both lie within 0.07 LSB of a code edge, where the top plates agree to
0.014 LSB. The ideal converter gives 61.46 dB at -0.5 dBFS, so noise,
mismatch and distortion together cost about 0.6 dB.

The planted fault that swaps the controls of groups 5 and 6 in the array
netlist moved the model's DNL to 32.1 LSB at every corner in the same run,
and the DNL limit caught it.

.. figure:: model_dnl_inl.png
   :width: 600px

   DNL and INL of the first array, and the 99th percentile of each code over
   200 arrays, at ff_hot in fast mode (model), CI run on 262fe3a, 2026-12-24.

.. figure:: model_spectrum.png
   :width: 600px

   Spectrum of the first array's -0.5 dBFS sine at 384.4 kHz, ff_hot, fast
   mode (model), CI run on 262fe3a, 2026-12-24.

8 Layout
========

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
(section 3.4), and its transistor netlist is simulated as a schematic. The
converter has no top-level layout: the wires between the blocks are
estimates in cells/pecsar_adc.spice for a floorplan with the two arrays
mirrored about the comparator axis and their top-plate buses facing it.

The figures of this section come from ``signoff run`` on the three block
configurations, 2026-12-24, on the layouts as committed with this section.

8.1 Comparator core
-------------------

The preamplifier input pair is common centroid, ABBA over BAAB with a dummy
at each end. The latch injection pair sits on the axis between dummies and
is mirrored rather than interleaved, and the two halves of the core are
mirrored about that axis, so that both preamplifier outputs see the same
wiring. Each cross-coupled latch net runs on its own row in one half and on
its partner's row in the other, swapping at the axis, so that both see the
clock wires alike.

===========================================  ==========================
Figure                                       Value
===========================================  ==========================
Size                                         17.56 x 32.74 um
Area                                         575.0 um^2
DRC errors, KLayout and Magic                0
LVS, netgen                                  match
Extracted wiring capacitance                 127.3 fF, no resistors
Decision time at 1 mV, fast, tt              7.02 ns
Decision time at 1 mV, fast, ss_cold         11.94 ns
Decision time at 1 mV, fast, ff_hot          5.15 ns
===========================================  ==========================

The planted missing contact (one via1 cut left out on a latch gate) was
caught by LVS in the same run. The earlier drawing of the core, 22.26 x
38.26 um with 155.2 fF of wiring, gave 12.61 ns at ss_cold.

.. figure:: comparator_layout.png
   :width: 450px

   Comparator core as drawn by layout/comparator.py (make layout-png).

8.2 Sampling switch
-------------------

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
Size                                         22.53 x 38.01 um
Area                                         856.3 um^2
DRC errors, KLayout and Magic                0
LVS, netgen                                  match, 22 devices
Extracted wiring capacitance                 79.4 fF, no resistors
Highest 1.8 V device voltage, three corners  1.938 V (ff_hot)
Same at ss, 1.89 V, -40 C                    1.945 V
Highest thick-oxide terminal voltage         3.506 V (ss, 1.89 V, -40 C)
Largest junction forward bias                0.227 V (ff_hot)
Resistance change over 0.1 to 1.7 V          62.7 Ohm (ss_cold)
Same at 1.71 V, -40 and 85 C                 87.4 Ohm (ff_hot, 85 C)
Off leakage, ff_hot                          49.7 pA
===========================================  ==========================

.. figure:: sample_switch_layout.png
   :width: 350px

   Sampling switch as drawn by layout/sample_switch.py (make layout-png).

8.3 Array
---------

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
LVS, netgen                                  match
Extracted wiring capacitance                 1,526.7 fF, no resistors
Of which TOP to VSS                          350 fF
Systematic DNL of the nominal group weights  0.012 (tt), 0.010 (ss_cold), 0.015 LSB (ff_hot)
Binary share of the top plate, 50 fF load    0.935 (tt), 0.947 (ss_cold), 0.920 (ff_hot)
===========================================  ==========================

The weights are read by an AC run on the extraction with each bottom plate
driven in turn and the top plate loaded by 50 fF for the comparator and the
wire to it (cdac_weights bench). The TOP to VSS capacitance is mostly the
side coupling of the top plates to the met4 shield beside them; it sets the
attenuation of section 7.2. Two planted faults were caught in the same run:
the top-plate via3 of one group 9 unit left out (LVS), and the channel
shields of the right half of the array left out, so that the bottom-plate
tracks there run unshielded beside the top-plate strips (weight_dnl).

.. figure:: cdac_layout.png
   :width: 500px

   Array as drawn by layout/cdac.py (make layout-png): drivers at the bottom,
   top-plate bus at the top.

8.4 Converter area
------------------

The table adds up the blocks of one converter. Without a top-level layout it
leaves out the wiring between the blocks and any space between them.

===========================================  =========  =========
Block                                        Count      Area, um^2
===========================================  =========  =========
Array                                        2          42,828
Sampling switch                              2          1,713
Comparator core                              1          575
Sequencer, routed die at 40% utilisation     1          3,828
Sum                                                     48,943
===========================================  =========  =========

The sequencer's cells cover 1,697 um^2 of its 61.87 x 61.87 um die.


9 Open items
============

The items below are open after the CI run on 262fe3a, 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Item
     - State
   * - Comparator offset, stretch limit of 2 mV
     - Missed at 3.30 mV (ss_cold). The stretch limit gates nothing. A
       start-up offset calibration is planned (pecsar architecture,
       section 8.4)
   * - Power outside tt fast mode
     - Not measured in CI, because those runs co-simulate the sequencer's
       registers. The make conversions run gives tt fast mode alone
       (section 5.4)
   * - Comparator device ratings
     - At ff_hot the clock edge takes XMIP and XMIN to 2.19 V drain to
       source and forward-biases the drain of the tail reset device XMTD by
       0.45 V (schematic). The comparator has no stress limit yet
   * - Top-plate move at ss_cold in slow mode
     - Seen once with every transistor (section 5.4) and not reproduced;
       cause not found
   * - Top-level layout
     - Not drawn. The blocks are extracted, and the wires between them are
       estimated loads in cells/pecsar_adc.spice
