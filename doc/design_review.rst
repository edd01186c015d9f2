.. ---------------------------------------------------------------------------
.. design_review.rst  findings of the plan review and their cover
.. ---------------------------------------------------------------------------

====================
pecsar design review
====================

1 Findings
==========

The plan was reviewed against the specification by working concrete cases
through it. The table gives each finding with its failing case, its severity,
the fix taken into the design, and the bench, row or test that covers it.
Findings 12 to 14 came from a second reading of the plan, findings 15
to 21 from the review of the first whole converter, which simulated
it again with other options and ran the switches, arrays and comparator on
the ideal SAR path of the held codes. Findings 22 to 28 came from the review
of the first complete release, which simulated the sampling switch alone at
every corner with inputs from 0.05 to 1.8 V and altered copies of the model,
and findings 29 to 32 from the review of the plan for the device ratings,
the drawn sampling network and the offset calibration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A NAND RS latch after the Song latch forces both outputs high at every
       precharge, so a decided 0 is lost while the sequencer captures it
     - serious
     - Input inverters into a NOR RS latch, which holds while both inputs are
       low
     - comparator_decision prints cmp_changes_in_precharge, held to 0 by the
       row decision_held at every corner
   * - 2
     - Resetting the bottom plates with the sampling switches closed kicks a
       top plate to about 2.4 V and the other to -0.5 V at ff_hot
     - serious
     - Step 0 resets the bottom plates with the switches open, SE rises at
       step 1, and the DAC register resets asynchronously to the preset code
     - adc prints the lowest and highest top-plate voltages, held by the rows
       top_plate_floor and top_plate_headroom; its run holds a reset in
       mid-conversion
   * - 3
     - A divide-by-ten slow mode makes nine slow conversions 1,170 clocks,
       over 30 minutes of CPU at each corner
     - serious
     - SPD selects CLK_FAST or CLK_SLOW in a sky130_fd_sc_hd mux cell, and the slow run
       scales its time step with its clock
     - adc in both modes within CI, each run's CPU time in its log
   * - 4
     - A transmission gate is near 100 kOhm at mid-scale at ss_cold and
       misses by tens of LSB
     - serious
     - Bootstrapped nfet_01v8 switch in the first circuit
     - sample_switch prints the worst on-resistance over 0.1 to 1.7 V; adc
       converts held inputs at ss_cold
   * - 5
     - A switch resistance of 0.5 to 5.2 kOhm over the input range gives HD3
       near -36 dBc for a near-Nyquist sine
     - serious
     - Bootstrapped switch with its resistance change below 100 Ohm at
       ss_cold (finding 19)
     - sample_switch prints ron_spread_ohm, held by the row
       switch_resistance_spread; the model bench measures the resistance at
       five input levels at each corner and tracks a near-Nyquist sine
       through it
   * - 6
     - A pfet_01v8 input pair is below threshold at ss_cold and needs about
       86 ns to trip the latch
     - serious
     - pfet_01v8_lvt input pair
     - comparator_decision at ss_cold; the gm/ID tables at the three corners
   * - 7
     - The model bench with the plain corner header measures zero capacitor
       mismatch, so DNL and INL pass with nothing measured
     - serious
     - The model bench switches mismatch on in its own deck of unit instances
       and fails when the sigma is zero
     - The model bench prints unit_sigma_pct from 200 unit instances with
       the PDK's mismatch switched on in their own deck, and a pytest case
       makes it fail on a zero sigma
   * - 8
     - The SNDR budget used a full-scale sine and was 0.5 dB optimistic
     - minor
     - Budget restated at -0.5 dBFS with 0.95 attenuation
     - The model bench prints sndr_db for a -0.5 dBFS sine at 384 kHz, held
       by the rows sndr and sndr_stretch at every corner
   * - 9
     - EOC tied to a change of D never rises for a constant input
     - minor
     - EOC rises after every load of D except the first after reset
     - The logic bench (Icarus) runs repeated constant codes and resets, and
       holds the rows logic_failures and logic_unknown_outputs
   * - 10
     - The input pair's gate puts Cp near 0.3 pF, so the attenuation falls to
       about 0.95 and the extreme held inputs would saturate
     - minor
     - Cp is measured at each corner and the held inputs lie between 10% and
       90% of the range
     - adc prints its best-fit gain, which holds the attenuation; the model
       bench measures the steps of both arrays on the converter's own top
       plates and prints the attenuation
   * - 11
     - A 10 um pfet_01v8 on a top plate leaks about 37 nA at ff_hot and moves
       it by 66 mV over a slow-mode hold
     - serious
     - No PMOS touches a top plate, and the switch leakage stays below 280 pA
     - sample_switch prints the off-state leakage at each corner; adc in slow
       mode at ff_hot
   * - 12
     - At ff_hot in slow mode the input can sit near 0 V while the top plate
       holds 0.9 V, so the off NMOS has Vgs = 0. The lowest held input of the
       adc bench (0.18 V) leaks far less, so no bench saw the worst case
     - serious
     - A row of the design's own holds the off-switch leakage with the input
       at 0 V and the top plate at 0.9 V to 280 pA at ff_hot
     - sample_switch prints leak_pa, held by the row switch_leakage
   * - 13
     - With the 1C and 2C groups swapped, code 1 of every four is missing and
       DNL reaches 1 LSB, but a model built on ideal binary weights passes
       DNL and INL, and so would the planted swapped-group fault
     - serious
     - The model takes as its nominal weights the top-plate step of every
       group of both arrays, measured at each corner, and adds mismatch to
       them
     - The model bench takes the measured step of every group of both arrays
       as its weights; the planted fault swapped_group (groups 5 and 6)
       must fail the row dnl at every corner
   * - 14
     - Offset and noise were judged only on the schematic, so an extracted
       core 0.7 mV worse would pass, and the adc bench would lose its wiring
       capacitance once the core is drawn
     - serious
     - comparator_offset and comparator_noise also run in the configuration
       of the drawn core with the 4 mV and 1.0 mV limits, and the adc and
       model benches load the extracted core
     - The comparator cell has its layout key in the converter's sign-off,
       so comparator_offset, comparator_noise, comparator_decision, residue
       and adc all simulate the extracted core; signoff/comparator.toml holds
       DRC, LVS and decision_time on the extraction. The model bench and the
       model runs of the adc bench load the extracted core too
   * - 15
     - The top plates carried an input-dependent residue of up to 2.7 mV
       (0.8 LSB) at tt, odd about mid-scale, from two charges set at the
       sampling edge: the lvt pair's gate charge, which followed the floating
       tail, and a current drawn by the switch's boost path through the source
       resistance as the switch turned off
     - serious
     - The tail is held at VSS in precharge with the pair's well on VDD, and
       the boost-path device XM3 is weak (W 0.42 L 4); neither the pair's
       area nor the array changed. Attempts and figures are in the design
       failures, section 4
     - The residue bench with the rows residue (every corner) and
       residue_mismatch (30 fixed-seed samples at tt), and the conversion rows
   * - 16
     - The whole-converter run's numerics decided half-LSB residues wrongly
       and showed a counter upset in a standard-cell flip-flop under the damped
       trapezoid with chgtol 1e-16; gear at the default reltol erred by
       4.1 LSB
     - serious
     - Gear at reltol 1e-4 with KLU in the adc bench; the residue bench, on
       the trapezoidal rule, checked against gear at reltol 1e-5 (within
       0.0054 mV on its first three conversions)
     - The adc bench's schedule check refuses a run whose conversions are cut
       or stretched; its options and their reason stand in the bench
   * - 17
     - Every slow-mode run read fewer than eight conversions, so the slow
       mode was not shown to convert
     - serious
     - The same simulator settings; the slow tail is also held on its own by
       a decision-time row
     - adc in slow mode at tt, ss_cold and ff_hot under conversion and
       conversion_tt; decision_time_slow (50 ns) at every corner
   * - 18
     - The noise estimate left out the latch and RS noise
     - minor
     - The noise bench refers the latch and RS noise to the input through the
       preamplifier gain at the trip point and adds them
     - comparator_noise under the row noise at every corner, on the extracted
       core
   * - 19
     - The switch-resistance row allowed 300 Ohm while the SNDR budget's
       tracking line needs about 100 Ohm at ss_cold
     - minor
     - The row is 100 Ohm, and the budget carries the residue's line. The
       crossing corners then showed 121 Ohm at 1.71 V and 85 C, and the
       main switch was widened from W 5 to W 7
     - switch_resistance_spread at every corner, and
       switch_resistance_spread_low_supply at 1.71 V and -40 and 85 C
   * - 20
     - A clean-clone CI run took 50 minutes on the review's machine, and gear
       at reltol 1e-4 with every transistor costs 1.7 times more, beyond the
       hour
     - serious
     - Outside the tt fast-mode run, which holds the power row and keeps every
       transistor, the sequencer's registers and logic run in Icarus through
       d_cosim and every cell at an analog block stays a standard-cell transistor
       netlist
     - Each adc run prints its ngspice CPU time; the wall time of the CI run
       is in the README. Open while CI runs over 30 minutes: the clean-clone
       run on d7951b2 took 62 min 1 s (66 min 43 s on ef9e877), most of its
       rows' CPU in the adc runs, the residue bench's 30 mismatch samples and
       the 90 calibration and 90 offset samples
   * - 21
     - The latch's injection pair is mirrored about the core's axis rather
       than drawn as a common-centroid group, so a gradient across the core
       is not cancelled there
     - minor
     - Kept: it sits after the preamplifier, whose gain divides its offset;
       the input pair is a common-centroid quad with dummies
     - comparator_offset with 30 samples at every corner on the extracted
       core; a gradient is not simulated
   * - 22
     - At turn-off with a 1.8 V input the bootstrap cascode XM8 takes 2.36 V
       drain to source at tt and 2.45 V at ss, 1.89 V and -40 C, above the
       1.95 V where the 1.8 V models hold, for 0.07 to 0.17 ns a sample
     - serious
     - XM8 is a thick-oxide nfet_g5v0d10v5 held to its own rating
     - The switch_stress bench saves the nodes of every switch device at a
       10 ps step and holds the rows switch_stress_lv, switch_stress_thick
       and switch_forward_bias at every corner
   * - 23
     - At every turn-on BOTTOM and DRIVE fall to -0.44 to -0.56 V, which
       forward-biases their n+ junctions, and XM3, XM5 and XM7 see 2.24 to
       2.45 V for up to 3.5 ns, because SEB releases XM1 before XM4 lifts
       GATE
     - serious
     - A second bottom-plate device, XM11, has its own phase inside the
       switch, released about 1.6 ns after SE rises (tt) and applied at once
       at turn-off, while DRIVE is pulled down from SE
     - switch_forward_bias and switch_stress_lv at every corner
   * - 24
     - The held inputs spanned 10% to 90% of the range while the model's sine
       reaches 94%, and the sample_switch bench turned off no input above
       1.3 V, so findings 22 and 23 passed sign-off
     - serious
     - The stress rows, and held inputs at about 3% and 97% of the range
     - The stress rows, the conversion rows and the residue rows on the new
       held codes
   * - 25
     - The model's agreement row compares whole codes, so an MSB weight or a
       comparator offset off by 0.9 LSB, a gain off by 0.3% or the residue
       scaled by -10 all pass it
     - serious
     - The top-plate voltage before each of the 80 decisions of the
       held-input run is compared with the model's prediction on the same
       bit path
     - The row top_plate_model_lsb (0.1 LSB) at every corner and mode
   * - 26
     - The held-input code error mostly measures quantisation. A perfectly
       linear converter scores the published figures, and a missing code at
       mid-scale scores 0.503 LSB and passes
     - serious
     - A fractional code for each held input from the residue left after the
       last decision
     - The row fractional_code_error_lsb (0.25 LSB) at every corner and mode
   * - 27
     - 16 of 24 altered copies of the model and its benches passed every
       test, among them kT/C halved or taken in Celsius, the comparator noise
       doubled, the residue's sign flipped and the 99th percentile replaced
       by the median
     - serious
     - Known-answer pytest cases for each term, tight enough for a factor of
       two or a flipped sign
     - The model's pytest cases
   * - 28
     - The residue e(v) had no constant term and was fitted to five single
       reads up to 0.8 VDD while the sine reaches 0.94, and the MSB read from
       one array at a time was 0.053 LSB short
     - minor
     - More levels up to the sine's peak, a constant term, and the MSB read
       with both arrays toggled together
     - The model bench's printed fit, and top_plate_model_lsb
   * - 29
     - XM8 conducts only once CLAMP is a threshold below VDD while GATE still
       holds VIN + Vboot, so no sequencing of a 1.8 V device there stays
       within 1.95 V above mid-range inputs. The worst case, ss at 1.89 V and
       -40 C, is on none of the three corners
     - serious
     - The thick-oxide cascode of finding 22
     - The three stress rows again at ss, 1.89 V and -40 C
   * - 30
     - Held inputs leave the model's tracking lag, settling and noise terms at
       zero, so a time constant off by a factor of two passes both top-plate
       rows. The lag alone is about 11 LSB for the near-Nyquist sine at tt
     - serious
     - One co-simulated adc run at tt in fast mode samples eight points of the
       model's -0.5 dBFS near-Nyquist sine and compares the sampled top
       plates with the model's, lag included
     - The row top_plate_sine_lsb (0.25 LSB) at tt in fast mode
   * - 31
     - A capacitor on a preamplifier output moves the trip point by about
       2.9 mV per fF, so a 0.5 mV trim step there is 0.17 fF, a third of the
       smallest gate. Loading the outputs to about 140 fF so that 0.5 fF makes
       0.5 mV takes the ss_cold decision to about 28 ns
     - serious
     - Current trim beside the input pair: lvt 0.55/1 fingers in binary
       groups switched at their source, on one output, with an identical
       array on the other output held at the centre code. Bits 1 and 0 are
       still far below their weights (pecsar design failures, section 9)
     - The rows trim_range (at least 13.2 mV) and calibration_residual (0.5 mV
       rms, mean included) at every corner, and decision time, precharge
       changes and noise at codes 0 and 127
   * - 32
     - A transient run has no device noise, so every calibration on
       transistors ends within a step whatever the vote does, and a broken
       majority passes. A plain search leaves a mean offset of half a step
     - serious
     - Three votes a bit, set from the model of the search with the measured
       noise (pecsar.calibration). The search compares against even codes and
       applies the odd code between them
     - The logic bench's seeded noisy comparator with scripted votes and its
       planted fault broken_majority, the model's known-answer tests, and the
       calibration bench's residual with the .noise estimate as seeded noise
   * - 33
     - At ss_cold a full-scale input sampled before the calibration left 27 mV
       at the first decision of the search and moved the trim code
     - minor
     - Input-short nfet 12/0.15, sized at the 0.9 V common mode
     - The rows calibration_input_settled and calibration_input_code
   * - 34
     - The datasheet claimed every device within the PDK's ratings, but the
       comparator exceeds 1.95 V and the pfets XM2 and XM4 pass 0.1 V of
       forward bias
     - minor
     - Claims narrowed, items opened
     - Open items comparator_device_stress and switch_pfet_junctions
   * - 35
     - Floating trim-group sources moved a conversion's first decision by
       up to 4.3 mV, and code 512's centre converted to 511 at ss_cold
     - serious
     - Every group's sources reset to VSS on CLKB
     - Rows first_decision_shift and order_code_error
