// ------------------------------------------------------------------------------
// sar_cosim.sv  sar_ctrl with one vector each way for d_cosim
// ------------------------------------------------------------------------------

module sar_cosim (
    input  logic [2:0]  din,
    output logic [17:0] dout_high,
    output logic [16:0] dout_low
);

    logic       samp;
    logic       cmpen;
    logic [6:0] dp;
    logic [6:0] dn;
    logic [9:0] code10;
    logic [7:0] code8;
    logic       valid;

    sar_ctrl ctrl (
        .clk    (din[0]),
        .rst_n  (din[1]),
        .dec    (din[2]),
        .samp   (samp),
        .cmpen  (cmpen),
        .dp     (dp),
        .dn     (dn),
        .code10 (code10),
        .code8  (code8),
        .valid  (valid)
    );

    // The d_cosim shim tests output bits with an int shift, so a port wider
    // than 32 bits reads bits 32 to 34 as bits 0 to 2. The word is therefore
    // split into halves of 18 and 17 bits. d_cosim lists ports in declaration
    // order, so its 35 output nodes still run from valid (dout_high[17]) to
    // samp (dout_low[0]), as they would for one vector.
    assign {dout_high, dout_low} = {valid, code8, code10, dn, dp, cmpen, samp};

endmodule
