.. ------------------------------------------------------------------------------
.. design_review.rst  faults found in the plan, with their fixes
.. ------------------------------------------------------------------------------

=========================
dabsar plan design review
=========================

1. Result
=========

The plan was reviewed before any design work by reading and hand calculation, with
no circuit simulated. Every fault below was shown with a concrete failing case. The
table gives each case, its severity, the fix taken into the plan and the bench or run
that covers it. A case whose bench is not built yet is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Top-plate sampling turns the top-plate parasitic into gain error
       (113.8 Cp/128 Cu LSB8 at 0.8 V). With Cp at 10 % of the array,
       +0.8 V reads 253 in place of 241, and removing the mean code error
       does not help because the six levels are symmetric.
     - blocks the code rows
     - No dummy unit. Cu is sized so that the array with Cp is 128 Cu
       within 0.5 %.
     - cdac bench (gain_error_pct); conversion at +-0.79805 V
   * - 2
     - One noise level for every decision leaves a window of 0.30 to 0.45
       LSB8 for both ENOB rows, while a switched-tail StrongARM moves its
       noise 1.6 to 2.2 times from ss_cold to ff_hot.
     - blocks enob or enob_gain
     - Two modes: quiet for decisions 1 to 7, noisy for decision 8 and the
       repeats. A charge-limited tail makes the noise follow a fixed charge.
     - comp_noise at tt, ss_cold and ff_hot; the model is pending
   * - 3
     - A PMOS StrongARM rests with both outputs low, so a NAND latch sits in
       its forbidden state through reset and a late clock reads every
       decision as 1.
     - blocks the code rows
     - NOR SR latch, DEC moves only while CLK is low.
     - comp_memory (q_mid_reset_v); conversion with the clock bridge at
       0.3 and 0.7 of VDD
   * - 4
     - At 0.60 V input common mode the PMOS pair has too little overdrive
       for decision 1 at ss_cold, and the sampling gate is weak at mid-rail.
     - blocks codes at ss_cold
     - Input common mode 0.50 V, falling to 0.05 V. The gate is sized for
       tracking at ss_cold mid-rail.
     - comp_delay at both common modes; conversion at ss_cold
   * - 5
     - Noise injected at the converter input freezes when the switch opens,
       so the repeats see the same sample as bit 8 and only dither is shown.
     - the technique is never shown on transistors
     - A comp_repeat bench with a fresh seeded noise sample each period;
       sr_demo stays as the input-dither demonstration.
     - comp_repeat (repeat_binomial, sign-off run); make sr-demo, recorded in
       the input dither demonstration
   * - 6
     - Memory, kickback and leakage had budgets but no bench and no model
       term. 1.4 mV of memory drops the gain to 0.48 bit with CI green.
     - the technique can fail with CI green
     - comp_memory and drift benches, and model terms for both.
     - comp_memory (memory_mv), drift (drift_lsb8), and the model bench,
       which takes both at every corner (enob_gain, sign-off run)
   * - 7
     - Top-plate leakage was budgeted at 1.32 V, but the off PMOS switch
       leaks most at ff, 85 C and 1.08 V.
     - costs margin
     - Budget at ff, 85 C, 1.08 V inside the drift budget.
     - drift_leakage, drift at ff_hot and 1.08 V (sign-off run)
   * - 8
     - The first ENOB budget lines could not both hold at the edges of the
       first noise window.
     - costs margin
     - Budgets recomputed for the two-mode comparator.
     - enob and enob_gain from the model bench at every corner (sign-off run)
   * - 9
     - Drivers built from unit inverters made CI need 60 to 170 CPU minutes.
     - costs CI time
     - One driver cell a side, each inverter sized for its bit; circuit
       faults aimed at the comparator benches.
     - CI wall time, printed by .ci/run
   * - 10
     - Levels 0.1 to 0.2 LSB8 from a transition flip with 0.2 % of gain
       error, and identical codes over the mismatch samples cannot show
       that mismatch acts.
     - blocks model_match and codes_mismatch
     - Levels at code centres; the conversion also prints the residue at
       decision 8.
     - conversion at tt and with mismatch
   * - 11
     - The logic needs 36 to 50 flip-flops, which breaks its first 30 uW
       share.
     - costs margin on power
     - Logic budget 35 uW, total 45 uW, output register clock-gated.
     - power bench at tt

