.. ------------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=====================
dabsar design notes
=====================

1. Failures met
===============

Each failure met while the first circuit was brought up is kept here with its
cause and its fix. Every figure is from the schematic, as no cell is drawn yet. The
runs named are those of the conversion, cdac and comparator benches at the typical
corner, unless the note says otherwise.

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
     - Open: it is the offset change of section 2 and is listed as pending.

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
The row stays pending until a form of the comparator separates the noise from the
pre-gain.
