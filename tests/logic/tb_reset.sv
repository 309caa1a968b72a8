// ------------------------------------------------------------------------------
// tb_reset.sv  unknown outputs of sar_ctrl after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD    = 62.5;
    localparam real DEC_DELAY = 5.0;
    localparam int  PORTS     = 7;
    localparam int  WORDS     = 10;

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n;
    logic       dec;
    logic       samp;
    logic       cmpen;
    logic [6:0] dp;
    logic [6:0] dn;
    logic [9:0] code10;
    logic [7:0] code8;
    logic       valid;

    sar_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .dec    (dec),
        .samp   (samp),
        .cmpen  (cmpen),
        .dp     (dp),
        .dn     (dn),
        .code10 (code10),
        .code8  (code8),
        .valid  (valid)
    );

    initial forever #(PERIOD / 2) if (clock_on) clk = !clk;

    // ==========================================================================
    // Comparator
    // ==========================================================================

    // The SR latch of the comparator powers up in either state, and a reset in
    // mid-decision leaves it anywhere, so DEC is unknown from every reset until
    // the first decision after it. The decisions then follow a pseudo-random
    // sequence.
    logic [15:0] lfsr = 16'hace1;

    always @(negedge rst_n) dec = 1'bx;

    always @(negedge clk)
        if (rst_n === 1'b1 && cmpen === 1'b1) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            #(DEC_DELAY) dec = lfsr[0];
        end

    // ==========================================================================
    // Unknown outputs
    // ==========================================================================

    // Watching starts just after the first reset edge and never stops, so an
    // unknown value at any moment later counts, between clock edges too.
    logic [PORTS - 1:0] unknown = '0;
    logic               watching = 1'b0;
    integer             changes = 0;
    string              names [PORTS] = '{"samp", "cmpen", "dp", "dn", "code10", "code8", "valid"};

    function automatic logic [PORTS - 1:0] unknown_now();
        logic [PORTS - 1:0] flags;
        logic [6:0]         dp_now;
        logic [6:0]         dn_now;
        logic [9:0]         code10_now;
        logic [7:0]         code8_now;

        // Icarus 13 can return 1 from $isunknown on a concatenation of known
        // nets, so every port is copied into a variable first.
        dp_now     = dp;
        dn_now     = dn;
        code10_now = code10;
        code8_now  = code8;
        flags[6]   = samp !== 1'b0 && samp !== 1'b1;
        flags[5]   = cmpen !== 1'b0 && cmpen !== 1'b1;
        flags[4]   = $isunknown(dp_now);
        flags[3]   = $isunknown(dn_now);
        flags[2]   = $isunknown(code10_now);
        flags[1]   = $isunknown(code8_now);
        flags[0]   = valid !== 1'b0 && valid !== 1'b1;
        return flags;
    endfunction

    task automatic look(input string when);
        logic [PORTS - 1:0] flags;
        flags = unknown_now();
        for (int port = 0; port < PORTS; port++)
            if (flags[PORTS - 1 - port] && !unknown[PORTS - 1 - port])
                $display("UNKNOWN at %0.1f ns (%s): %s", $realtime, when, names[port]);
        unknown |= flags;
    endtask

    always @(samp or cmpen or dp or dn or code10 or code8 or valid)
        if (watching) begin
            changes++;
            look("output change");
        end

    always @(posedge clk or negedge clk)
        if (watching) begin
            #1;
            look("clock edge");
        end

    // ==========================================================================
    // Sequence
    // ==========================================================================

    task automatic release_reset();
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
    endtask

    task automatic conversions(input integer count);
        repeat (count) @(posedge valid);
        #(PERIOD / 4);
    endtask

    integer valid_pulses = 0;

    always @(posedge valid) valid_pulses++;

    initial begin
        // ---- power-up ------------------------------------------------------
        // rst_n is unknown while the clock already runs, then falls
        // asynchronously while the clock is high.
        rst_n = 1'bx;
        dec   = 1'bx;
        #(PERIOD * 2.2) rst_n = 1'b0;
        #0.1 watching = 1'b1;
        look("reset asserted");
        #(PERIOD * 3);
        release_reset();
        conversions(3);

        // ---- reset in mid-search, clock stopped ------------------------------
        wait (dut.cmpen === 1'b1);
        repeat (4) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #(PERIOD / 8) clock_on = 1'b0;
        #(PERIOD * 5) clock_on = 1'b1;
        #(PERIOD * 2);
        release_reset();
        conversions(2);

        // ---- short reset during the repeats, no clock edge -------------------
        wait (valid === 1'b0);
        repeat (13) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 8) rst_n = 1'b0;
        #(PERIOD / 8) rst_n = 1'b1;
        conversions(2);

        // ---- reset held while the words are written --------------------------
        @(posedge valid);
        #(PERIOD / 4) rst_n = 1'b0;
        #(PERIOD * 3);
        release_reset();
        conversions(2);

        finish();
    end

    task automatic finish();
        integer count;
        count = 0;
        for (int port = 0; port < PORTS; port++)
            count += unknown[port];
        $display("reset test: %0d words of %0d, %0d output changes watched, %0d unknown outputs",
                 valid_pulses, WORDS, changes, count);
        $finish(0);
    endtask

    initial begin
        #(PERIOD * 16 * 20);
        $display("reset test: watchdog expired after %0d of %0d words", valid_pulses, WORDS);
        $finish(0);
    end

endmodule
