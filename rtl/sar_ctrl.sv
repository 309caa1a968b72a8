// ------------------------------------------------------------------------------
// sar_ctrl.sv  search, repeat count and output word
// ------------------------------------------------------------------------------

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic       samp,
    output logic       cmpen,
    output logic [6:0] dp,
    output logic [6:0] dn,
    output logic [9:0] code10,
    output logic [7:0] code8,
    output logic       valid
);

    // ==========================================================================
    // Cycle counter
    // ==========================================================================

    // Reset parks the counter in cycle 15, so the first conversion gets the
    // full five tracking periods.
    logic [3:0] cycle;
    logic [3:0] next;

    assign next = cycle + 4'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) cycle <= 4'd15;
        else        cycle <= next;

    // ==========================================================================
    // Sampling and comparator control
    // ==========================================================================

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            samp  <= 1'b1;
            cmpen <= 1'b0;
        end else begin
            samp  <= next == 4'd15 || next <= 4'd3;
            cmpen <= next >= 4'd4 && next <= 4'd14;
        end

    // ==========================================================================
    // Bottom-plate switching
    // ==========================================================================

    // The edge that starts cycle k reads decision k - 4 into bit 11 - k, and
    // the plate register is clocked only at the edges that start cycles 5 to
    // 11 and 15. The word register captures dp at the edge that clears it, so
    // both registers sit behind the same kind of clock gate to keep the hold
    // margin of that path near a full clock-to-Q delay.
    logic [2:0] position;
    logic       plate_enable;
    logic       plate_clk;

    assign position     = 3'(4'd11 - next);
    assign plate_enable = (cycle >= 4'd4 && cycle <= 4'd10) || cycle == 4'd14;

    sar_clock_gate plate_gate (
        .clk       (clk),
        .enable    (plate_enable),
        .gated_clk (plate_clk)
    );

    // Bits 6, 4, 2 and 0 start with both plates on VSS and raise the lower
    // side, while bits 5, 3 and 1 start on VREF and drop the higher side. The
    // alternation holds the comparator's common mode near 0.65 V. dp = dec and
    // dn = !dec ends both kinds right, so only the start value is per bit.
    localparam logic [6:0] PLATE_START = 7'b1010101;

    always_ff @(posedge plate_clk or negedge rst_n)
        if (!rst_n) begin
            dp <= PLATE_START;
            dn <= PLATE_START;
        end else if (next == 4'd15) begin
            dp <= PLATE_START;
            dn <= PLATE_START;
        end else begin
            dp[position] <= dec;
            dn[position] <= !dec;
        end

    // ==========================================================================
    // Bit 8 and repeat count
    // ==========================================================================

    logic       b8;
    logic [1:0] repeat_ones;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            b8          <= 1'b0;
            repeat_ones <= 2'd0;
        end else if (next == 4'd12) begin
            b8          <= dec;
            repeat_ones <= 2'd0;
        end else if (next == 4'd13 || next == 4'd14) begin
            repeat_ones <= repeat_ones + {1'b0, dec};
        end

    // ==========================================================================
    // Word
    // ==========================================================================

    // 8m + 4 + T[n] never carries into m, so only the low three bits depend
    // on n (1, 3, 4, 5, 7 for n = 0 to 4).
    logic [2:0] ones;
    logic [2:0] level;

    assign ones = {2'b00, b8} + {1'b0, repeat_ones} + {2'b00, dec};

    always_comb
        case (ones)
            3'd0:    level = 3'd1;
            3'd1:    level = 3'd3;
            3'd2:    level = 3'd4;
            3'd3:    level = 3'd5;
            default: level = 3'd7;
        endcase

    // ==========================================================================
    // Output register
    // ==========================================================================

    // The word register is clocked only at the edge that starts cycle 15.
    // valid stays in an ungated register because it must also fall at the
    // start of cycle 0.
    logic word_enable;
    logic word_clk;

    assign word_enable = cycle == 4'd14;

    sar_clock_gate word_gate (
        .clk       (clk),
        .enable    (word_enable),
        .gated_clk (word_clk)
    );

    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            code10 <= '0;
            code8  <= '0;
        end else begin
            code10 <= {dp, level};
            code8  <= {dp, b8};
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) valid <= 1'b0;
        else        valid <= next == 4'd15;

endmodule

// ==============================================================================
// Clock gate
// ==============================================================================

// The latch is open while clk is low, so the enable cannot change while the
// AND passes clk and gated_clk cannot glitch.
/* verilator lint_off DECLFILENAME */
module sar_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_held;

    always_latch
        if (!clk) enable_held = enable;

    assign gated_clk = clk & enable_held;

endmodule
