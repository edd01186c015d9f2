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
       0.24 ns turn-off. That left the peak above the rating, and it was
       fixed with the thick-oxide cascode of the next entry.
   * - pecsar_sample_switch
     - With inputs up to the top of the range, XM8 took 2.36 V drain to
       source at turn-off at tt and 2.45 V at ss, 1.89 V and -40 C. At every
       turn-on BOTTOM and DRIVE fell to -0.44 to -0.56 V, forward-biasing
       their n+ junctions, and XM3, XM5 and XM7 saw 2.24 to 2.45 V for up to
       3.5 ns, because SEB released BOTTOM before XM4 had lifted GATE. The
       sample_switch bench had turned off no input above 1.3 V, and it saved
       the nodes of XM8 alone.
     - XM8 became a thick-oxide nfet_g5v0d10v5 (W 4, L 0.5). XM11 holds
       BOTTOM at ground for about 1.6 ns after SE rises (tt), from a delayed
       copy of SEB inside the cell, while XM5 and XM12 pull DRIVE down and
       XM4 lifts GATE to VDD; XM7 is driven from CLAMP. A bench of its own,
       switch_stress, turns the switch on and off at both ends of the range,
       saves every device's nodes at a 10 ps step and prints the three stress
       figures. In the stress runs of 2026-12-24 the worst 1.8 V figure is 1.942 V
       (XM7 VGD at ss, 1.89 V, -40 C), the thick-oxide figure 3.51 V and the
       largest forward bias 0.218 V (ff_hot).
   * - pecsar_sample_switch
     - With the release fixed, the turn-off at ss, 1.89 V and -40 C still
       took XM3 to 1.99 V VGS under the sharp SE and SEB edges of the
       sequencer's drivers, and XM7 to 1.97 V VGD as CLAMP fell.
     - About 25 fF on SE and on SEB and about 18 fF on CLAMP, inside the
       cell, which keep both at 1.942 V or less. Taking out the SE and SEB
       capacitors gave 1.99 V, and taking out the CLAMP capacitor 1.97 V
       (switch_stress runs of 2026-12-24 at that crossing).
   * - pecsar_comparator
     - Open. At ff_hot the clock edge lifts the latch nodes XP and XN to
       2.19 V, so XMIP and XMIN take more than 1.95 V drain to source, and
       LATP and LATN to 2.00 V. It also pulls the preamplifier tail to
       -0.45 V, which forward-biases the drain of XMTD by more than 0.3 V.
       No bench judged the comparator's device ratings (comparator decision
       deck on the schematic at 1.89 V with these nodes saved, 2026-12-24).
     - Not fixed yet. It stands in the open items (signoff/pending) until
       the comparator has stress rows of its own.
   * - pecsar_sample_switch
     - At 1.71 V and 85 C the body effect raised the resistance change over
       the input to 120.7 Ohm at W 5 (ss) and 113.3 Ohm (ff), above the
       100 Ohm of the tracking budget. The sign-off corners showed at most
       81 Ohm, so only the crossing run found it.
     - W 7, which gives 84.2 Ohm there and 48.7 pA of leakage at ff_hot. The
       row switch_resistance_spread_low_supply keeps the case.
   * - pecsar_cdac
     - The comparator's input gate capacitance changes with the top-plate
       voltage, so the ratio of the MSB and LSB steps is 513.8 at tt and
       508.0 at ss_cold with an lvt gate as the load, against 512.0 with a
       linear load.
     - Fixed with the top-plate residue (section 4): the pair's tail is held
       at VSS in precharge and the pair's well sits on VDD, so its gate charge
       is close to linear in the input.

2 Benches and scripts
=====================

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Bench
     - Failure and cause
     - Fix
   * - slow_tail_length fault
     - In the clean-clone CI run on 262fe3a the planted fault did not apply,
       because the comments above the tail devices of pecsar_preamp had
       been shortened and the patch still held the old ones as context. The
       faults check failed on it, and every specification row was met.
     - The patch was made again against the current cell.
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
   * - cdac_step
     - The bench started tracking at the operating point, where the sampling
       switch's boot capacitor had never been charged, so at ss and -40 C
       the top plate reached only 1.03 V of 1.31 V before the MSB step, and
       the MSB over bit 2 read 126.4 (seen at the crossing corners).
     - Every window starts with 20 ns of hold, which charges the boot
       capacitor first. The MSB over bit 2 is then 127.8 to 128.5 at every
       sign-off and crossing corner.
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
     - Damping the trapezoidal rule (xmu = 0.4) did not remove the upset at
       ff_hot in fast mode. Gear at reltol 1e-4 did (section 5), and no upset
       has been seen since. Section 3 traces one upset.
   * - adc
     - The bench's own standard cells (clock buffers, output flip-flops) are not
       in the sign-off netlist of a command bench, so ngspice stopped on an
       unknown subcircuit.
     - The bench copies the two standard cells it uses into its run folder.
   * - comparator_noise, calibration
     - CI did not finish within its two hours on the submission after
       f44baaf, and the clean-clone run on f44baaf here was still running
       after 2 h 31 min, the calibration bench alone having taken about 78
       minutes of wall time. Each noise estimate took about 3.6 minutes in its .noise deck,
       which held fourteen probe copies of the core (the preamplifier, the
       latch and twelve RS levels) and ran fourteen .noise analyses, each over
       all fourteen copies. The estimate runs once in each of the 93
       calibration runs, the nine comparator_noise runs and the model runs.
     - One deck a stage with one copy each; the RS levels run one after the
       other on one copy, its level altered between the runs. The copies
       share only ideal sources, so the spectra are those of the one deck:
       the figures at tt are unchanged (0.2946 and 0.28584 mV rms at codes
       64 and 0), and the .noise part takes 3 s (signoff sim
       comparator_noise at tt, 2026-12-25).
   * - pecsar/noise_bench.py, trip-point search
     - The bisection of the trip point reset the core for each of its twelve
       trials and ran three decisions, 55 s of a calibration sample's 80 s
       transient run. A first faster cut kept the resets at a 0.5 ns
       maximum step in place of 0.1 ns: it moved the trip point of mismatch
       sample 1 at tt from -1.245 mV to -3.88 mV and was not kept.
     - One transient stopped before each decision, two decisions at the
       centre and then one a trial, the trial set in precharge through
       series sources that are zero in the runs that are read, as the
       calibration bench's own bisection. Sample 1 at tt keeps its trip
       point (-1.245 mV) and noise (0.299 mV rms) in 18 s of bisection; at
       code 127 the noise reads 0.30249 mV against 0.30265 mV (signoff sim
       comparator_noise and a short bench of the estimate, 2026-12-25).
   * - pecsar/calibration_bench.py, samples
     - Every sample run also found the trip points at codes 64, 0 and 127,
       30 of its 64 decisions, which only the nominal trim_range row reads.
     - Only the nominal run of a corner finds them; a sample run takes 34
       decisions. With the two fixes above, a sample run takes about 100 s
       of wall time against about 6.6 minutes (signoff sim calibration at
       tt, four runs at a time beside make conversions, 2026-12-25).
   * - pecsar/calibration_bench.py, mismatch draw
     - The search deck drove the trim through kit buffers and listed its
       devices in another order than the noise estimate's deck, and ngspice
       draws the kit's mismatch device by device in netlist order, so the
       two decks of one seed held different samples. Sample 8 at tt tripped
       at +2.52 mV in the search deck and at -4.73 mV in the noise
       estimate's deck (CI run on f44baaf): the estimate applied to a search
       had been taken on another sample.
     - The search deck drives the trim and SHORT through the same kit
       inverters and lists its devices in the noise deck's order, which a
       test holds. Sample 8's search then ends at code 85 for its -4.73 mV
       offset, and samples 4 to 6, with offsets of +2.3 to +2.6 mV, at code
       55 (signoff sim calibration at tt, 8 samples, 2026-12-25).
   * - residue bench, time-out
     - In the clean-clone CI run on ffbaa9f, 26 of the 33 residue runs passed
       the bench's 10 minutes of wall time, eight at a time beside the adc
       runs, at 505 to 587 s of ngspice CPU where they finished, so both
       residue rows were not measured. Alone with one other run, a run took
       357 s of CPU at tt.
     - The bench's time-out is 20 minutes. In the CI run on 548c195 the 33
       runs took 244 to 388 s of CPU each and every one gave a value.

