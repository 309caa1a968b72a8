// ------------------------------------------------------------------------------
// dabsar_model.sv  real-number converter around the control logic
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module dabsar_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    input  real        vdd,
    output logic [9:0] code10,
    output logic [7:0] code8,
    output logic       valid
);

    import sar_model_pkg::*;

    initial load_params();

    logic       samp;
    logic       cmpen;
    logic       dec;
    logic [6:0] dp;
    logic [6:0] dn;
    logic [9:0] code10_ctrl;
    logic [2:0] count;
    real        vheld;
    real        vresidue;

    sar_sampler sampler (
        .samp  (samp),
        .vin   (vin),
        .vheld (vheld)
    );

    sar_cdac_model cdac (
        .samp     (samp),
        .vheld    (vheld),
        .dp       (dp),
        .dn       (dn),
        .vresidue (vresidue)
    );

    sar_comp_model comparator (
        .clk      (clk),
        .cmpen    (cmpen),
        .vresidue (vresidue),
        .vdd      (vdd),
        .dec      (dec)
    );

    sar_ctrl ctrl (
        .clk    (clk),
        .rst_n  (rst_n),
        .dec    (dec),
        .samp   (samp),
        .cmpen  (cmpen),
        .dp     (dp),
        .dn     (dn),
        .code10 (code10_ctrl),
        .code8  (code8),
        .valid  (valid)
    );

    sar_word_model word (
        .clk         (clk),
        .cmpen       (cmpen),
        .dec         (dec),
        .valid       (valid),
        .code8       (code8),
        .code10_ctrl (code10_ctrl),
        .code10      (code10),
        .count       (count)
    );

endmodule
