// ------------------------------------------------------------------------------
// sar_cdac_model.sv  binary CDAC residue with monotonic switching
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_cdac_model (
    input  logic       samp,
    input  real        vheld,
    input  logic [6:0] dp,
    input  logic [6:0] dn,
    output real        vresidue
);

    import sar_model_pkg::*;

    // ==========================================================================
    // Plates at the sampling instant
    // ==========================================================================

    logic [6:0] start_p = '0;
    logic [6:0] start_n = '0;

    always @(negedge samp) begin
        start_p = dp;
        start_n = dn;
    end

    // ==========================================================================
    // Residue
    // ==========================================================================

    // Each top plate holds 2^k Cu of bit k over 128 Cu; the top-plate parasitic
    // takes the place of the dummy unit, so its error is the measured gain.
    // A plate sits on VSS while its dp or dn is high (inverting driver), so a
    // bit that leaves its start moves its plate by -vref (dp rising) or +vref.
    // Each plate's step also carries its own error from binary.
    real weight;
    real moved;
    integer move_p;
    integer move_n;

    always @* begin
        moved = 0.0;
        for (int k = 0; k < 7; k++) begin
            weight = (1 << k) / 128.0 * (1.0 + cdac_gain_error_pct / 100.0);
            move_p = int'(start_p[k]) - int'(dp[k]);
            move_n = int'(start_n[k]) - int'(dn[k]);
            moved += weight * vref * (move_p - move_n)
                   + LSB8 * (step_error_p_lsb8[k] * move_p - step_error_n_lsb8[k] * move_n);
        end
        vresidue = vheld + moved;
    end

endmodule