3 Conversion rows
=================

The held-input conversions first missed the 1 LSB limit of the conversion
rows. The runs below were made with ``signoff sim signoff/pecsar.toml adc`` on the schematic,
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
   * - gear, reltol 1e-4, KLU; registers co-simulated except at tt fast;
       tail reset, pair well on VDD, weak XM3; comparator extracted
     - tt, ss_cold and ff_hot in both modes (working runs of 2026-12-24,
       one ``signoff sim`` a corner and mode)
     - Met: 0.44 LSB at tt in slow mode, 0.087 LSB at ss_cold and
       0.399 LSB at ff_hot in both modes, eight conversions read in every
       run, no counter upset. The CI run's figures are in the README

The counter upset was traced in a run that saved the internal nodes of the
flip-flop concerned (step_count_2, a dfstp_1). With its clock steady high and
its data steady, one time step of 0.24 ns moved its master node from 1.80 V
to 0.28 V and an internal node of its keeper to -0.79 V, which no physical
mechanism in the cell explains. No short bench reproduced it, so it is not
called a simulator failure. The comparator alone, with floating 5.6 pF inputs, resolves 0.5 mV correctly at
tt, while the whole-converter runs show wrong decisions at residues of 1 to
2 mV. The Newton tolerance of reltol 1e-3 on 0.9 V top plates is of the same
size, and a tighter reltol costs more than the bench's time. The bow from the
voltage-dependent input capacitance of the comparator (finding in section 1)
is the other part of the error.
The counter upset was not seen again once the run integrated with gear at
reltol 1e-4 (section 5). Its cause is not established beyond the trace above.

4 Top-plate residue
===================

The residue bench (``signoff sim signoff/pecsar.toml residue``) steps the
bottom plates along the ideal SAR path of the eight held codes with the
switches, both arrays, their drivers and the comparator, and prints the worst
top-plate residue error before bits 7 to 0 after a fit of sampling gain,
attenuation and offset. One LSB at the top plate is about 3.4 mV. Figures are
at tt unless a corner is named. Those marked as rerun come from runs of the
bench on 2026-12-24 on the first whole-converter cells, the others from the
bench's working runs of 2026-12-24 while the fix was chosen, whose folders
were not kept.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Circuit
     - Worst residue
     - Outcome
   * - First whole converter: tail floating in precharge, pair well on the tail,
       boost-path device XM3 at W 2 L 0.15
     - 0.509 LSB tt, 0.313 LSB ss_cold, 0.769 LSB ff_hot (rerun on
       2026-12-24 with the current bench)
     - Missed the 0.25 LSB row
   * - Comparator replaced by a linear capacitance, switch unchanged
     - 0.287 LSB
     - Shows the switch's own part, larger than the row by itself
   * - Sampling switch in an isolated p-well (the PDK's pw2dn junction)
     - 0.265 to 0.527 LSB over the corners
     - Not taken: above the row, and it adds a deep n-well to each switch
   * - XM3 narrowed to W 0.42 L 4, comparator unchanged
     - 0.732 LSB (rerun on 2026-12-24)
     - The switch's part is gone (the dip of IN under the closing switch,
       see the switch netlist), but the pair's part is larger alone than
       with the two parts partly cancelling
   * - Tail pulled to VSS in precharge, pair well left on the tail
     - 0.069 LSB
     - Not taken: the well rose with the tail from VSS and lifted both
       preamplifier outputs through the drain junctions, and the latch
       decided on that common step rather than on the input
   * - Tail reset to VSS (XMTD), pair well on VDD, XM3 at W 0.42 L 4
     - 0.0108 LSB tt, 0.0175 LSB ss_cold, 0.0115 LSB ff_hot (first tail);
       the same with the wider tail of section 6
     - Taken. The row is met at every corner and with 30 mismatch samples
       at tt
   * - Same, 30 fixed-seed mismatch samples at tt
     - 0.109 LSB worst sample (first tail)
     - Met

The cause of the first whole converter's error was two charges set at the sampling
edge that depend on the input: the lvt pair's gate charge, which changed with
the floating tail left by the previous decisions, and a current drawn through
the source resistance by XM3 while the switch turned off. Neither the pair's
area nor the array size was changed.