2. Second review
================

The first cut showed the two-mode comparator's thresholds 4.4 to 21.8 mV apart on five
mismatch samples, with supply_step and codes_mismatch missed. The plan was revised to one
trimmed noise level and read again in the same way. Row 12 is the first cut's own
finding; rows 13 to 16 came from the review of the revision. The sign-off run named in
the last column is ``signoff run signoff/dabsar.toml`` on the present design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Two modes need their thresholds within 1 mV, and with a pre-gain near 1
       switched capacitance or a change of pre-gain moves the threshold by
       several mV (4.4 to 21.8 mV measured). The model also took the mode
       offsets from runs without mismatch, so it could not see this.
     - blocks codes_mismatch, enob and enob_gain
     - One noise level for all eleven decisions, trimmed. The noise comes from
       an input RC, so the pair keeps a pre-gain that divides the latch offset.
     - comp_offset and codes_mismatch on five samples (sign-off run)
   * - 13
     - An NMOS pair on a common mode rising to 0.95 V has a pre-gain 4 to 7
       times higher at decision 1 than at decision 8, so decisions 1 to 3 sit
       tens of mV from decision 8.
     - blocks enob and enob_gain
     - Budget of 10, 4, 2 and 1 mV for decisions 1 to 4. The study chose
       alternating bit directions (bit 6 rising, final common mode 0.651 V),
       where the same pair meets it; the rising path gave up to 22.5 mV.
     - comp_offset rows path_decision_1 to path_decision_4 on five samples
       at tt (sign-off run); the study in the design notes
   * - 14
     - A trim fixed at 25 C cannot follow temperature: kT alone moves the
       noise from 0.307 to 0.446 LSB8 between -20 and 85 C (the review's
       figures for the first cut).
     - enob and enob_gain fail on real parts
     - The setting is chosen at the operating conditions from the count
       statistics, after power-up and again after the temperature change
       given in the datasheet. Steps at most 1.12 apart.
     - comp_noise prints every setting, the chosen one and the noise of that
       setting at -20, 25 and 85 C (trim_step, noise_trimmed)
   * - 15
     - An NMOS pair at 0.95 V common mode leaves saturation at the end of
       integration once VDD falls to 0.98 V at ss_cold.
     - blocks supply_step at ss_cold
     - The study measured the margin at 0.98 V (-0.159 V on the rising path,
       +0.219 V for the chosen form), and comp_psr runs at ss_cold with the
       others.
     - comp_psr at every corner on five samples (supply_step, sign-off run)
   * - 16
     - cap_cmim is too coarse for steps of 1.12 on a node of 1 to 2 fF.
     - misses the noise budget
     - The trim switches branches of the pair, each with its own input RC,
       never cap_cmim.
     - comp_noise at every corner (trim_step met, trim_range pending with its
       attempts)

3. Later findings
=================

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Decision time, supply step and the corner codes were judged on the
       schematic comparator. A routing difference of 3 % on a few fF of
       integration node can move the supply step from 1 mV to 2.5 mV.
     - blocks decision_time, supply_step and codes on silicon
     - conversion, comp_delay, comp_psr, comp_offset and drift load the
       extracted sar_comp.
     - sar_comp's layout key in signoff/dabsar.toml; comp_noise on the
       extracted cell in signoff/sar_comp.toml (sign-off run)
   * - 18
     - The model bench read enob_gain 0.49 on sample 1 at tt (4096
       conversions) and at ss_cold (16384), while the analysis of the same
       parameters gave 0.516 and 0.507. The ceiling of the scheme at the
       trimmed noise is 0.54, and decision 1's threshold sits up to 10 mV
       from decision 8's.
     - a row judged on the spread of its own estimate
     - The row figures come from 65536 conversions, where seed 1 lands within
       0.001 bit of the analysis; enob_gain stays a thin margin.
     - model bench at every corner (enob_gain, model_tracks_analysis)
   * - 19
     - The stretch row enob_typ asks for 7.9 bit, above the 7.84 bit at which
       the analysis of an ideal converter peaks (0.24 LSB8 of noise).
     - a stretch row out of reach of the scheme
     - None in the design; the row stays printed, and the list of open items
       names it.
     - model bench at tt (enob_typ, stretch)

4. The drawn core
=================

