// ------------------------------------------------------------------------------
// tb_sar_ctrl.sv  self-checking testbench of sar_ctrl
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_sar_ctrl;

    localparam real PERIOD = 62.5;
    localparam real DEC_DELAY = 5.0;
    localparam real CHECK_DELAY = 2.0;

    // dp and dn of bits 6, 4, 2 and 0 start at 1 (plates on VSS), the others at 0
    localparam logic [6:0] PLATE_START = 7'b1010101;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       dec = 1'b0;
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

    // Icarus 13 can return 1 from $isunknown on a concatenation of known nets,
    // so the outputs are gathered into one vector for that test.
    logic [34:0] outputs;
    logic [34:0] reset_outputs;

    assign outputs       = {samp, cmpen, dp, dn, code10, code8, valid};
    assign reset_outputs = {2'b10, PLATE_START, PLATE_START, 19'b0};

    always #(PERIOD / 2) clk = !clk;

    // ==========================================================================
    // Results
    // ==========================================================================

    integer passed = 0;
    integer failed = 0;
    integer unknown_outputs = 0;

    task automatic check(input logic ok, input string what);
        if (ok === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic integer offset(input integer ones);
        case (ones)
            0:       offset = -3;
            1:       offset = -1;
            2:       offset = 0;
            3:       offset = 1;
            default: offset = 3;
        endcase
    endfunction

    function automatic integer count(input logic [3:0] bits);
        count = 0;
        foreach (bits[i])
            count += bits[i];
    endfunction

    // ==========================================================================
    // Reference cycle count
    // ==========================================================================

    integer cycle;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) cycle <= 15;
        else        cycle <= (cycle + 1) % 16;

    // ==========================================================================
    // Comparator model
    // ==========================================================================

    // The residue follows the bottom plates that the DUT itself switched, so a
    // wrong bit order shows up as a wrong code. Input values are in LSB8 from
    // code 0 and sit at code centres, so no decision is a tie.
    real          vin = 0.0;
    integer       forced_from = 12;
    logic  [1:11] forced = '0;
    logic  [11:1] decision;

    function automatic real residue(input real value);
        real sum;
        sum = value - 128.0;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            sum -= (2.0 ** bit_index) * ((dp[bit_index] ? 1.0 : 0.0) - (dn[bit_index] ? 1.0 : 0.0));
        return sum;
    endfunction

    always @(negedge clk)
        if (rst_n && cmpen === 1'b1 && cycle >= 4 && cycle <= 14) begin
            logic result;
            integer index;
            index  = cycle - 3;
            result = residue(vin) > 0.0;
            if (index >= forced_from)
                result = forced[index];
            decision[index] = result;
            #(DEC_DELAY) dec = result;
        end

    // ==========================================================================
    // Timing against the cycle table
    // ==========================================================================

    integer     timing_errors = 0;
    integer     word_edges = 0;
    integer     plate_edges = 0;
    logic [9:0] held_code10 = '0;
    logic [7:0] held_code8 = '0;

    always @(posedge dut.word_clk) word_edges++;
    always @(posedge dut.plate_clk) plate_edges++;

    always @(posedge clk) begin
        logic [6:0] decided;
        logic       samp_expected;
        logic       cmpen_expected;
        #(CHECK_DELAY);
        if (rst_n) begin
            samp_expected  = cycle == 15 || cycle <= 3;
            cmpen_expected = cycle >= 4 && cycle <= 14;
            if (cycle >= 5 && cycle <= 11)
                decided = 7'b1111111 << (11 - cycle);
            else if (cycle >= 12 && cycle <= 14)
                decided = 7'b1111111;
            else
                decided = 7'b0000000;

            if ($isunknown(outputs))
                unknown_outputs++;
            // a decided bit has dp and dn apart, the others sit at the start value
            if (samp !== samp_expected || cmpen !== cmpen_expected || valid !== (cycle == 15)
                    || (dp ^ dn) !== decided
                    || (dp & ~decided) !== (PLATE_START & ~decided)
                    || (dn & ~decided) !== (PLATE_START & ~decided)
                    || (cycle != 15 && (code10 !== held_code10 || code8 !== held_code8))) begin
                if (timing_errors < 4)
                    $display("cycle %0d: samp %b cmpen %b valid %b dp %b dn %b",
                             cycle, samp, cmpen, valid, dp, dn);
                timing_errors++;
            end
        end
        held_code10 = code10;
        held_code8  = code8;
    end

    // ==========================================================================
    // Plate moves
    // ==========================================================================

    // Every change of dp and dn is seen here, so a bit that toggles twice at
    // one edge is caught as well. cycle is read from the last falling edge
    // because it changes at the same rising edge as the plates. The edge that
    // starts cycle 15 and reset return the plates to the start values, and
    // the moves of a conversion are complete by the falling edge in cycle 14.
    integer     cycle_held = 15;
    integer     plate_errors = 0;
    logic [6:0] dp_last;
    logic [6:0] dn_last;
    logic [6:0] dp_moved = '0;
    logic [6:0] dn_moved = '0;
    logic [6:0] dp_conversion = '0;
    logic [6:0] dn_conversion = '0;

    always @(negedge clk) begin
        cycle_held = cycle;
        if (cycle == 14) begin
            dp_conversion = dp_moved;
            dn_conversion = dn_moved;
        end
    end

    always @(dp or dn) begin
        logic [6:0] dp_change;
        logic [6:0] dn_change;
        dp_change = dp ^ dp_last;
        dn_change = dn ^ dn_last;
        if (rst_n !== 1'b1 || (cycle_held + 1) % 16 == 15) begin
            dp_moved = '0;
            dn_moved = '0;
        end else if ($isunknown({dp_change, dn_change})
                     || ((dp_last ^ PLATE_START) & dp_change) !== 7'b0
                     || ((dn_last ^ PLATE_START) & dn_change) !== 7'b0
                     || (dp_moved & dp_change) !== 7'b0
                     || (dn_moved & dn_change) !== 7'b0) begin
            if (plate_errors < 4)
                $display("%0.1f ns: dp %b to %b, dn %b to %b, already moved %b %b",
                         $realtime, dp_last, dp, dn_last, dn, dp_moved, dn_moved);
            plate_errors++;
        end else begin
            dp_moved |= dp_change;
            dn_moved |= dn_change;
        end
        dp_last = dp;
        dn_last = dn;
    end

    // ==========================================================================
    // Conversion and its checks
    // ==========================================================================

    // decisions from first_forced on are taken from pattern (12 for none)
    task automatic convert(input real value, input integer first_forced, input logic [1:11] pattern);
        integer m;
        integer ones;
        integer ideal;
        vin           = value;
        forced_from   = first_forced;
        forced        = pattern;
        timing_errors = 0;
        plate_errors  = 0;
        dp_conversion = '0;
        dn_conversion = '0;
        word_edges    = 0;
        plate_edges   = 0;
        @(posedge valid);
        #(CHECK_DELAY);

        m     = decision[1] * 64 + decision[2] * 32 + decision[3] * 16 + decision[4] * 8
              + decision[5] * 4 + decision[6] * 2 + decision[7];
        ones  = count(decision[11:8]);
        ideal = $rtoi(value);
        check(code8 === 8'(2 * m + decision[8]),
              $sformatf("code8 %0d for decisions giving %0d", code8, 2 * m + decision[8]));
        check(code10 === 10'(8 * m + 4 + offset(ones)),
              $sformatf("code10 %0d, expected %0d (n = %0d)", code10, 8 * m + 4 + offset(ones), ones));
        if (first_forced > 7)
            check(m == ideal / 2, $sformatf("search gave m = %0d for input %0.1f", m, value));
        if (first_forced > 11)
            check(code8 === 8'(ideal), $sformatf("code8 %0d for input %0.1f", code8, value));
        check(timing_errors == 0, $sformatf("%0d cycles off the table", timing_errors));
        check(plate_errors == 0, $sformatf("%0d plate moves twice or against the bit direction", plate_errors));
        check((dp_conversion | dn_conversion) === 7'b1111111 && (dp_conversion & dn_conversion) === 7'b0,
              $sformatf("moved in the conversion: dp %b dn %b", dp_conversion, dn_conversion));
        check(word_edges == 1, $sformatf("%0d edges of the word clock", word_edges));
        check(plate_edges == 8, $sformatf("%0d edges of the plate clock", plate_edges));
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================

    real         ideal_inputs[8] = '{0.5, 255.5, 127.5, 128.5, 179.5, 64.5, 200.5, 13.5};
    logic  [3:0] patterns[11] = '{4'b0000, 4'b1000, 4'b0001, 4'b1010, 4'b0011, 4'b0110,
                                  4'b1101, 4'b0111, 4'b1011, 4'b1111, 4'b0100};
    integer      n_seen[5] = '{0, 0, 0, 0, 0};

    // decisions 1 to 11 in order, and the words they must give
    logic [1:11] sequences[6] = '{11'b1111111_1_111, 11'b0000000_0_000, 11'b1000000_0_000,
                                  11'b0111111_1_011, 11'b1010101_0_101, 11'b0101010_1_000};
    integer      sequence_code8[6] = '{255, 0, 128, 127, 170, 85};
    integer      sequence_code10[6] = '{1023, 1, 513, 509, 684, 339};

    initial begin
        // ---- reset -------------------------------------------------------------
        // rst_n starts unknown and falls at 1 ns, so the asynchronous resets see
        // an edge, as they would at power-up.
        #1 rst_n = 1'b0;
        #(PERIOD * 2.3);
        check(!$isunknown(outputs),
              $sformatf("outputs %b %b %b %b %b %b %b in reset",
                        samp, cmpen, dp, dn, code10, code8, valid));
        check(outputs === reset_outputs, "reset values");
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;

        // ---- ideal comparator --------------------------------------------------
        foreach (ideal_inputs[i])
            convert(ideal_inputs[i], 12, '0);

        // ---- forced repeat patterns --------------------------------------------
        foreach (patterns[i]) begin
            convert(100.5 + 2 * i, 8, {7'b0, patterns[i]});
            n_seen[count(patterns[i])]++;
        end
        foreach (n_seen[n])
            check(n_seen[n] > 0, $sformatf("no pattern with n = %0d", n));

        // ---- forced decision sequences -----------------------------------------
        foreach (sequences[i]) begin
            convert(128.5, 1, sequences[i]);
            check(code8 === 8'(sequence_code8[i]) && code10 === 10'(sequence_code10[i]),
                  $sformatf("words %0d and %0d for decisions %b, expected %0d and %0d", code8, code10,
                            sequences[i], sequence_code8[i], sequence_code10[i]));
        end

        // ---- reset in mid-conversion -------------------------------------------
        wait (cycle == 8);
        #(PERIOD / 4) rst_n = 1'b0;
        #1;
        check(outputs === reset_outputs,
              $sformatf("outputs %b %b %b %b %0d %0d %b after a reset in cycle 8",
                        samp, cmpen, dp, dn, code10, code8, valid));
        #(PERIOD * 2);
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        convert(42.5, 12, '0);

        check(unknown_outputs == 0, $sformatf("%0d checks saw unknown outputs", unknown_outputs));
        $display("unknown outputs after reset: %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    initial begin
        #(PERIOD * 16 * 40);
        check(1'b0, "watchdog expired");
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
