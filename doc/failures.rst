.. ---------------------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ---------------------------------------------------------------------------

=======================
pecsar design failures
=======================

1 Circuits
==========

Each failure below was met in a simulation of the first cut. The cause and
the fix are given briefly, and an open failure says so.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - pecsar_preamp
     - With the first tail (W 1 and 3 at L 1) the tail node sat within 60 mV
       of VDD, so the input pair ran in strong inversion at gm/ID 9 to 11 and
       the gain at the latch trip point was about 7.
     - Both tail parts moved to L 2 (W 0.5 and 1.5), which brought gm/ID to
       17 at ss_cold and the gain at trip to 7.4 to 11.4.
   * - pecsar_comparator
     - After the operating point the RS latch sits metastable (OUT = OUTB =
       0.87 V) and the first decision is about 2 ns slow, because the tail
       node starts discharged.
     - The comparator benches read the second or later decision. In the
       converter the first decisions after power-up belong to the conversion
       that is never published.
   * - pecsar_sample_switch
     - At L 0.15 the main switch leaked 135 pA at ff_hot with the input at
       0 V, half the 280 pA budget.
     - L 0.2, which gives 42 pA and at most 298 Ohm.
   * - pecsar_sample_switch
     - In the usual bootstrap the discharge cascode holds about VIN + Vth
       (2.2 V) across it while tracking.
     - A small PMOS (XM10) holds the cascode's source at VDD while tracking,
       so the static stress is at most VIN.
   * - pecsar_sample_switch
     - At turn-off the cascode XM8 saw 2.32 V for about 0.1 ns at ss_cold,
       because its source fell ahead of its gate.
     - XM8 widened to 2 um and XM9 narrowed to 0.42 um, giving 2.0 V and a
       0.24 ns turn-off. Still open: the peak is above the 1.8 V rating, and
       a lower peak doubled the turn-off delay.
   * - pecsar_cdac
     - The comparator's input gate capacitance changes with the top-plate
       voltage, so the ratio of the MSB and LSB steps is 513.8 at tt and
       508.0 at ss_cold with an lvt gate as the load, against 512.0 with a
       linear load.
     - Open. The converter's held-input codes show the resulting bow, which
       is recorded with the conversion rows.

2 Benches and scripts
=====================

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Bench
     - Failure and cause
     - Fix
   * - comparator_noise
     - ``meas ... deriv`` is not supported by ngspice 45 and voided the run.
     - The slope is taken from two ``find`` measures 0.2 ns apart.
   * - comparator_noise
     - A white-noise figure read at 10 GHz came out ten times low, because
       the input-referred density has rolled off there.
     - The figure was removed and the integration window is measured on the
       second decision.
   * - comparator_noise, sample_switch
     - ``meas ... find v(a,b)`` fails with "no such vector".
     - The difference is formed with ``let`` first, or the nodes are
       measured apart.
   * - sample_switch
     - The off-state leakage read exactly 0.9 pA at ss_cold, which is the
       default gmin of 1 pS at 0.9 V.
     - The bench sets gmin to 1e-15 and abstol to 1e-14. The switch tables
       set gmin to 1e-16 for the same reason.
   * - sample_switch
     - The input changed 1 ns before the sampling edge.
     - The change now comes 10 ns into the hold.
   * - cdac_step
     - The first bench pulled the top plate from 0.9 V to 0.04 V, which
       weighed the nonlinear gate load off-centre.
     - Each window resets the top plate to half a step from 0.9 V.
   * - sequencer_smoke
     - ``>`` inside a control-block ``let`` is output redirection in ngspice.
       It wrote a file named ``threshold)`` and voided the run.
     - ``gt`` is used instead.
   * - sequencer_smoke
     - A 0.2 ns maximum step and a loop over every time point took 6.5
       minutes.
     - A 5 ns maximum step and vector operations take 2 minutes with the
       same results.
   * - logic testbench
     - Icarus refuses an automatic task argument inside a procedural force.
     - The value is copied into a static variable first.
   * - logic synthesis
     - ``splitnets -ports`` turned the buses into escaped one-bit ports.
     - Plain ``splitnets`` keeps the buses and writes no assign lines.
   * - adc
     - With ngspice's default charge tolerance (10 fC) and a 5 ns maximum
       step, the comparator latch was left balanced for several nanoseconds
       after a decision of a few millivolts, until the preamplifier outputs
       had both saturated, and decided wrongly. The held-input codes erred by
       2.1 LSB at tt in fast mode.
     - The bench sets chgtol to 1e-16, which holds the step on the latch
       nodes of a few femtofarads.
   * - adc
     - With chgtol at 1e-16 and plain trapezoidal integration, the supply
       current rang from one time point to the next, and in three of four
       runs a sequencer counter bit flipped at a falling clock edge, which
       cut or stretched a conversion (seen at tt in both modes and at ff_hot
       in slow mode).
     - Open. The bench damps the trapezoidal rule (xmu = 0.4), which did not
       remove the upset at ff_hot in fast mode, and the slow-mode runs still
       read too few conversions. Section 3 traces one upset.
   * - adc
     - The bench's own kit cells (clock buffers, output flip-flops) are not
       in the sign-off netlist of a command bench, so ngspice stopped on an
       unknown subcircuit.
     - The bench copies the two kit cells it uses into its run folder.

3 Conversion rows
=================

The held-input conversions miss the 1 LSB of the conversion rows. The runs
below were made with ``signoff sim signoff/pecsar.toml adc`` on the schematic,
each with the bench's simulator options of the time.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Options
     - Corner and mode
     - Result
   * - ngspice defaults, 5 ns maximum step
     - tt, fast
     - 2.08 LSB. Wrong decisions at residues of 1.5 to 5 mV, with the latch
       left balanced until both preamplifier outputs saturated
   * - chgtol 1e-16
     - tt fast, tt slow, ss_cold fast, ff_hot slow
     - 1.56 LSB at ss_cold. The other three runs were refused because a
       sequencer counter bit flipped in the simulation and a conversion was
       cut or stretched
   * - chgtol 1e-16, xmu 0.4
     - tt fast, ss_cold fast, ff_hot fast
     - 1.38 LSB at tt and 1.19 LSB at ss_cold. At ff_hot the counter upset
       was seen again
   * - chgtol 1e-16, xmu 0.4, reltol 1e-4
     - tt fast, tt slow
     - Did not finish within the bench's 30 minutes

The counter upset was traced in a run that saved the internal nodes of the
flip-flop concerned (step_count_2, a dfstp_1). With its clock steady high and
its data steady, one time step of 0.24 ns moved its master node from 1.80 V
to 0.28 V and an internal node of its keeper to -0.79 V, which no physical
mechanism in the cell explains. It is taken as a simulator failure. The
comparator alone, with floating 5.6 pF inputs, resolves 0.5 mV correctly at
tt, while the whole-converter runs show wrong decisions at residues of 1 to
2 mV. The Newton tolerance of reltol 1e-3 on 0.9 V top plates is of the same
size, and a tighter reltol costs more than the bench's time. The bow from the
voltage-dependent input capacitance of the comparator (finding in section 1)
is the other part of the error.