5 Whole-converter run: numerics and cost
========================================

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Failure and cause
     - Fix
   * - adc
     - Gear at reltol 1e-4 with every sequencer transistor took about
       3,100 to 3,500 s of CPU a run and outran the bench's time at ss_cold.
       The sequencer is most of the run's transistors.
     - Outside the tt fast-mode run, the sequencer's registers and logic run
       in Icarus through ngspice's d_cosim, and every cell that drives or
       reads an analog block stays a standard-cell transistor netlist. KLU gave the
       same residues to a microvolt in a quarter less time. The co-simulated
       runs took 262 to 324 s of ngspice CPU.
   * - adc, d_cosim
     - With a d_cosim output delay of 1 ps, ngspice stepped back behind the
       Icarus time and stopped with "time reversal".
     - The 0.3 ns clock-to-output of the standard-cell flip-flop is split between the
       input bridge, a 0.1 ns Verilog delay and a 100 ps output delay.
   * - adc, d_cosim
     - The Icarus registers start at 0 before their reset takes effect, so
       the bottom plates switched at once and the top plates, still floating
       at their operating point, went past the rails before the first
       sample. The top-plate rows failed on a state the converter never
       holds after reset.
     - The top-plate extremes are read from the first hold after the first
       reset release on, which still includes the reset in mid-conversion.
   * - logic bench
     - With the PDK's Verilog models, a unit delay of 1 ns equalled the
       bench's sampling offset after each edge, so outputs were read as
       they changed.
     - UNIT_DELAY is 0.1 ns.
   * - make convert
     - ``signoff sim`` exits non-zero when any row of the run is missed (the
       power and model rows among them), and make stopped before the codes
       were printed.
     - The target prints the codes and rows in every case and takes its exit
       status from the two conversion rows alone.
   * - comparator_decision, slow mode
     - With a 1 ns maximum step the slow-mode decision bench decided wrongly
       at 1 mV.
     - The bench steps at most 0.1 ns in both modes.
   * - comparator_offset
     - The trim search's result moved with the time step: 2.42 mV of sigma
       at a 0.2 ns step against 2.38 mV at 0.05 ns.
     - The bench uses the finer step.
   * - comparator_noise
     - The first estimate left out the latch and RS noise, and the first
       attempt at them biased the RS stage at a point it never holds.
     - The latch and RS noise are referred to the input through the
       preamplifier gain at the trip point, with each stage biased at its
       own trip point.
   * - CI time
     - The landing CI run of the files after d2b5a98 was stopped at its
       limit of 7,200 s in the converter's rows; the clean-clone run of
       d2b5a98 here had taken 125 min 39 s, and landing runs have taken 94
       to 96% of the time of the same files here. The rows' ngspice CPU went
       mostly to the 33 residue runs (495 to 732 s each), the adc runs
       (12,074 s in all), the 93 calibration runs (the noise estimate's
       transient about 68 s of each) and the 90 offset runs (about 50 s
       each, every trial three decisions after an operating point).
     - The decks without sequencer logic, the co-simulated adc runs and the
       noise bench's transient run on KLU, which took the same Newton
       iterations where they were counted: the residue run at tt read its residues within
       0.0007 mV of the default solver, the held inputs at ss_cold converted
       to the same codes with the top plates within 0.0015 mV in 983 s of
       CPU against 1,100 s, and a calibration sample's search and noise
       estimate ended at the same code, residual and trip point. The
       every-transistor power run keeps the default solver. The offset bench
       bisects in one stopped transient, one decision a trial after two at
       zero input: 7 of 8 CI samples gave the same offset to the last digit
       and one moved by a bisection step (0.029 mV), the nominal sample did
       not move, at 20 s of CPU against 43 s. The clean-clone CI run on
       284d245 took 114 min 48 s (rows 94.3 minutes, planted faults 18.3),
       with the same verdicts; its figures are in the README.
   * - CI time, again
     - The landing CI run of the files after 284d245 was stopped at 7,200 s
       as well, in the planted faults, while the clean-clone run here had
       taken 6,888 s. The machine's speed is not steady: the same 0.6 us
       piece of the residue deck took 32 s and 41 s of CPU half an hour
       apart with nothing else running, so a landing run is no fixed
       fraction of a run here. In the
       run folders of the run on 284d245 the runs of swapped_group and of
       trim_sign started one after another, and swapped_group's three model
       runs, each a weight run and then a ramp run, took 1,090 s of the
       faults' 18.3 minutes.
     - The model bench runs all its block runs at once, the weight run in
       three records and the ramp run in one record a level, with the ramps'
       slope set from a full scale of 0.92 VDD. The first-decision and
       calibration-input rows come before the calibration's 93 short runs.
       The noise estimate bisects its trip point in gear at reltol 1e-4 with
       a 0.5 ns step (half the bisection's CPU). The block decks run at
       trtol 14, which took 17% fewer Newton iterations on the residue run at
       tt with its residues within 0.004 mV. The clean-clone run on 6e5a623
       took 142 min 3 s (rows about 127 minutes, planted faults 12.6), on a
       machine that ran the unchanged adc decks on 9 to 36% more CPU than in
       the run on 284d245; the figures that moved are in the README.
   * - CI time, a third time
     - The landing CI run of the files after 6e5a623 was stopped at 7,200 s
       too. Under ``signoff`` every ngspice run reads its start-up file,
       which sets one thread, and eight copies of a 1.5 us residue piece at
       once took 26 to 39 s of CPU each against 38 s for one alone, so the
       runs do not slow each other. The slow runs were the machine's: a
       residue run took 327 s of CPU at tt on 2026-12-27, beside seven other
       benches, against 673 to 831 s in the run on 6e5a623.
     - The residue run integrates by the trapezoidal rule at reltol 1e-4,
       which read the plates closer to gear at reltol 1e-5 than gear at
       reltol 1e-4 did (0.0054 against 0.0127 mV) with 32% fewer Newton
       iterations. The power run measures one conversion after its warm-up.
       The noise estimate's read runs step at most 0.05 ns. Tried and not
       kept: a 0.5 ns step in the offset bench (sigma at tt 2.83 against
       2.47 mV), the trapezoidal rule in the model's block runs (residue
       misfit 0.035 against 0.028 mV), gear at reltol 2e-4 to 4e-4 (0.008
       to 0.040 mV off) and trapezoidal at trtol 28 (0.021 mV off). The
       clean-clone run on d7951b2 took 62 min 1 s (rows 54.1 minutes,
       planted faults 5.5), and the one on ef9e877 66 min 43 s.

