// ------------------------------------------------------------------------------
// sar_comp_model.sv  noisy comparator with threshold path and SR latch
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_comp_model (
    input  logic clk,
    input  logic cmpen,
    input  real  vresidue,
    input  real  vdd,
    output logic dec
);

    import sar_model_pkg::*;

    initial dec = 1'b0;

    // ==========================================================================
    // Clock period
    // ==========================================================================

    realtime rise_last = 0.0;
    realtime rise_now;
    realtime period    = 0.0;

    always @(posedge clk) begin
        rise_now  = $realtime;
        period    = rise_now - rise_last;
        rise_last = rise_now;
    end

    // ==========================================================================
    // Decision
    // ==========================================================================

    // Decisions 9 to 11 are the repeats at decision 8's threshold, on a
    // residue that drifts linearly from decision 8 to the third repeat.
    integer decision = 0;
    real    threshold;
    real    drift;
    real    noise;
    real    overdrive;
    real    t_decision;
    real    t_left;

    always @(negedge clk)
        if (!cmpen) begin
            decision = 0;
        end else begin
            decision++;

            threshold = 1e-3 * (threshold_mv[decision > 8 ? 8 : decision]
                                + supply_mv_per_v * (vdd - vdd_nominal)
                                + memory_mv * (dec ? 0.5 : -0.5));
            drift     = decision > 8 ? drift_lsb8 * LSB8 * (decision - 8) / 3.0 : 0.0;
            noise     = noise_lsb8 * LSB8 * $dist_normal(seed, 0, 1000000) / 1.0e6;
            overdrive = vresidue + drift - threshold + noise;

            // The SR latch keeps its old state when the decision is not done
            // before the next rising edge, where the logic reads DEC.
            t_left = period - ($realtime - rise_last);
            if (overdrive != 0.0) begin
                t_decision = t_decide_ns + tau_ns * $ln(1e-3 / (overdrive < 0.0 ? -overdrive : overdrive));
                if (t_decision < 0.0)
                    t_decision = 0.0;
                if (t_decision < t_left)
                    dec <= #(t_decision) overdrive > 0.0;
            end
        end

endmodule
