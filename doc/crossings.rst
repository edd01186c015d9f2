.. ---------------------------------------------------------------------------
.. crossings.rst  block benches at the crossing corners
.. ---------------------------------------------------------------------------

=================
pecsar crossings
=================

1 Corners
=========

The sign-off corners pair slow devices with cold, low supply and high
passives, and fast devices with hot, high supply and low passives. The
specification's ranges also allow the crossings below, and each block's
shortest bench was run there once, outside CI, with ``make crossings``
(configuration crossings/pecsar_crossings.toml, which includes the converter's
sign-off and adds these corners).

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 14 28

   * - Corner
     - Devices
     - VDD
     - Temperature
     - Passives
     - Purpose
   * - ss_cold_1v89
     - ss
     - 1.89 V
     - -40 C
     - high
     - Slow and cold at the high supply
   * - ss_hot_1v71
     - ss
     - 1.71 V
     - 85 C
     - high
     - Slow and hot at the low supply
   * - ff_hot_1v71
     - ff
     - 1.71 V
     - 85 C
     - low
     - Fast and hot at the low supply
   * - ss_cold_rc_low
     - ss
     - 1.71 V
     - -40 C
     - low
     - Slow devices with low passives
   * - ff_hot_rc_high
     - ff
     - 1.89 V
     - 85 C
     - high
     - Fast devices with high passives

2 Results
=========

The run of 2026-12-24 took comparator_decision, comparator_noise,
sample_switch, cdac_step, residue and sequencer_smoke at the five corners
without mismatch, and comparator_offset with its 30 fixed-seed samples at each.
The comparator is simulated from its extracted layout, and the switches,
arrays and sequencer from their netlists. The table gives the worst figure
over the five corners and where it fell. The whole converter (adc) was not
run at the crossings, because each run costs 260 to 1,700 s of CPU and the
blocks' own benches cover the cases below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 28 22

   * - Figure
     - Limit
     - Worst at the crossings
     - Result
   * - Decision time at 1 mV, fast mode
     - at most 20 ns
     - 12.60 ns (ss_cold_rc_low)
     - met
   * - Decision time at 1 mV, slow tail
     - at most 50 ns
     - 37.4 ns (ss_cold_rc_low)
     - met
   * - Output changes in precharge, both modes
     - 0
     - 0 at every corner
     - met
   * - Noise, .noise estimate
     - at most 1.0 mV rms
     - 0.350 mV (ff_hot_rc_high)
     - met
   * - Offset sigma, 30 samples
     - at most 4 mV (stretch 2 mV)
     - 3.30 mV (ss_cold_rc_low), 3.19 to 3.30 mV over the five
     - met, stretch missed as at the sign-off corners
   * - Off switch leakage, input at 0 V
     - at most 280 pA
     - 42.1 pA (ff_hot_rc_high)
     - met
   * - Switch resistance change, 0.1 to 1.7 V
     - at most 100 Ohm
     - 120.7 Ohm (ss_hot_1v71), 113.3 Ohm (ff_hot_1v71), 103.5 Ohm
       (ss_cold_rc_low)
     - missed, mended (section 3)
   * - Top-plate residue
     - at most 0.25 LSB
     - 0.029 LSB (ss_cold_rc_low)
     - met
   * - Array steps and MSB settling
     - binary; settling below the 45 ns of the step budget
     - MSB over bit 2 from 127.8 to 128.5, MSB settled to 0.25 LSB in
       11.0 to 26.0 ns (ff_hot_rc_high)
     - met, after the bench was mended (section 4)
   * - Sequencer smoke test
     - two EOC pulses, no CMPCLK glitch, the expected code
     - as expected at every corner, DAC control delay at most 1.32 ns
       (ss_cold_rc_low)
     - works

3 Switch resistance mended
==========================

The body effect of the sampling switch grows with the input, and at 1.71 V
and 85 C the boosted gate has the least overdrive. The resistance change over
the input then reached 120.7 Ohm at W 5, above the 100 Ohm that the tracking
line of the SNDR budget allows, although the sign-off corners gave at most
81 Ohm. The main switch was widened to W 7.

The sample_switch and residue benches were then run again at the crossings and
at the sign-off corners (runs of 2026-12-24). The following table gives the
figures of the widened switch.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - W 5, worst
     - W 7, worst
     - Limit
   * - Resistance change over the input
     - 120.7 Ohm (ss_hot_1v71)
     - 84.2 Ohm (ff_hot_1v71)
     - at most 100 Ohm
   * - Off switch leakage at ff_hot
     - 42.1 pA
     - 48.7 pA
     - at most 280 pA
   * - Top-plate residue, eight sign-off and crossing corners
     - 0.029 LSB
     - 0.027 LSB (ss_cold_rc_low)
     - at most 0.25 LSB
   * - Tracking time constant, ss_hot_1v71
     - 13.5 ns
     - 12.9 ns
     - at most 21.8 ns

The case is kept in CI as the row switch_resistance_spread_low_supply, which
runs the sample_switch bench at 1.71 V and at -40 and 85 C at each sign-off
corner's process and passives.

4 Array bench mended
====================

In the first crossing run the MSB step of cdac_step was measured from 1.03 V
instead of 1.31 V at ss_cold_rc_low (1.18 V of 1.35 V at ss_cold_1v89),
which put the MSB over bit 2 at 126.4 there. The bench started tracking at the
operating point, where the sampling switch's boot capacitor had never been
charged, so the first window tracked through a weak switch. The bench now
starts every window with 20 ns of hold. It was run again at the crossings on
2026-12-24 and gave the figures in section 2. The array itself did not
change.