6 Comparator layout
===================

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Failure and cause
     - Fix
   * - layout/comparator.py
     - Cut and shape edges computed off the PDK's 5 nm manufacturing grid
       were rounded when written, which opened spacing and enclosure errors.
     - Every coordinate is snapped to 5 nm where it is computed.
   * - layout/comparator.py
     - The channel router found a cycle among the nets of one channel: each
       of two nets had a stub that had to end above the other's track.
     - That channel is routed in a stated track order, which the router
       checks against the stubs.
   * - layout/comparator.py
     - The preamplifier's two output wires differed in length, an offset
       the schematic does not have.
     - The latch channel is drawn mirrored about the core's axis, so both
       outputs see the same wiring. The injection pair is mirrored rather
       than common-centroid.
   * - layout/comparator.py
     - The tail and the clock wires touched and merged into one net at LVS;
       two via1 shapes on different nets merged likewise.
     - The wires were moved apart and the vias given their own tracks.
   * - layout/comparator.py
     - A metal-1 pad broke rule m1.1.
     - The pad was redrawn to the rule.
   * - pecsar_preamp, extracted
     - The drawn core carries about 14 fF of wiring on each preamplifier
       output, so at tail widths 0.5 and 1.5 um the extracted core took
       17.9 ns to decide at ss_cold in fast mode and 47 ns in slow mode,
       close to the 20 ns and 50 ns rows.
     - Both tail parts widened to 0.75 and 3 um at L 2: 12.6 ns at ss_cold on
       the extraction (``signoff run signoff/comparator.toml``, 2026-12-24).
   * - layout/comparator.py, redrawn
     - The script was rewritten without its channel router. Its first cut was
       clean in DRC and LVS but decided 0 at every 1 mV input, a built-in
       offset: the cross-coupled latch nets ran on different rows so that
       only LATN lay beside the CLK row (0.275 fF against 0.471 fF to CLK),
       and the PREP and PREN wires crossed different wires on each side.
     - Each cross-coupled net takes its own row in one half and its
       partner's row in the other, swapping at the axis. PREP and PREN run
       down over the pair's tail columns in a corridor kept clear on both
       sides, and the CLK wires moved out to 3.3 um from the axis. The
       largest remaining difference between the two sides is about 0.08 fF.
   * - layout/comparator.py, redrawn
     - LVS failed because the OUT and OUTB labels stood past the ends of
       their tracks, and KLayout found four via.1a errors where two via1
       cuts 0.03 um apart merged into one.
     - The labels sit on the OUT columns, and XMTN moved by 0.03 um so the
       two cuts coincide.

7 Sampling switch and array layout
==================================

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Failure and cause
     - Fix
   * - signoff/sample_switch.toml, signoff/cdac.toml
     - LVS refused the cells' netlists, because their estimated wire loads
       are ideal capacitors that cannot be drawn.
     - make gds writes each netlist again without its estimates (the array
       by ``cells/gen_cdac.py --drawn``), and LVS compares the layout with
       that copy.
   * - layout/sample_switch.py
     - KLayout found nsdm.1 and psdm.1 gaps of 0.35 um between implants drawn
       a strip at a time, and via.1a errors where two via1 cuts of GATE and
       VDD stood 0.07 to 0.11 um apart.
     - One implant over each row or well, and close stubs of one net share
       a via.
   * - layout/sample_switch.py
     - On the first extraction the highest 1.8 V figure was 1.983 V at ff_hot
       and 2.011 V at ss, 1.89 V and -40 C, on XM15, because RELEASE ran
       beside the CLAMP and DRIVE tracks.
     - The tracks were reordered, VSS shield tracks added and the gate heads
       of XM7, XM9, XM10, XM11 and XM16 moved farther from their columns.
       The crossing figure is 1.945 V on the extraction, 5 mV under its
       limit.
   * - layout/cdac.py
     - Lone via3 pads of 0.36 um broke m3.6 (area) and via3.5 (enclosure).
     - The pads are 0.50 um, which the rules module now gives as VIA3_M3.
   * - pecsar/cdac_bench.py
     - A transient toggle of each group left TOP 65 uV from its baseline
       after group 8 (about 0.04 LSB), a charge error of the solver. Driven
       through the drivers at ff_hot, the off pfets let 0.15% of VDD onto
       the held plates, more than group 0's weight.
     - The weights are read in an AC run with each bottom plate driven by an
       ideal source in turn.
   * - Converter on the drawn arrays
     - With the arrays extracted, the top-plate attenuation fell from 0.975
       to 0.933 at tt (model bench, 2026-12-24). The met4 VSS shield that
       covers each channel of bottom-plate tracks stands 0.5 um from the top
       plates of the units beside it, and gives 350 fF from TOP to VSS, where
       60 fF had been estimated. The held input at the centre of ideal code
       993 then lies past the converter's full scale (code 1028 at tt), and
       code 31 below it.
     - The shield stays, since it keeps the bottom-plate tracks off the top
       plate. The held inputs moved to the centres of ideal codes 62 and 961,
       which the attenuation of 0.933 spreads to codes near 30 and 993, the
       3% and 97% of the range that the held inputs are meant to reach.
   * - Sampling switch in the converter configuration
     - In the CI run on 0f8f952, switch_stress_lv_crossing gave 1.955 V on
       XM5 drain to source at turn-off at the top of the range (ss, 1.89 V,
       -40 C), where the switch's own configuration gave 1.945 V. The two
       differ only in the kit cells that drive SE and SEB, which the switch's
       configuration extracts with their wiring and the converter's
       simulates from their netlists, with faster edges. A short bench of
       that instant showed the cause: KICK, between XM5 and XM12, floats
       while both are off, and the SE fall kicked it to -0.19 V through
       XM12's gate overlap while DRIVE still held the input. Three tries:
       (1) XM12 moved to DRIVE's side and XM5 to ground: XM12's gate then
       saw SE's overshoot against an input at -0.045 V, 1.957 V; (2) a
       1 x 1 um MIM capacitor XCK on KICK, its strap beside the SE
       capacitor's: 0.77 fF from SE to KICK, 1.963 V; (3) XCK with its
       strap beside the SEB capacitor's, whose rise at turn-off lifts KICK.
     - The third: KICK stays above -0.07 V, and the highest 1.8 V figure is
       XM7's gate to drain, 1.946 V at the crossing in the converter's
       configuration and 1.945 V in the switch's (switch_stress runs of
       2026-12-25). The KICK track runs between VSS shields. The cell grew
       from 22.53 x 38.01 to 24.37 x 39.01 um.
   * - layout/comparator.py and the slow_tail_length fault
     - In the same run the planted slow-tail fault (L 20 where 2 was meant)
       was not caught: the redrawn script placed XMT1 at a fixed place in
       its row, so its 20 um gate ran over XMKP and the VDD strap, and the
       extraction stopped on CLK shorted to VDD instead of simulating the
       slow tail.
     - XMT1 stands last in its row with its head at most 1 um from the left
       end of its gate, and the well, the implant and the upper VDD bar
       follow its right end. At L 20 the core is 33.90 um wide, clean in DRC
       and LVS, and slow mode decides in 321 ns at ss_cold, which the
       decision_time_slow row catches. At L 2 the core keeps its size and
       decides in 12.10 ns at ss_cold in fast mode (comparator
       configuration, 2026-12-25).
   * - tests/faults/missing_contact.patch
     - The patch no longer applied once the three layout scripts took their
       via helpers from the shared rules module (git apply --check).
     - The patch was made again against the script as it now stands. The
       rewritten scripts draw the same GDS as before, shape for shape.


