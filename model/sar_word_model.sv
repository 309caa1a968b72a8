// ------------------------------------------------------------------------------
// sar_word_model.sv  repeat count and word for fewer repeats
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_word_model (
    input  logic       clk,
    input  logic       cmpen,
    input  logic       dec,
    input  logic       valid,
    input  logic [7:0] code8,
    input  logic [9:0] code10_ctrl,
    output logic [9:0] code10,
    output logic [2:0] count
);

    import sar_model_pkg::*;

    // ==========================================================================
    // Decisions as the logic reads them
    // ==========================================================================

    // The rising edges at which cmpen was high read decisions 1 to 11. sar_ctrl
    // always runs three repeats, so with fewer the model ignores the last ones.
    integer      index = 0;
    logic [1:11] decisions = '0;

    initial count = '0;

    always @(posedge clk)
        if (!cmpen) begin
            index = 0;
        end else begin
            index++;
            decisions[index] = dec;
            if (index == 11)
                count <= 3'(decisions[8]) + (repeats > 0 ? decisions[9] : 1'b0)
                         + (repeats > 1 ? decisions[10] : 1'b0) + (repeats > 2 ? decisions[11] : 1'b0);
        end

    // ==========================================================================
    // Word
    // ==========================================================================

    // code10 = 8m + 4 + T[n], registered on the same edge as code8
    logic [9:0] code10_table;

    assign code10_table = 10'(8 * code8[7:1] + 4 + (levels_given ? levels[count] : 0));
    assign code10       = repeats == 3 ? code10_ctrl : code10_table;

    always @(negedge clk)
        if (valid && repeats == 3 && levels_given && code10_table !== code10_ctrl)
            $fatal(1, "model: sar_ctrl gives %0d where the table gives %0d", code10_ctrl, code10_table);

endmodule
