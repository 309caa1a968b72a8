.. ------------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=====================
dabsar design notes
=====================

1. Failures met
===============

Each failure met while the circuit was brought up is kept here with its cause
and its fix. Every figure is from the schematic unless it says extracted. The runs
named are those of the conversion, cdac and comparator benches at the typical
corner, unless the note says otherwise, and the rows from "With one noise level"
on come from the comparator study of section 3.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The conversion found no operating point ("timestep too small").
     - The top plates float while the switches are open, d_cosim holds its
       outputs low until its first event (so the switches start open), and
       the NOR latch is bistable. gmin and source stepping both failed.
     - The conversion and power benches start from zero state with uic.
       Reset and the first conversion bring the circuit up.
   * - The first conversion ran one period early in the cosimulation.
     - A reset held low from time zero gives the Verilated logic no falling
       edge, so the asynchronous reset never acted and the counter started
       at 0 in place of 15.
     - The benches raise rst_n at time zero and pulse it low from 6 ns to
       30 ns.
   * - Outputs 32 to 35 of the logic read the values of outputs 0 to 3.
     - ngspice's Verilator shim tests each output bit with a shift of a
       32-bit int.
     - rtl/sar_cosim.sv splits the output vector into two 18-bit halves,
       which d_cosim still lists in order.
   * - The applied input read back as a wrong list of levels.
     - ngspice's compose command took "0.10195 -0.10195" as one expression.
     - The bench measures the applied difference of the two sources at the
       time of decision 8.
   * - Hold slack of 0.02 ns from dp to the word register at the fast corner.
     - dp cleared at the same edge at which the gated word register took it.
     - The plate register sits behind a clock gate of the same form as the
       word register's.
   * - The clock-gate latch closed one inverter delay late.
     - Yosys mapped the negative latch onto a positive latch with an
       inverted clock.
     - The synthesis script legalises it to sg13g2_dllrq_1 with GATE_N on
       the clock.
   * - The power bench read 306 uW, and DEC never changed.
     - SPICE names are case-insensitive, so the buffered nets quiet and cmpen
       inside sar_analog were the ports QUIET and CMPEN. Each buffer drove its
       own input and fought the logic's output at mid-rail, and CLKC stayed
       high, so the comparator never fired.
     - The buffered nets are quiet_buf and cmpen_buf.
   * - The power bench stopped with "timestep too small" on vdd at a clock
       edge (at 1.563 us in a rerun of 2026-12-24 without the decoupling).
     - The 1 Ohm supply with no decoupling.
     - 100 pF of board decoupling on VDD in the bench, as on VREF.
   * - A comparator node qb merged with the port QB.
     - SPICE names are case-insensitive.
     - The quiet-mode cap nodes are cqa and cqb.
   * - The comparator gave wrong decisions at 1 mV.
     - The NOR latch's state loaded outp and outn unequally (memory).
     - Two inverters on each side between the StrongARM outputs and the latch.
   * - In quiet mode at 0.50 V common mode the comparator took 23 ns at tt and
       never decided at ss_cold.
     - The charge-limited tail ran out of headroom with the quiet caps on the
       integration nodes.
     - In quiet mode a PMOS (MQT) holds the tail at VDD, so the quiet mode is a
       switched-tail StrongARM. The pair became 0.44u/0.3u with its well on
       the source node. ss_cold now decides in 12.6 ns.
   * - A larger pair (1u/0.5u) decided faster but cut the noise to 0.22 LSB8.
     - Its drain capacitance adds to the integration nodes.
     - The narrow pair was kept.
   * - A smaller tail cap (54 fF) lowered the noise estimate in place of
       raising it.
     - The tail droops, the integration runs longer and the noise bandwidth
       1/(2 t_int) narrows.
     - The tail cap stays at 200 fF.
   * - A measure with a threshold of {vdd/2} found nothing in the cdac bench.
     - Braces are not expanded inside .control.
     - The threshold is taken from the supply node's own voltage.
   * - comp_psr read 3.97 mV for mismatch sample 4 at all three corners.
     - The searches at the stepped supplies covered only +-4 mV around the
       nominal threshold, so a larger shift was clipped to the window's edge.
       The true shift at tt is 5.53 mV.
     - The stepped searches cover +-16 mV, and a threshold that ends at a
       window's edge withholds shift_mv with an error line.
   * - make clock-threshold failed although the codes at 0.3 and 0.7 of VDD
       were the same.
     - It compared the whole tables, and the residue at decision 8 is read at
       the bridge's clock edge, so it moved by a few microvolts.
     - The target compares vin, code8 and code10 only, and checks that all
       six levels are there.
   * - codes_mismatch missed: samples 2 and 4 read 1.17 LSB8 at tt.
     - In both samples every even code8 became odd (and in sample 1 every odd
       one even): decision 8 runs in the noisy mode, whose offset differs from
       the quiet mode's by more than half an LSB8, so bit 0 is set by the
       offset change and not by the residue of about 3.5 mV.
     - The two modes were dropped (section 3).
   * - With one noise level from the StrongARM's own integration, no form
       of the comparator reached 0.25 LSB8 once its threshold held still.
       The NMOS pairs gave 0.085 to 0.19 LSB8 (study of section 3).
     - The noise of an integrating pair is 2kT gamma over gm t_int, and a
       pre-gain high enough to divide the latch offset leaves gm t_int near
       10 fF V, where 0.37 LSB8 needs about 1.2 fF V.
     - The noise is taken from an input RC instead. A long PMOS channel
       (0.15/2 um, gate on VSS) feeds each pair gate, so the gate carries
       close to kT/C of its own capacitance, fresh in every decision, while
       the cascoded pair keeps a pre-gain near 4.
   * - comp_noise read 1.59 LSB8 for the first input-RC cell.
     - The bench referred the output noise to the outer input, so it
       divided out the RC low-pass that a static input never sees and
       counted the channel's white noise over the whole integration
       bandwidth.
     - The output noise is referred to the pair gates, through the ratio
       of the X-node response to the gate response of an .ac run at the
       same operating point.
   * - Gate loads on the pair gates gave a trim range of only 1.17 to 1.45
       and cost up to a fifth of the noise at setting 0.
     - A MOS load switched by its channel node is never fully off, because
       the floating channel's own depletion capacitance stays in series,
       and loading the gates also shortens the integration, which raises
       the pair's own noise.
     - The trim switches whole branches of the pair, each with its own
       input RC, so a branch that is off loads no gate (section 4).
   * - The threshold moved by up to 1.9 mV for 100 mV of supply at trim
       setting 0.
     - A disabled branch's source floated, and its leakage balance, which
       follows the supply, decided how much the branch conducted.
     - A small PMOS (MU0 to MU2) holds a disabled branch's source at VDD.
       Since the drawn core's step, it does so during reset only (the next
       failure on the static path, below).
   * - One sample still moved 2.07 mV for 100 mV at 0.98 V, ss_cold.
     - With a 0.3 um cascode the pair's drain sat too close to the end of
       saturation at the lowest supply.
     - Cascodes of 0.8 um. The pair keeps 0.22 V of Vds above Vdsat at the
       end of integration at 0.98 V, ss_cold (0.165 V at decision 2).
   * - 0.44 to 0.51 mV of memory (threshold after a 1 less that after a 0).
     - The pair drains ya and yb were charged only through the cascodes,
       whose subthreshold tail kept 2.3 mV of the last decision.
     - MR5 and MR6 reset ya and yb to VDD. The memory fell to 0.004 mV.
   * - The input RC loaded each CDAC top plate with 13 to 15 fF (2.8 fF at
       0.05 V), and the conversion read 242, 186, 69 and 13 at the outer
       levels (CDAC gain -0.93 %).
     - The 2 um channels of the eight pass devices, and the n-wells under
       them, sit on the inputs, and their capacitance follows the input
       voltage.
     - Pass devices of 0.5 um (4.5 to 5.1 fF above 0.5 V, 1.1 fF at 0.05 V),
       which also raised the noise, and Cu re-sized for the measured load with
       an estimate of the wells that the extraction leaves out (CNP, CNN).
       The sampling switch was widened twice for the larger array.
   * - On the first drawn comparator the noise at trim setting 0 fell from
       0.45 to 0.295 LSB8 at ss_cold.
     - The pass devices sat in wells below the input row, and their long
       Metal2 runs to the pair gates added 0.76 to 1.43 fF to each gate net,
       mostly coupling to the neighbouring gate nets.
     - Each pass device was placed under the gate it feeds (0.20 to 0.38 fF a
       gate net). Setting 0 then read 0.333 LSB8, and the latch output wiring,
       which lengthens the integration, was shortened next.
   * - The extracted cell still read 0.333 LSB8 at setting 0, ss_cold (0.411 at
       tt), under the 0.34 floor of the trim.
     - The latch outputs outa and outb carried 7.05 fF each, 2.85 fF of it
       coupling between them where their Metal3 tracks ran side by side, and
       xa and xb 2.1 fF; the extra load lengthens the integration, which
       narrows the noise bandwidth.
     - The latch outputs were re-routed with one empty track on either side
       and the crossing kept short: outa and outb 2.9 fF, xa and xb 0.94 fF,
       and the cell shrank from 474.5 to 415.3 um2. Setting 0 reads 0.409
       LSB8 at ss_cold (comp_noise on the extracted cell, 2026-12-24).
   * - On the re-routed cell the trim step reached 1.147 at ff_hot, from
       setting 3 to setting 4.
     - Branch 0 (0.15u/1.5u) moved the noise by only 1.00 to 1.04 at ff_hot,
       so branch 2 had to make up for branches 0 and 1 together in one step.
     - Branch 0 is 1.0 um long. The steps over the three corners are 1.02 to
       1.104 (comp_noise on the extracted cell, 2026-12-24). A scratch run at
       1.1 um with branch 2 narrowed to 0.27 um gave the same largest step,
       so branch 2 was left as it was.
   * - comp_noise stopped with "timestep too small" on the node between the
       1 TOhm hold and its 1 H inductor (loa), on the extracted cell at tt.
     - That node had no capacitance, and its time constant of L over R is
       1 ps.
     - 1 pF at the far end of each hold inductor. It is shorted by the
       1 mOhm hold in .noise and lies behind 1 H in the transient.
   * - comp_delay found no decision at -1 mV at the final common mode on the
       extracted cell at ss_cold.
     - The drawn cell has a threshold of its own: -1.9 to -2.1 mV at 0.651 V
       and -0.8 mV at 0.50 V, from small unequal loads on the latch outputs
       (clkb couples 0.14 fF to outb and 0.06 fF to outa, VDD 0.85 fF to outa
       and 0.77 fF to outb). A bare -1 mV then lies on the same side as +1 mV.
     - comp_delay first finds the threshold at each common mode and setting
       and then decides 1 mV either side of it, so both cases see an
       overdrive of exactly 1 mV. The threshold is far inside the offset row
       and only moves the converter's offset by a fraction of an LSB8.
   * - The planted fault that tied the gates of MR5 and MR6 to VDD was not
       caught on the extracted cell: memory read 0.27, 0.20 and 0.16 mV at
       tt, ss_cold and ff_hot, under the 0.35 mV row.
     - Not isolated. Without MR5 and MR6, ya and yb recharge only through
       the cascodes; on the drawn cell that leaves less of the last decision
       behind than the row allows, and no run separated the reasons.
     - MR5 and MR6 stay in the cell, since they cut the schematic's memory
       from 0.44 to 0.004 mV. The planted circuit fault became trim branch 0
       drawn at its earlier 1.5 um (trim step 1.147 at ff_hot); once the
       base pair was widened to 0.4 um it read only 1.119 and was no longer
       caught, so the fault is now branch 0 drawn 0.3 um wide, like the pair
       beside it (1.157 at ss_cold). A fault that
       reversed the trim bus was also tried and dropped: it moves no row,
       because the trim rule takes the setting nearest the target whatever
       the order of the settings.
   * - comp_noise stopped with "timestep too small" on a clock-buffer node
       at ff_hot for some settings.
     - The shunt option that the first cut's floating quiet-mode caps needed
       (rshunt) upset the transient's start from the held operating point.
     - The option was removed. Since the static path was removed, a disabled
       trim source and the node hold float during the decision only, from
       VDD, and are recharged in every reset.
   * - The power bench stopped again with "timestep too small" on vdd, just
       after a clock edge, at 0.13 to 1.97 us depending on the run's options;
       a 0.1 ns step cap ran, but took 22.5 minutes.
     - With the new comparator the default absolute tolerances (1 pA, 1 uV)
       left Newton without convergence at some edges. A decoupling ESR, a
       reltol of 1e-3 or 5e-4, a shunt on every node and a 20 pF decoupling
       all failed.
     - The supplies ramp up over 10 ns, abstol is 0.1 nA and vntol 10 uV in
       this bench only, and the power was averaged over the second conversion
       (17 minutes at tt). The bench now averages one period from mid-cycle 1
       of the first conversion (see the CI row below).
   * - A let with a comparison such as (case < 2) left its vector undefined
       in ngspice.
     - In .control, < and > in a let are read as redirection.
     - Benches write lt and gt in let expressions.
   * - A search variable lost its value after the next transient.
     - let creates vectors in the current plot, and every tran makes a new
       current plot.
     - The searches keep their state in the constants plot (setplot const,
       then destroy all) or in string variables.
   * - .ci/run took 1866 s on 8 cores (commit 0ba1b61), over the 30 minutes
       that the work aims for.
     - In the run on commit 6c12821 (1504 s) the power bench took 934 s
       (2.05 us of transient with the logic on transistors), and the
       sign-off hands out runs in the order of the rows: it started only
       after the conversion, noise, delay and supply-step runs, 496 s in.
       comp_delay at tt and ff_hot, 560 s each, started after the offset
       rows, 611 s in.
     - Scratch runs of the power bench at tt with a step cap of 1 ns or
       0.5 ns had not finished after 13 minutes, reltol 1e-3 stopped with
       "timestep too small" on vdd at 0.91 us, and method=trap had not
       finished after 17 minutes. What shortened it: a conversion at a
       constant input repeats itself once the input is tracked, so the bench
       averages one period from mid-cycle 1 of the first conversion (0.14 to
       1.14 us, 1.15 us of transient) with KLU. On the schematic at tt it
       gave 23.93 uW in 525 s (one signoff sim run), as the second conversion
       had in the sign-off of commit 6c12821 (23.93 uW).
       The project's decision_budget row now comes first among the project
       rows, so comp_delay at tt and ff_hot starts beside the power bench;
       the trim rule's noise run in comp_offset and comp_memory skips the
       three temperature reruns (38 s in place of 57 s; a signoff sim run of
       comp_offset on the extracted comparator gave samples 1 and 2 the
       setting and figures of that sign-off). .ci/run on commit 4646838 then took
       1315 s, and every figure of the README results rounds as before.

   * - One threshold search, sourced by comp_delay, comp_offset, comp_psr
       and comp_memory, was tried in place of their four copies.
     - ngspice loads a sourced file, and a script that it runs by name, as a
       circuit of its own: in a scratch deck, after either one the listing
       showed the script as the circuit, or the bench's own node was gone.
     - Each plain deck keeps its own halving loop, in one form: tran 20p, Q
       against QB at the reading time, the upper half kept when Q is high.
   * - The first threshold-tracking deck for the model (twelve segments of
       thirteen halvings, tran 50p) was still in its transient after 2.5
       minutes at tt, and then read every segment at the wrong time.
     - A tstep of 50p caps the step at 50 ps over 12 us. The segment starts
       were computed in a let with < and >, read as redirection, and decision
       8's threshold was kept in the tran plot, which destroy all removed, so
       the decision-time cases ran at the deck's default inputs.
     - The deck was split: model_threshold tracks decisions 1 to 8 on each
       mismatch sample (the first segment nine halvings of 40 mV, each later one
       seven halvings of 10 mV from where the last ended, 66 periods, 37 s at
       tt in a scratch run), and model_comparator holds supply, memory and
       decision time at the nominal sample. The lets use lt, gt and eq, and
       the threshold is kept as a string. Two scratch runs of the old form
       with tstep 0.5n and 2n took 130 s and 119 s and gave thresholds
       within 0.14 mV of each other, so the step cap is not what sets the
       time, and a threshold repeats to about 0.2 mV (0.03 LSB8).
   * - The flow's timing script crashed OpenSTA (signal 11 in
       Properties::getProperty) after the setup report.
     - The slack was read from a path end after report_checks had run its
       own path search, which frees the path ends found before it.
     - The slack is read first and the report printed after it. The routed
       sar_ctrl then gave 2.941 ns setup slack (slow, 5 % derate), 0.091 ns
       hold slack (fast) and no routing violation, in a scratch run of
       scripts/flow.sh (3.6 minutes).
   * - The model bench missed enob_gain: 0.4924 at tt (4096 conversions)
       and 0.4912 at ss_cold (16384), both on sample 1, in signoff sim runs
       on the extracted comparator.
     - The figure is the difference of two ENOBs from one record. On sample
       1's parameters at tt, seeds 1 to 5 gave 0.492 to 0.530 at 4096
       conversions and 0.502 to 0.521 at 16384, and seed 1 is the lowest.
       The analysis of the same parameters gives 0.516 (tt) and 0.507
       (ss_cold). The ceiling at the trimmed noise is 0.54 for ideal
       thresholds.
     - The row figures come from 65536 conversions, where seed 1 gave
       0.516 and 0.507, as the analysis does. The five samples run side by
       side, three at a time; ff_hot then gave enob_gain 0.519 and
       sndr_error_db 0.019 in 8.2 minutes (signoff sim).
   * - model_match converted level 1 (+0.79805 V) to 241 in the model and
       242 on transistors at tt, 5 of 6 levels matched.
     - The transistor conversion leaves a residue of -10.0 mV at decision 8
       there, against 3.5 to 3.7 mV at the other levels, so its sampling
       error near full scale (the codes row reads 0.83 LSB8 at tt) is about
       1 LSB8. The model takes the CDAC gain from the MSB step only, so an
       error of the sampling near full scale does not reach it.
     - None in the model; the row asks for 5 of 6 and is met.
   * - model_threshold stopped with "timestep too small" on node vdd in 3
       of about 25 scratch runs, each on one mismatch sample, and
       model_comparator once.
     - The decks fed the comparator from a source behind 1 Ohm with no
       capacitance on the supply node.
     - Both decks put 100 pF on VDD. A scratch copy ran the stopped sample,
       and the thresholds moved by at most 0.06 mV. In the sign-off by
       .ci/run on commit 7254651 the same stop still came on sample 5 at tt
       and sample 1 at ss_cold, so the model bench now runs a stopped
       tracking deck once more with its step cap at 0.4 ns in place of
       0.5 ns. Both stopped runs then finished in scratch runs, with
       thresholds within 0.25 mV of the earlier runs of those samples.
   * - make datasheet stopped at the end of .ci/run on commit 7922f25:
       "row enob_typ has no item in the report".
     - signoff prints a stretch row as a note and gives it no item in
       report.json, and the datasheet asked every row for one.
     - A stretch row is judged in the datasheet from its values against its
       limits. The fixed script built doc/datasheet.rst from that run's
       build tree in 14 s; no whole run of .ci/run was made on the fix.
   * - .ci/run took 3419 s on commit 7254651 and 3097 s on 7922f25, over the
       30 minutes aimed for (1315 s on 4646838, before the model, the flow
       and comp_repeat). On commit 0046526 it took 2112 s in a clean clone
       on 2026-12-25 (spec stage 1478 s, faults 557 s).
     - The spec stage of dabsar took about 39 minutes with eight runs side by
       side: comp_delay near 17 minutes at each corner, the power bench near
       15, and the model bench (trim rule, CDAC, drift, comparator, five
       threshold runs and fifteen model runs) near 8 at each corner. The
       faults stage runs after it, and comp_gate_labels reruns the model bench
       at three corners (746 s in all).
     - The threshold searches of comp_psr, comp_delay, comp_memory and
       comp_offset first halve a narrow window drawn on the grid of the wide
       search (comp_psr: +-8 mV around the last setting's nominal threshold,
       +-2 mV around it at the stepped supplies; comp_delay: +-2.5 mV around
       the last setting's at the same common mode; comp_memory: +-0.23 mV
       around the threshold after a 1; comp_offset: +-10 mV around decision
       8), so each ends in the same step as the wide search, which runs only
       when the narrow one ends at its edge. In signoff sim runs at tt on the
       nominal sample, comparator extracted, every row figure was the same as before (comp_offset's
       echoed distance_3 read 0.507813 in place of 0.507812), with 163
       decisions of 216 in comp_psr (113 s in place of 174 s), 150 transients
       of 192 in comp_delay, 22 of 29 in comp_memory and 48 of 60 in
       comp_offset; a scratch copy of each of the first three with its
       narrow window moved off the threshold ran the wide search and gave the
       same figures. The model bench runs the noise of each setting, then
       the CDAC, drift, comparator and five threshold decks, then its fifteen
       model runs and five analyses, each group side by side (117 s at tt in
       place of 256 s), and model_match runs its four decks side by side (144
       s in place of 238 s). Its ripple pair runs 4096 conversions in place
       of 16384 (on the five samples at tt the loss read -0.003 to 0.003 bit,
       against -0.001 to 0.002). pytest and the rule script run beside the
       sign-off. A single setting's noise run on its own differs from the
       same setting in the eight-setting run by up to 0.05 % (0.410079
       against 0.409901 LSB8 for setting 1 at tt), so the model bench's enob_gain
       at tt moved from 0.5148 to 0.5147.
       Tried and not kept: a step cap of 50 or 100 ps in place of 20 ps in
       comp_psr (scratch runs at tt, comparator extracted) ran up to three times faster but moved
       the shift of setting 0 by 0.06 and 0.19 mV; running decision_budget
       one setting a run at tt and ff_hot, and the model bench at a lower
       priority, gave 1642 s on commit 5a27867 against 1632 s on 4c12fa0 (the
       split runs cost more in all, and a starved model bench held its share of
       the sign-off's cores longer). This machine's eight cores deliver about
       six single-thread runs at once (a conversion takes 143 s alone and 190 to
       245 s beside seven others), so the wall time follows the work in all.
       .ci/run on commit 14c4db7 in a clean clone with an empty HOME then took
       1618 s (spec stage 1312 s, faults 279 s). Every figure was that of the
       run on 0046526 but the model bench's, whose enob, enob_gain and
       model_tracks_analysis moved in their fourth digit and ripple_loss to
       0.003 bit at most. comp_delay at tt and ff_hot, handed out last of the
       long runs (784 s in), still ends the spec stage. The same run on commit
       d5cb8db, which only moves the model's thread-pool helper, took 1526 s
       with the same verdicts and figures.
   * - With every leaf drawn, .ci/run took 2478 s on commit cd344f6 in a clean
       clone with an empty HOME (spec stage 1707 s, faults 599 s), over the
       40 minutes aimed for.
     - In each model bench and model_match the memory deck, model_comparator,
       now tracked at a 20 ps step cap, was the last of the side-by-side runs
       (8 minutes at tt under the sign-off's load, 138 s alone), and the
       fault comp_gate_labels reruns the model bench at three corners. The
       eight offsets of each sample cost 2.3 s an analysis at 16384 points.
     - model_comparator tracks memory at 50 ps and keeps 20 ps for its
       decision-time runs (69 s alone, the same memory and decision time at
       tt), and the offsets are analysed on 4096 points, which give the
       16384-point figures to 1e-4 bit. .ci/run on commit 45ee44a then took
       2150 s (spec stage 1564 s, faults 364 s), exit 0, with the same
       figures as on cd344f6 for every row of both runs. That run also
       holds cdac_step_error and cdac_tracking at every corner, which ran
       at tt only on cd344f6 because a row with samples and no corners
       takes its samples at the typical corner.
   * - The first candidates for a planted circuit fault that moves a model
       figure were not caught: the reset devices of the integration nodes
       gated by VDD (memory -0.42 mV, enob_gain 0.501 at tt), the input RC
       devices made longer, and an extra 1 fF on one latch node (path
       distances 8.3, 5.0, 2.3 and 0.7 mV, enob_gain 0.497).
     - The trim rule absorbs a change of noise within its range, and the
       memory and path shifts that a single slip gives stay small against
       the 0.37 LSB8 noise.
     - The fault kept (comp_gate_labels) joins the gates of the trim
       branches to the pair's, so every setting is quieter than the target
       and the rule can only take setting 0 (0.289 LSB8 at tt); the model's
       enob_gain then reads 0.448 to 0.466 on the five samples at tt
       (scratch runs, 65536 conversions), against 0.517 to 0.533 unpatched.
   * - The model's threshold-tracking deck and comp_offset disagreed. At tt
       on sample 3 at setting 3, the deck put decision 8 at 11.10 mV and
       decisions 2 to 7 0.4 to 0.75 mV below it, where comp_offset's static
       search gave 10.64 mV and decision 4 0.08 mV from it.
     - Two causes, found in scratch runs at tt on sample 3 with the
       extracted comparator. First, the deck's step cap. At setting 3 its
       decision 8 read 11.10, 10.43, 10.41 and 10.65 mV with caps of 0.5 ns,
       100, 50 and 20 ps, against comp_offset's 10.64 at 20 ps. At setting 2
       (the one the trim rule now takes) and 20 ps it read 9.936 mV against
       comp_offset's 9.941. Second, the deck fires the comparator every
       period, while the converter rests it five periods before decision 1.
       At the 0.50 V common mode of decision 1 the tracked threshold read
       10.32 mV at 20 ps, 0.48 mV lower than 10.80 mV from a reset as long as
       the operating point. Decisions 2 to 7 read 0.05 to 0.11 mV from the
       static figures. Memory at 20 ps read 0 at 0.50 and 0.651 V
       (threshold after a forced 1 less that after a forced 0), so the
       shift does not depend on the last decision.
     - The model bench takes every threshold from comp_offset.sp itself,
       which searches decisions 1 to 8 and the supply 100 mV up and down when
       it is given ten points in place of five, so the path rows and the
       model read the same search on the same grid (9.941, 10.801, 9.746,
       10.098, 9.902, 9.980, 10.020 and 9.980 mV for decisions 8 and 1 to 7,
       94 s). The tracking deck was removed, and each sample's own supply
       sensitivity comes from the same search. model_comparator keeps memory
       (a difference of two thresholds of one run) at a 50 ps step cap and its
       decision-time runs at 20 ps; at tt memory read 0 at 50 and at 20 ps,
       and the decision time 1.4450 and 1.4462 ns (69 s against 138 s).
   * - The model bench's first run with each sample's own supply sensitivity
       read 0.000 mV/V on all five samples at tt.
     - comp_offset.sp took the supply step of each point from a vector built
       with ngspice's compose ... values; for a list that starts with eight
       zeros, compose kept nine entries, all zero.
     - The step is computed from the point's number. Sample 3 at setting 2
       then read -3.52 mV/V (the tracking deck at 20 ps gave -3.32).
   * - The comparator drew 0.80 to 0.83 pJ a decision at settings 0 to 3 at
       tt (comp_energy on the extracted cell), 8.35 of the converter's 23.9 uW.
     - A disabled trim branch's source was held at VDD through the decision.
       Once ya and yb fell, its pair conducted from VDD through the enabled
       pair and the tail to VSS until the next reset.
     - MU0 to MU2 take their source from a node hold, which MH (PMOS
       0.15/0.13 um, gate on clkb) ties to VDD during reset only. The
       energy fell to 0.089 to 0.104 pJ (signoff sim at tt, extracted).
       Adding MH changed the order of the extracted devices and so redrew
       the five mismatch samples. Each path row was then met at every corner.
   * - A flip of the SR latch cost about 33 fJ more than a repeated decision.
     - Q and QB ran 0.21 um apart, with 5.7 fF between them.
     - QB moved 0.58 um from Q (2.8 fF, about 25 fJ a flip).
   * - comp_energy still read 0.1040 pJ at setting 0 at tt (limit 0.1), with
       settings 1 and 2 at 0.1016 and 0.1032.
     - Q crossed the cell on Metal3 beside the clkb track (2.31 fF) and QB
       (2.80 fF), and the SR latch and its drivers were 0.6 um wide.
     - Two further attempts: Q on Metal5 (clkb coupling 0.37 fF, QB 1.59 fF)
       gave 0.1007 pJ, and the SR latch and its drivers at 0.3 um then gave
       0.0981 pJ at setting 0 and at most that at every other setting (signoff
       sim at tt, extracted). The narrower latch needed its qs strip drawn
       0.58 um long for the Metal1 area rule. Both changes reordered the
       extracted devices and so redrew the mismatch samples; with the devices
       put back in the earlier order, sample 3 at ss_cold read the earlier
       offset and distances within one search step.
   * - The drawn array's top plate had 81.5 fF of wiring.
     - A Metal5 shield lay under every TopMetal1 strap.
     - The straps between units run over bare substrate, where no line
       moves, and shields stay only where bottom-plate lines cross. The
       wiring fell to about 48 fF.
   * - The first common-centroid placement of the array gave a step error
       of 0.023 LSB8 on the worst mismatch sample.
     - Bit 4 took the centre columns and bits 2 and 3 the edges.
     - A placement written by scripts/gen_sar_cdac.py gives each bit its
       share of the field's second moments and of the edge sites (0.0165
       LSB8 on the worst sample).
   * - Above a unit side of 6.64 um the extracted top plate gained about
       41 fF.
     - The straps then lie more than 8 um apart, beyond Magic's fringe halo,
       so the shielding of one strap by the next is no longer seen.
     - The unit side stays below 6.64 um, with a warning in the script.
   * - The drawn switch tracked about ten times worse than its schematic at
       ss_cold (0.0166 against 0.0014 LSB8 with 4.85 um units).
     - Its 2.5 um fingers are weaker than one wide device at mid-rail, slow
       and cold (narrow-width effect); the schematic with ng=2 and ng=4
       gives the extracted figure.
     - See the next failure.
   * - Once the array was drawn, tracking failed its 0.1 LSB8 on all five
       samples at ss_cold (0.118 to 0.546 LSB8, cdac bench, extracted
       leaves, 6.0 um unit).
     - The drawn NMOS of 2.5 um fingers, weak at mid-rail and cold, charged
       about 7 pF of top plate.
     - The NMOS is two 5 um fingers (10 um); the PMOS stays four 2.5 um
       fingers, since it helps little at mid-rail and adds to Cp. Tracking
       then read 0.0044 to 0.0204 LSB8 on the five samples at ss_cold.
   * - The wider switch left the gain at -0.397 % at tt with a 6.0 um unit.
     - It adds about 4 fF to each top plate's Cp (88.2 fF in all: array
       wiring 55.7, switch 16.0, comparator input 7.5, n-well estimate 9).
     - Unit side 6.6 um (66.4 fF), below the halo step: -0.166, -0.245 and
       -0.341 % at ss_cold, tt and ff_hot.
   * - The driver's bit 6 took 32.2 ns to settle at ss_cold once loaded as
       drawn (budget 28 ns).
     - The drawn bit 6 plate carries 0.59 pF of extracted line, shield and
       neighbour capacitance besides its 64 units; the first bench assumed
       2 to 8 fF.
     - Bits 6 and 5 in four fingers (8/4 um and 6/3 um): 17.1 ns.
   * - Layout slips met while the leaves were drawn: TopMetal1 notches
       (TM1.b, 62 errors) beside the array's spine, bottom plates shorted by
       the edge of a cut-out band, Metal1 and Metal2 under their least area at
       the comparator's qs strip and hold vias, and a driver whose output
       columns were skipped for one-finger inverters (LVS).
     - Contacts drawn over whole unit plates, a band edge on the last
       column's plates, contact strips shortened by narrower devices, and a
       loop bound in the driver script.
     - Each unit's contact lies under its strap only, the band edge was
       moved, the strips and pads were drawn longer, and the loop bound was
       corrected. DRC and LVS were clean on every leaf afterwards.
   * - The first readings of the new leaf benches were wrong: drv_settle read
       62.5 ns, and tgsw_track 0.046 LSB8.
     - drv_settle's window ran into the next input edge, and tgsw_track read
       the plate where S crossed half supply, after the NMOS had turned off,
       so charge injection counted.
     - The settling window ends at 82 ns, before the next edge, and the
       tracking error is read 0.5 ns before S starts to fall.
   * - path_decision_1 read 10.86 mV at ss_cold on sample 3 (limit 10), in
       the sign-off of commit 45ee44a, after reading 11.37 mV and then at
       most 4.34 mV on earlier draws of the samples.
     - Decision 1's threshold follows the pair's own mismatch at about 0.28
       of it: in scratch runs at ss_cold, 20 mV on M1 moved the threshold
       12.5 mV at 0.651 V and 6.9 mV at 0.50 V of common mode, so the spread
       of the distance is about 5 mV sigma. Each change to the comparator
       reordered its extracted devices and redrew the samples.
     - None yet; the row is on signoff/pending. A smaller pair mismatch
       (larger pair) or a common-mode-independent input RC are the
       candidates, and each moves the noise and the trim.