8 Model and sequencer flow
==========================

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Failure and cause
     - Fix
   * - adc bench, model runs
     - The weight run inside the adc bench did not finish in ten minutes at
       ss_cold, against 52 s in the model bench. The adc bench's netlist
       holds the transistor sequencer, and the weight deck defined its own
       stand-in under the same name, so ngspice simulated the wrong one.
     - The weight run writes a copy of the sign-off netlist without
       pecsar_sequencer and includes that copy. A pytest case checks the
       cut.
   * - doc/comparator_layout.png
     - The committed layout picture still showed the core before the tail
       was widened, 1.5 um longer than the drawn core.
     - Drawn again from the current layout with ``make layout-png``.
   * - model bench, switch run
     - The switch run stopped on an unknown subcircuit,
       sky130_fd_sc_hd__buf_4, once the sample_switch bench drove its
       stress instance through buf_4 and inv_4, because the model bench
       listed the standard cells of that deck by hand.
     - The model bench takes the standard cells from the deck that it runs.
   * - model bench, residue fit
     - A cubic e(v) with a constant term still misfit the top-plate residue
       by 0.141 mV at tt. The reads jump by about 0.29 mV between -0.36 V and
       +0.36 V, where the MSB is cleared on one side and kept on the other.
       Toggling both arrays together read the MSB 499.047 LSB, the same as
       the sum of the one-sided toggles to 0.0001 LSB, so the shortfall is
       not the common-mode shift of a one-sided toggle.
     - The fit gains a step on every read whose code clears the preset MSB,
       which is added to the MSB weight of the model (+0.080 LSB at tt,
       +0.099 LSB at ss_cold). The worst misfit falls to 0.033 mV at tt and
       0.036 mV at ss_cold (model bench runs of 2026-12-24).
   * - adc bench, sine points
     - The sampled top plates of the eight near-Nyquist sine points differed
       from the model's by 1.51 LSB at tt, against 0.25, while the model's
       tracking lag alone was 5.6 LSB there. The model took the hold at the
       SE fall, and the ramps below show the switches holding their inputs
       about 1.8 ns after it.
     - The model bench ramps each input through five levels in both
       directions on the converter and fits that hold delay as a quadratic
       in the input, less the tracking lag (1.76 ns at mid-range, 0.11 ns
       worst misfit at tt); the model adds it to the lag. The sine row gave
       0.150 LSB at tt in fast mode (adc bench run of 2026-12-24).
   * - adc bench, held inputs at the ends
     - With held inputs at 3% and 97% of the range, the top plates before
       the decisions differed from the model's by 0.101 LSB at ss_cold,
       against 0.1, largest before bit 9. The residue e(v) is read with the
       plates moved back near the common mode, while the first decisions see
       the plates near their sampled level, where their nonlinear charge
       differs.
     - The model bench fits that plate charge h(x) from the sampled windows
       against the residue reads, as x^2 and x^3 terms (0.10 LSB at the top
       of the range at tt), and the model takes it off the sampled level and
       returns it as the plates move. The row gave 0.013 LSB at tt and
       0.012 LSB at ss_cold, fast mode (adc bench runs of 2026-12-24).
   * - adc bench, slow mode
     - In the held-input runs with every transistor (make conversions on
       b18ad7a), the top plates differed from the model's by 0.237 LSB at
       ff_hot in slow mode, against 0.1, as a gain: -0.21 LSB at code 31 and
       +0.22 LSB at code 993, already before bit 9. The weight run that gives
       the model its sampling gain tracked for 200 ns in either mode, and at
       ff_hot a 2 us track gave a gain of 1.000816 against 1.000446 (weight
       runs of 2026-12-24 on that netlist, one at each step).
     - The weight run takes the step of its mode. The same run with the
       sequencer co-simulated gave 0.037 LSB at ff_hot in slow mode (adc
       bench run of 2026-12-24).
   * - adc bench, every transistor
     - Open. In the same make conversions run at ss_cold in slow mode, both
       top plates moved by about 0.84 V in opposite directions (2.006 V and
       -0.184 V) for the half step of the first decision of the sixth
       conversion, 83.0 to 83.5 us, and were back on their former course
       after the next rising edge. The highest top plate of that run, 2.007
       V, is 3 mV inside its limit, and no code changed. The same deck run
       again to 84.2 us, with the DAC lines, SE, CMP and the clock saved,
       showed no such move, and the DAC lines held the preset code through
       that decision.
     - Not found. The make conversions run at ss_cold in slow mode is to be
       repeated with the DAC lines saved; the CI runs co-simulate the
       sequencer and did not show it.
   * - logic/flow/config.mk
     - The flow read the first number after -period in the SDC (100, in ns)
       as ps for its synthesis target.
     - ABC_CLOCK_PERIOD_IN_PS is set to 100000.
   * - logic/flow/keep_cells.tcl
     - With dont_touch on the RTL's standard cells, the power-grid step skipped
       them (ODB-0383) and left their supplies unconnected.
     - The mark is lifted for the power-grid step alone.
   * - logic/flow/pre_cts.tcl
     - A dont_touch on the CMPCLK gate stopped the clock tree builder
       (ODB-0370).
     - The tree builder may take the gate's clock input onto the tree.

9 Offset trim and calibration
=============================

