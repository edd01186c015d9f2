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
Findings 12 to 14 came from a second reading of the plan.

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
     - SPD selects CLK_FAST or CLK_SLOW in a kit mux cell, and the slow run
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
     - Bootstrapped switch with its resistance change below 300 Ohm at ss_cold
     - sample_switch prints ron_spread_ohm, held by the row
       switch_resistance_spread; the model's tracking term is not built yet
       and stands in the pending list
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
     - Not covered yet: the model is not built and stands in the pending list
       with this rule
   * - 8
     - The SNDR budget used a full-scale sine and was 0.5 dB optimistic
     - minor
     - Budget restated at -0.5 dBFS with 0.95 attenuation
     - Not covered yet: the model is not built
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
     - adc prints its best-fit gain, which holds the attenuation; the model's
       measured parasitic is not built yet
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
     - cdac_step prints the step of every group; the model is not built yet
       and carries this rule in its pending row
   * - 14
     - Offset and noise were judged only on the schematic, so an extracted
       core 0.7 mV worse would pass, and the adc bench would lose its wiring
       capacitance once the core is drawn
     - serious
     - comparator_offset and comparator_noise also run in the configuration
       of the drawn core with the 4 mV and 1.0 mV limits, and the adc and
       model benches load the extracted core
     - Not covered yet: the layout is not drawn and stands in the pending
       list with this rule