2. Supply step with mismatch
============================

The supply_step row (at most 2 mV for 100 mV, five fixed-seed samples) is missed. Three
attempts were recorded. Each ran comp_psr on the schematic with the row's five samples.

.. list-table::
   :header-rows: 1
   :widths: 40 12 24 24

   * - Attempt
     - Corner
     - shift_mv over five samples
     - Noisy-mode offsets
   * - First cell: pair 0.4u/1u, charge-limited tail in both modes
     - tt
     - 1.16 to 2.78, two samples over
     - -25 to +11 mV
   * - Latch NMOS M5 and M6 from 0.5u/0.13u to 1u/0.4u (reverted: noise fell
       to 0.311 LSB8 and the offsets grew)
     - ss_cold
     - 1.03 to 3.34, four samples over
     - beyond +-32 mV in two samples
   * - Quiet mode on a switched tail, pair 0.44u/0.3u with its well on the
       source (the present cell)
     - ss_cold, and tt after the bench's window was widened
     - 0.84 to 3.97 at ss_cold, read through the clipped +-4 mV window;
       0.72 to 5.53 at tt with the full window, one sample over
     - -30.2 to +30.7 mV

The shift follows each sample's offset at about a tenth of it. The cause is the
pre-gain of the input stage. For 2.8 mV rms of kT noise gm times t_int is only about
2 fF times 1 V, so the pre-gain onto 1 to 2 fF integration nodes is about 2 and the
latch's own offset is divided only by that. Larger latch devices add their capacitance to
those nodes, so the product of their threshold spread and the node capacitance, and with
it the offset, grows with their size. The same mechanism sets the offset change between
the modes (up to 23 mV), because the two modes have pre-gains that differ by about four.
These attempts belong to the two-mode comparator of the first cut. The comparator of
section 3 separates the noise from the pre-gain and meets the row.