The trim was designed on the schematic with the offset bench at codes 0, 64,
127 and a few codes beside them, at tt, ss_cold and ff_hot. Each trial below
is one of the attempts at a step near 0.5 mV, and the last row is still open.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Failure and cause
     - Fix
   * - Trim unit on a preamplifier output
     - A PMOS from TAIL to one output with its gate at VSS moved the trip
       point by -15 mV at L 2, +0.9 mV at L 4 and +15.7 mV at L 8 (0.42 um
       wide, tt). Its channel capacitance on the output outweighs its current
       at the length that a 0.5 mV unit needs.
     - Units beside the input pair, with their gates on the inputs.
   * - Trim as a current divider
     - A ladder of 0.42/1 units from TAIL with their gates at VSS, split in
       halves by bit, gave -12.8 mV at code 0, -12.5 mV at code 63 and
       +14.8 mV at code 64 (tt). Bits 0 to 5 carried almost nothing within
       the 3 ns evaluation, because the ladder's inner nodes charge through
       units of about 50 kOhm.
     - Dropped; every trim device sits beside the pair.
   * - Trim groups steered at the drain
     - One set of fingers whose drains were switched to either output kept the
       total current constant and bits 3 to 6 binary within 5%, but each
       switched pair moved the trip point by about -0.5 to -0.8 mV against
       its current. Bits 1 and 0, a quarter finger split by switches, came
       out at -0.64 and -0.32 mV (tt).
     - Source switching, with the same devices on both outputs.
   * - Trim fingers at other sizes
     - Fingers of 0.48/1, 0.48/1.5, 0.60/1 and 0.72/1 gave a monotonic code at
       tt but bits 0 and 1 twice their weight at ss_cold and a jump of
       +3.8 mV for bit 0 at one code at ff_hot. The PDK models the lvt device
       at discrete sizes only (W 0.42, 0.55, 1, 3, 5, 7 um at L 1), and a
       size between them takes another bin's parameters.
     - Every lvt trim device is drawn at 0.55/1.
   * - Long trim fingers
     - Fine bits of 0.42/2, 0.42/4 and 0.42/8 had the wrong sign (-3.5 mV for
       the 0.42/8 bit at tt). A finger that is switched on each evaluation
       draws its channel charge partly from its output, and at long L that
       charge outweighs its current.
     - Every finger at L 1.
   * - Trim array on one output only
     - With the switched array on OUTP and only the fingers of bits 0 to 5 on
       OUTN, code 64 sat at +11.6 mV (tt). The 16 idle fingers of bit 6 load
       OUTP alone by about 3.5 fF, at 2.9 mV per fF.
     - OUTN carries an identical array held at code 1000000.
   * - Trim bits 1 and 0
     - Open. A finger on each output with the far one behind a long switch
       gives bits 1 and 0 far below a half and a quarter of bit 2 (codes 60
       to 63 move the trip point by 0.5 mV at tt against 1.26 mV for three
       quarters of bit 2), so the search ends on a step of bit 2 and the
       centring half step is mostly missing.
     - Not found within the attempts above.
   * - Trim bits 1 and 0 as series fingers
     - Bits 1 and 0 as two and four 0.55/1 fingers in series, each stack
       behind one switch, with the same stacks held on at OUTN, moved the
       trip point by +0.10 and -0.09 mV at tt where a half and a quarter of
       bit 2 are 0.86 and 0.43 mV; bit 2, one finger, moved it by 1.73 mV
       (codes 52 to 63 of an offset sweep on the schematic, 2026-12-25). The
       present pairs gave +0.37 and 0.00 mV in the same sweep. The fingers'
       gates sit at the input common mode and their sources at TAIL, so they
       probably evaluate near their threshold, where a stack's current falls
       far faster than 1/L and a finger's current follows its threshold
       mismatch by gm/ID. That would also explain the wide scatter of the
       carries. The fingers' operating point was not read, so this is not
       yet shown.
     - Not adopted. A fine trim needs devices in strong inversion, or a
       trim that does not rest on the fingers' current at all.
   * - Trim code transfer, extracted core
     - The offset bench at tt on the nominal extracted core put the
       trip point at -6.90, -6.20, -6.87, -2.77, -2.68, -2.04 and -0.31 mV at
       codes 50, 52, 53, 56, 58, 60 and 64 (signoff sim comparator_offset,
       files of 974b796, 2026-12-25). Bit 0 moves the trip point the wrong
       way (-0.67 mV), bit 1 by +0.09 mV and bit 2 by +0.73 mV (56 to 60).
       From 52 to 56 and from 60 to 64 one finger net leaves OUTP as well,
       and the trip point moves by +3.43 and +1.73 mV: one finger moves it
       by 0.7 to 3.4 mV depending on the code, so the code is neither binary
       nor monotonic.
       Mismatch sample 8 of the search deck showed the same shape (codes 52
       to 55 at -2.2 to -3.0 mV, 56 to 58 at +0.5 to +1.1 mV) with its
       search ending at code 55 and -3.0 mV; 11 of the 13 residuals below
       -2 mV in the CI run on f44baaf ended at code 55 or 63. On the
       schematic the same sweep is monotonic: -6.40, -6.11, -4.88, -4.85,
       -4.50, -4.50, -3.30, -3.27, -2.92, -1.68, -1.27, -1.19, +0.01, +3.41
       and +6.96 mV at codes 48, 50, 52 to 58, 60, 62, 63, 64, 72 and 80,
       with bit 0 at 0.00 to 0.03 mV and bit 1 at 0.35 to 0.40 mV, so the
       drawn layout, its wiring or its extracted junctions, breaks the code.
       In the extraction the source nodes of groups 6 to 2 couple to their
       own output by 1.32, 0.51,
       0.32, 0.135 and 0.124 fF, which is not in binary ratio, and SP3 to INN
       by 0.73 fF. The extracted netlist was then run at codes 52, 56, 60
       and 64 with parts of its wiring capacitance taken out (offset deck at
       tt, 2026-12-25), giving the steps from 52 to 56, 56 to 60 and 60 to
       64: all 356 capacitors out, +1.32, +1.35 and +1.38 mV, binary again;
       the 143 at the groups' source nodes out, +1.35 and +1.38 mV; the 65
       at PREP and PREN out, +3.98 and +0.26 mV; the 36 at TAIL out, +3.02
       and +1.14 mV; the 26 between the source nodes and the outputs out,
       +3.46 and +0.53 mV. The wiring of the groups' source nodes therefore
       breaks the code, though not through their coupling to the outputs.
       With the full extraction and an nfet added on each group's sources,
       holding an idle group's sources at VSS, the steps were +1.52, +1.52
       and +2.49 mV: the idle groups' floating sources, moved by their
       wiring during the evaluation, are the likely mechanism. On the
       schematic, which has no such wiring, the same clamps changed the trip
       points by 0.06 mV at most.
     - Partly mended. The source resets of the next row hold every group's
       sources at VSS in precharge. On the extracted core at tt the offset
       bench then put the trip point at -5.79, -3.94, -2.42, -2.62, -2.09,
       -2.30 and -0.34 mV at codes 52, 56, 60, 61, 62, 63 and 64 (signoff
       sim comparator_offset on the files of d2b5a98, 2026-12-26): steps of
       1.85, 1.52 and 2.08 mV for four codes, bit 1 +0.32 mV and bit 0
       -0.20 mV. Bits 1 and 0 stay open (row trim bits 1 and 0).
   * - Trim groups' sources, first decision
     - At ss_cold in fast mode the input at the centre of code 512 converted
       to 511 after 690 and 511, an error of 1.20 LSB after the fit (order
       bench on the files of ab47860, 2026-12-26). After a conversion of
       code 45 or 965 the first decision bench put the next first decision's
       trip point at -4.61 and +4.01 mV, against -0.31 mV inside a running
       search (tt, same files). The pfet switch of an idle group leaves its
       sources floating, and an active group's switch cannot pull its
       sources below its threshold while TAIL is reset, so the sources kept
       the last evaluation and the top plates' swing through the return to
       the preset code and the sampling. On the schematic, without the
       sources' wiring, the first decision moved by 0.026 mV.
     - An nfet 0.42/0.15 on CLKB on each of the 18 source nodes holds them
       at VSS in precharge. Drawn above the array with met3 risers, the
       resets added 3 to 4 fF to each large source node and took the ss_cold
       decision to 19.3 ns, and a clock inverter three times wider gave
       19.37 ns. They sit on the sources' existing met1 stubs in two p-type
       pockets of the array's well, which add 0.1 to 0.4 fF a node. Starting
       every source at VSS took the slow-mode decision at ss_cold to 50.1
       and 51.4 ns at codes 64 and 0, so XMT1 is 1.4 um wide (was 1.1). In
       the CI run on d2b5a98 the order bench gave 0.540 LSB with 511 and
       512 converted to their own codes, and the first decision moved by at
       most 0.003 mV at the three corners. The same run gave an offset sigma
       of 2.47 to 2.54 mV (2.18 to 2.26 mV in the CI run on 548c195), a
       calibration residual of 1.02 to 1.64 mV² (1.98 to 3.01 mV²), 306.6 fF
       of wiring (292.2 fF), 17.31 uW in the comparator (15.13 uW) and 18.07
       ns at ss_cold (16.78 ns). The extraction numbers the devices
       otherwise, so each mismatch sample draws other mismatch, and the
       share of the resets in the sigma and the residual was not separated.
   * - logic/cdl_to_spice.py
     - Internal nets named trim and short would have merged with the ports
       TRIM and SHORT in the transistor netlist, because ngspice ignores case.
     - The registers are named trim_code and shorted, and the converter
       refuses net names that differ only in case.
   * - tests/faults/step_count.patch
     - The new parameters of the sequencer moved the patch's context, and
       git apply refused it.
     - The patch is made again against the new RTL.
   * - tests/faults/trim_sign.patch, tests/faults/slow_tail_length.patch
     - The source resets' CLKB port on the trim instance and the wider slow
       tail moved both patches' context, and git apply refused them.
     - Both patches are made again against the new files. The trim_sign
       copy was built and passed DRC and LVS before the CI run on d2b5a98,
       which caught both faults.
   * - adc bench, ff_hot
     - With the trim in the core, the top plates differed from the model by
       2.61 LSB in slow mode and 0.315 LSB in fast mode at ff_hot, against
       0.1 LSB (CI run on 55613ed; 0.048 LSB in the run on 3c6b0dc), and the
       slow-mode code error reached 1.03 LSB. The schematic gave the same
       2.67 LSB, and so did the schematic with the idle trim groups' sources
       clamped to VSS. A short bench then held one sampled level on the
       converter's top plates for 11 us at ff_hot in slow mode, with the
       comparator idle and clocked, on the core as it was, without its input
       short and without its trim array. Clocking changed nothing. The plates
       1.51 V apart drew together by 0.55 mV a microsecond with the short and
       by less than 0.01 mV in 11 us without it, trim or no trim: the lvt
       short (nfet 1/0.15, pfet 1/0.35), off, leaked 1.5 nA at ff_hot with
       1.5 V across it, against 25 pA at tt. The model's weight run reads the
       sampled levels one clock after sampling, so the droop over a
       conversion was the model's error.
     - The short is on standard-Vt devices, nfet and pfet 4/0.3, which draw
       2.3 pA at ff_hot with 1.5 V across them, 1.5 pA of it the solver's
       gmin, and have 17 kOhm at mid-rail at ss_cold (operating points of
       the short alone, 2026-12-25). On the same short bench the
       droop was gone (1513.06 mV held to 0.01 mV). The adc bench at ff_hot
       on the extracted cells then gave 0.074 LSB in slow mode and 0.066 LSB
       in fast mode, code errors of 0.83 LSB (signoff sim on the files of
       69714c1, 2026-12-25).
   * - pecsar/decks.py, every-transistor runs
     - With the comparator core redrawn for the standard-Vt short, the adc
       run at tt in fast mode did not finish within its 60 minutes: its
       every-transistor power run had used 50 minutes of CPU, against 878 s
       in the CI run on 55613ed, and the six runs of make conversions were
       stopped at 60 minutes as well (2026-12-25). The first 0.4 us of the
       power deck reproduced it: 174 s of CPU and 17,842 Newton iterations
       for 787 accepted steps, against 66 s and 3,722 iterations for 570
       steps with the extracted core of 55613ed. The new sequencer with the
       old core took 77 s, the old sequencer with the new core 153 s, and
       the new core with its input short taken out still 195 s. The same
       piece with ngspice's default sparse solver in place of KLU took 46 s
       and 2,965 iterations.
     - The converter decks run with the default solver. make conversions is
       not repeated yet (signoff/pending).
   * - rtl/pecsar_sequencer.sv
     - The first decision of the search came one and a half clocks after
       SHORT rose. That is 4.5 time constants of the lvt short at ss_cold
       (11 kOhm on the two plates, 33 ns) in fast mode, which leaves 1% of
       the sampled difference, up to 18 mV, and three time constants of the
       standard-Vt short (5%).
     - Four clocks with SHORT high before the first decision
       (SETTLE_CLOCKS), which leave about 0.2 mV of a full-scale difference
       at ss_cold in fast mode. The calibration takes 30 clocks against the
       limit of 32 (logic bench on the files of 69714c1: 7,043 checks, 0
       failures).
   * - pecsar/noise_bench.py, trim code 127
     - At code 127 the preamplifier gain at the latch trip point read 1.10 at
       ff_hot and 1.79 at tt, and the noise estimate reached 1.762 mV rms at
       ff_hot against 1.0 mV (CI run on 55613ed). The gain was the output
       difference at the latch trip over the input's distance from the trip
       point, at one decision. That holds only where the output difference
       at the trip point itself is zero, which it is not away from code 64.
       A first cut that took the slope between the two decisions of one run
       read 20.5 at code 127 and -7.8 at code 0. Its first decision follows
       the operating point and the second follows a decision, which is the
       likely reason, not shown.
     - The gain is the change of the output difference between two runs of
       the same history, the second decision 1 mV further up in the second,
       at the latch trip instant of the first. At ff_hot it reads 6.08, 5.90
       and 5.71 at codes 0, 64 and 127, and the noise 0.369, 0.380 and
       0.391 mV rms (signoff sim comparator_noise on the files of 69714c1,
       2026-12-25).
   * - make conversions
     - The held inputs with every transistor at the three corners in both
       modes, run on the files of 55613ed at the lowest CPU priority while
       the clean-clone CI run of the same commit used the machine, did not
       finish within the adc bench's 60 minutes, and none of the six runs
       gave a figure.
     - Run again alone on the files of 69714c1 (2026-12-25), the six runs
       were stopped at 60 minutes once more, because of the solver above.
       On the default solver each run takes 3,786 to 4,769 s of ngspice CPU,
       so the adc bench's time-out is 120 minutes. Run so on the files of
       974b796 (2026-12-25), all six runs met every held-input row and gave
       the power split by block (pecsar datasheet, sections 7.4 and 8.2).
   * - make conversions, exit status
     - That run exited with status 2 although every run finished: the sweep
       of ``signoff sim`` over the three corners and both modes judges every
       row of the adc bench in each run, and the sine row, which only tt in
       fast mode makes, was not measured in the other five.
     - Open. The status is read together with the row lines that the target
       prints; the target does not yet separate the sine row.
   * - cells/pecsar_preamp.spice
     - With the trim drawn, the slow-mode decision at ss_cold took 55.7 ns on
       the extracted core against 50 ns (35.7 ns before). The trim array
       doubled the wiring on TAIL (20.0 to 38.7 fF) and on each output (11.7
       to 23.8 fF), and shorter wires alone gave back only about 5 ns.
     - The slow tail part XMT1 is 1.1 um wide instead of 0.75 um: 42.2 ns at
       ss_cold, and 16.3 ns in fast mode (comparator_decision on the
       extraction).
   * - layout/comparator.py
     - LVS shorted INP to INN and to SHORT, with 32 met1.2 errors in Magic.
       At the minimum contact spacing the short switch's columns ran into the
       via pads of their own gate heads.
     - The columns stand off 0.23 um as XMNP's do, and the switch moved to
       keep the lvt implant spacing.
   * - layout/comparator.py
     - Two via1 cuts 0.01 to 0.17 um apart (via.1a_b, via.2) where a switch's
       and a finger's pins on one net faced each other across a channel.
     - One via for each net wherever the pins lie closer than 0.32 um.
   * - layout/comparator.py
     - The extracted core made 3 wrong decisions of 6 at 1 mV. The output and
       input tracks crossed the axis on fixed rows, so each output sat nearer
       TAIL and one input on one side only (4.97 against 4.52 fF to TAIL).
     - Each half is wired under its own names and the crossing pairs swap
       rows at the axis. The trip point at code 64 became -0.34 mV (tt).
   * - tests/faults/trim_sign.patch
     - The first layout half of the fault shorted PREP to PREN, because the
       mirrored track rows put both arrays' swapped drains on one row.
     - The trim drains climb on their own met3 lanes and meet the outputs
       only at the top crossover, and the fault moves those two contacts.
   * - pecsar/noise_bench.py
     - Ten of 30 calibration samples failed inside the noise estimate with a
       negative gain. It decided at 1 mV either side of 0 V, which a sampled
       offset of 2 to 5 mV does not straddle.
     - The estimate finds the trip point by bisection first, in the
       calibration bench and at trimmed codes.
   * - pecsar/calibration_bench.py
     - In the CI run on 55613ed, 29 of the 90 calibration runs on the
       extracted core stopped in the noise estimate, with output slopes and a
       gain (for example -6.7) that are not those of a decision, although the
       estimate then found the trip point first. The cause is that of the
       gain at code 127 above: with a sampled offset the output difference at
       the trip point is not zero.
     - The gain as the change between two runs. Four mismatch samples at tt
       then gave noise estimates of 0.29 to 0.30 mV rms and a figure each
       (signoff sim calibration on the files of 69714c1, 2026-12-25).
   * - tests/faults/slow_tail_length.patch
     - The CI run on 55613ed refused the fault because the patch, made again
       for the wider slow tail, had lost the first lines that say it is a
       deliberate test bug (the file was truncated by its own redirect).
     - The lines are restored.
   * - benches/comparator_decision.sp
     - On the extracted core at ff_hot and code 0 the first decision after the
       operating point tripped more than 1 mV from the settled ones, which gave
       one wrong decision and a 107.6 ns artefact.
     - At a trimmed code the warm-up decision sits 10 mV further out (7.62 ns).
   * - pecsar/calibration_bench.py
     - Vectors made in the control script after an analysis belong to that
       run's plot, so the search bounds vanished at the next run.
     - The bench keeps its constants and bounds in the const plot.
   * - cells/pecsar_comparator.spice, input short
     - At ss_cold in fast mode a full-scale difference sampled before the
       calibration left 26.95 mV at the first decision of the search, and
       with -VDD held the search ended at code 63 against 67, which left
       more offset than no trim (calibration_input bench on the files of
       bd9245d, 2026-12-26). The short, nfet and pfet 4/0.3, was sized at
       mid-rail (17 kOhm), but the shorted plates sit at the 0.9 V common
       mode, where the nfet is in weak inversion and the pfet, its body at
       VDD, nearly off: 63 kOhm, about 190 ns on the two plates. The four
       settling clocks therefore left up to 1.7% of the difference, not the
       0.2 mV they were set for. The calibration bench holds its inputs
       together, so it could not show it.
     - The nfet is 12/0.15 in one finger, 11 kOhm at 0.9 V at ss_cold: 0.012
       mV left at ss_cold, below 0.0001 mV at tt and ff_hot, and code 67
       with every input at every corner. Off, it draws 17.2 pA at ff_hot
       with 0.9 V across (16.4 pA before), and its differential injection
       is at most 0.056 mV (0.104 mV before, comparator_short). W 10 left
       0.057 mV. The core grew to 17.56 x 68.44 um and its decision time at
       ss_cold from 16.40 to 16.78 ns. The calibration residual went from
       3.17, 1.05 and 6.11 to 2.97, 1.98 and 3.01 mV² at tt, ss_cold and
       ff_hot. The extraction numbers the core's devices afresh, so every
       sample draws other mismatch. With a second seed at ss_cold it went
       from 2.68 to 1.81 mV², and over both draws from 1.87 to 1.90 mV²
       (signoff sim calibration on the files of bd9245d and a88fc65,
       2026-12-26).
