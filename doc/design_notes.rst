.. ------------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=====================
dabsar design notes
=====================

1. Failures met
===============

Each failure met while the first circuit was brought up is kept here with its
cause and its fix. The runs named are those of the conversion, cdac and
comparator benches at the typical corner, unless the note says otherwise.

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
   * - A measure with a threshold of {vdd/2} found nothing in the cdac bench.
     - Braces are not expanded inside .control.
     - The threshold is taken from the supply node's own voltage.