3. Comparator study
===================

The two modes of the first cut are gone, and every decision runs with one noise level.
Four forms were compared on the comparator alone before the rest was changed. Each was
simulated with the kit's models in scratch decks that use the fixture of the project's
comparator benches (inputs on 2 pF top plates behind 1 kOhm, clock through a kit buffer,
supply behind 1 Ohm), on 2026-12-24. The thresholds were searched at the common modes
of decisions 1 to 4 and 8 of each form's own path and at VDD +-100 mV, on five
fixed-seed mismatch samples at ss_cold, where the supply step takes VDD to 0.98 V. The
noise is the .noise estimate at trim setting 0. Saturation is Vds less Vdsat of the
pair at the end of integration at 0.98 V, ss_cold, at the final common mode. The
table gives each form's figures against the budgets.

.. list-table::
   :header-rows: 1
   :widths: 24 13 15 20 12 8 8

   * - Form and path
     - Noise, LSB8 (ss_cold, tt, ff_hot)
     - Offset at decision 8, mV
     - Largest distance of decisions 1 to 4 from decision 8, mV
     - Supply step, mV
     - Pair saturation, V
     - Decision at 1 mV, ns
   * - A. PMOS pair, charge-limited tail (the first cut in its noisy mode),
       bits falling, final common mode 0.054 V
     - 0.333, 0.453, 0.594 (first cut, sign-off run)
     - -24.1 to 28.1
     - 31.2, 21.5, 12.4, 6.4
     - 2.23 to 7.34
     - -0.116
     - 12.6 (first cut)
   * - B. NMOS pair, switched tail, bits rising, final common mode 0.946 V
     - 0.121, 0.152, 0.188
     - -18.5 to 32.9
     - 22.5, 15.5, 9.2, 5.2
     - 0.39 to 7.38
     - -0.159
     - not run
   * - C. NMOS pair, switched tail, bits alternating (bit 6 rising), final
       common mode 0.651 V
     - 0.085, 0.110, 0.146
     - -18.7 to 29.0
     - 4.5, 3.0, 1.3, 0.66
     - 0.04 to 1.02
     - 0.097
     - 5.3
   * - D. As C, with a cascode on each pair drain and an input RC in front of
       each pair gate, trim by pair branches (the chosen form)
     - 0.39, 0.44, 0.52
     - -2.4 to 24.9
     - 6.3, 2.2, 1.2, 0.51
     - 0.12 to 0.74
     - 0.219
     - 12.7
   * - Budget
     - 0.34 to 0.41 after trim
     - inside +-40
     - 10, 4, 2, 1
     - 1
     - above 0
     - 15