The plan's step that draws the CDAC, the switches and the drivers was read in the same
way, by reading and hand calculation. Rows 20 to 30 below are its findings. Rows 22 to 24
are fixed in the plan and are covered once the macro, the repeat count and the power
breakdown are built, which signoff/pending lists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - A bit's step 0.1 LSB8 off binary on each side takes the worst ss_cold
       sample's gain from 0.528 to 0.514 (bits 6 and 5) or 0.474 (all seven
       alternating), while a model that scales ideal weights by the MSB's gain
       still prints 0.510.
     - enob_gain fails on silicon with CI green
     - Every bit's step within 0.05 LSB8 of binary on each side and sample;
       the model takes each sample's fourteen steps.
     - cdac bench on five samples (cdac_step_error); model bench per-bit,
       per-side steps
   * - 21
     - The comparator's n-well estimate lived in the sar_cdac schematic, so
       drawing the array would drop it and centre Cu without it (0.2 % of
       gain, 0.22 LSB8 at 0.8 V).
     - costs the CDAC gain budget unseen
     - The estimate sits beside the comparator in sar_analog.spice and in the
       cdac bench; Cu is centred on the extracted Cp plus the estimate.
     - cdac bench on the extracted array (cdac_gain); the tool row
       comp_well_capacitance
   * - 22
     - A sensor-chip line on TopMetal2 over the top-plate straps couples about
       2 fF (0.06 Cu), and a 1.2 V toggle moves a top plate by about 0.5 mV.
     - a placed macro converts wrongly
     - Shields beside, under and over every top-plate wire inside sar_cdac;
       the macro keeps its own TopMetal2 off the array and its LEF obstructs
       every layer there.
     - cdac bench on the drawn array (cdac_coupling); the macro and its LEF
       are the next step (signoff/pending)
   * - 23
     - A part trimmed for seven repeats and switched back to three keeps a
       setting where the gain is 0.49, and an NREP change mid-conversion can
       apply the wrong table.
     - a locked row fails in use
     - NREP registered at the start of tracking; the trim chosen again after
       every NREP change.
     - the next step, the programmable repeat count (signoff/pending)
   * - 24
     - One VDD for the comparator, the drivers and the kit cells cannot give
       the four power shares that the datasheet is to print.
     - the datasheet states unmeasured figures
     - The comparator gets its own supply pin VDDA.
     - the next step, the power breakdown (signoff/pending)
   * - 25
     - Sample 1 at ss_cold put decision 1 10.3 mV from decision 8, over its
       10 mV budget, while the path rows ran at tt only.
     - the locked gain row holds by 0.010 bit
     - The path rows run at every corner on five samples.
     - comp_offset at three corners (path_decision_1 to path_decision_4)
   * - 26
     - The model's tracking deck and comp_offset disagreed by up to 0.75 mV on
       the same sample and setting.
     - the gain row may be judged on a bench artefact
     - The model takes its thresholds from comp_offset's own search; the
       cause is in the design notes, section 1.
     - model bench (comp_offset.sp with ten points)
   * - 27
     - Every sample got the nominal supply sensitivity, while comp_psr shows up
       to 17.8 mV/V with mismatch.
     - ripple_loss and the ENOB rows understate the supply
     - Each sample's own sensitivity from the same search, 100 mV up and down.
     - model bench (ripple_loss)
   * - 28
     - A disabled trim branch conducted from VDD through the enabled pair and
       the tail for the rest of every evaluation: 8.35 of 23.9 uW.
     - a third of the power wasted
     - A disabled branch's source is held at VDD during reset only.
     - comp_energy on the extracted comparator; power bench
   * - 29
     - `make typical` failed on a fresh clone: the simulating targets did not
       build the layouts that signoff/dabsar.toml names.
     - a new user's first run fails
     - Every simulating target builds every drawn leaf; .ci/run runs
       `make typical` first.
     - .ci/run
   * - 30
     - The gain on a fixed sine depends on the die's offset modulo 2 LSB8: at
       0.36 LSB8 with ideal thresholds it is 0.541 at 0 mV and 0.519 at 4 mV.
     - the locked gain row holds only for lucky offsets
     - The model bench reports the worst of eight offsets over 2 LSB8; the
       trim target moves to 0.39 LSB8, where that worst case peaks.
     - model bench at every corner (enob_gain_worst_offset, noise_trimmed)