A PMOS pair on the alternating path with bit 6 falling (final common mode 0.349 V) was
not simulated. Its overdrive comes from VDD, as in form A, whose supply step the study
shows, and it has the noise limit of forms B and C.

Forms A and B leave saturation at the end of integration at 0.98 V, and their pre-gain,
and with it the latch offset that reaches the input, changes by several times along
their paths. Form C holds its threshold, but a StrongARM whose pre-gain divides the
latch offset integrates gm t_int of about 10 fF V, and its noise stays a third of the
target at every corner. Form D keeps that pre-gain and takes its noise from a PMOS
channel of 0.5 to 2 MOhm in front of each pair gate. The channel and the gate form a
low-pass whose pole lies below the integration bandwidth, so each decision sees close to
kT/C of the gate node, drawn fresh in every period because the time constant is a few
ns against a period of 62.5 ns. The cascode keeps the X-node swing off the gates, which
would otherwise load them with Miller capacitance and kick them. Form D was taken. Its
figures in this table are from the study; the results table of the README gives those of
the sign-off run.

4. Trim range
=============

The budget asks for eight settings at most 1.12 apart with a range of at least 1.9. The
steps are met and the range is not. Three forms of the trim were recorded on the study
decks at trim settings 0 and 7.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Attempt
     - Noise at settings 0 and 7, LSB8
     - Range
   * - NMOS gate loads on the pair gates, 0.3 um wide and 0.3, 0.6 and 1.2 um
       long, switched at their channel node to VSS
     - ss_cold 0.305 and 0.241, ff_hot 0.444 and 0.406
     - 1.27 and 1.09
   * - The same loads with a fixed 0.3 by 0.3 um load on each X node
     - ss_cold 0.288 and 0.199, ff_hot 0.388 and 0.302
     - 1.45 and 1.28
   * - NMOS loads with the channel on the gate and the trim line on their
       gate (on when NTRIM is high)
     - ss_cold 0.322 and 0.275, ff_hot 0.483 and 0.411
     - 1.17 and 1.17
   * - Pair branches with their own input RC, enabled by NTRIM (the
       present cell, study deck)
     - ss_cold 0.386 and 0.248, ff_hot 0.515 and 0.353
     - 1.56 and 1.46
   * - The same, drawn and extracted, branch 0 at 1.0 um (sign-off run of
       2026-12-24)
     - ss_cold 0.409 and 0.279, tt 0.474 and 0.319, ff_hot 0.542 and 0.373
     - 1.465, 1.484 and 1.454

The range is bounded from below by the pair's own integration noise. A gate load or
an enabled branch lowers the kT/C part, but it also shortens the integration, because
the gate droops less under the kickback or the branch adds current, and the pair's
noise rises. At ff_hot the pair alone contributes about 0.3 LSB8, so no setting goes
much below 0.35 LSB8 there, and a larger branch (0.6 um in place of 0.3 um) moved the
quietest setting by only 0.003 LSB8. The range of 1.46 to 1.56 still covers the spread
of the noise over the three corners at setting 0 (1.33), and the trim rule finds a
setting inside 0.34 to 0.41 LSB8 at each of them (on the extracted cell 0.364 to
0.373), so the trim_range row stays on the pending list with its best figure.

5. Crossings of the ranges
==========================

The command of ``make crossings`` (signoff sim on crossings/crossings.toml, benches
cdac, drift, comp_noise and comp_delay, no mismatch, the comparator extracted) was run
once on 2026-12-24 from 19:44 UTC. Each row it repeats was met at all four crossings.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - slow_cold (ss, 1.08 V, -20 C, passives wcs)
     - fast_hot_low (ff, 1.08 V, 85 C, passives bcs)
     - slow devices, fast passives (ss, 1.2 V, 25 C)
     - fast devices, slow passives (ff, 1.2 V, 25 C)
   * - CDAC gain error, %
     - 0.044
     - -0.035
     - -0.029
     - 0.050
   * - CDAC settling, ns
     - 11.8
     - 5.9
     - 9.9
     - 7.1
   * - Drift over the repeats, LSB8
     - 2.3e-6
     - 1.4e-5
     - 2.3e-6
     - 6.4e-6
   * - Noise at settings 0 and 7, LSB8
     - 0.409, 0.279
     - 0.566, 0.389
     - 0.471, 0.310
     - 0.489, 0.332
   * - Setting chosen, its noise, LSB8
     - 1, 0.370
     - 7, 0.389
     - 3, 0.365
     - 4, 0.366
   * - Largest trim step
     - 1.104
     - 1.088
     - 1.135
     - 1.096
   * - Slowest decision at 1 mV, ns
     - 15.5
     - 2.1
     - 9.2
     - 2.1
   * - Threshold at 0.50 V and 0.651 V, setting 0, mV
     - -0.8, -1.9
     - -2.7, -5.1
     - -1.2, -2.2
     - -2.2, -3.8

Two findings. The largest trim step reaches 1.135 at slow devices with fast passives,
from setting 0 to setting 1: branch 0 moves the noise more there (1.135) than at
slow_cold (1.104), which differs in supply, temperature and passives. That crossing is not a sign-off corner and the trim
rule still lands at 0.365 LSB8 there, but a designer trimming at that condition sees
one step above the 1.12 budget. The drawn cell's own threshold grows to -5.1 mV at
fast_hot_low at the final common mode; it stays far inside the offset row, and the
distance between the common modes of decisions 1 and 8 (2.4 mV) inside its 10 mV
budget.

6. Budgets on the drawn cell
============================

Two of the plan's budgets, held as project rows, were met on the schematic and missed on
the extracted cell in the sign-off run of 2026-12-24 (19:42 UTC). The locked rows over
them (2 mV and 25 ns) were met.

Decision time: 15.5 ns at ss_cold for trim setting 0 at the common mode of decision 1,
against 15 ns; the other settings decided within 9.4 ns, and the schematic gave 12.7 ns.
Scratch runs of comp_delay at ss_cold, setting 0, 0.50 V, on the extracted netlist with
devices re-sized in it, gave 12.5 ns for a base pair of 0.4u/0.2u (from 0.3u/0.2u),
15.4 ns for latch NMOS of 0.3 um length (from 0.4 um), and no decision at -1 mV for a
pair of 0.16 um length, whose threshold moved to -2.2 mV. The base pair is now 0.4 um
wide in the schematic and the layout, and the input row sits 0.05 um higher to keep the
n-well space. The sign-off by .ci/run on commit 0ba1b61 then read 12.5 ns at ss_cold, 3.5 ns
at tt and 1.8 ns at ff_hot, and the row is met.

Supply step: 0.28 to 1.47 mV over the five samples at the three corners, against 1 mV;
the schematic gave at most 0.82 mV at 0.98 V, ss_cold. The shift is largest for the step
down to 0.98 V and at the low trim settings. Three attempts were recorded, each a scratch
run of comp_psr on sample 3 at ss_cold (the worst, 1.47 mV) on the extracted netlist:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Attempt
     - shift_mv, sample 3, ss_cold
   * - Every wiring capacitance of an a-side net set equal to its mirror's
       (the mean of the two), to test the drawn cell's unequal loads on outa
       and outb as the cause. Without mismatch the same change took the
       shift from 0.34 to 0.16 mV.
     - 1.53
   * - Base pair 0.4u/0.2u (the present cell)
     - 1.34
   * - Base pair 0.4u/0.2u with 2 fF more on each X node, for more pre-gain
     - 1.28
   * - Base pair 0.4u/0.2u with latch NMOS of 1.2 um width (from 0.8 um)
     - 1.34

The same sign-off, with the 0.4 um pair, read 0.16 to 1.78 mV, two of the fifteen
samples over 1 mV (sample 1 at tt, 1.34, and at ss_cold, 1.78); the wider pair moved
sample 3 down and sample 1 up. The unequal loads account for about half the shift of the nominal cell (0.34 to 0.16 mV)
but not for that of the samples, which follows each sample's mismatch; more pre-gain or a
larger latch moved it by a tenth at most. Neither the extra X-node load nor the larger
latch was kept, since neither brought the row within reach and each adds load to the
nodes that set the decision time. The row stays on the pending list with its best figure.
