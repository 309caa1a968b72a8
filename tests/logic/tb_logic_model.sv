// ------------------------------------------------------------------------------
// tb_logic_model.sv  self-checking bench of sar_ctrl around the model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_logic_model;

    localparam real PERIOD      = 62.5;
    localparam real LSB8        = 1.8 / 256.0;
    localparam real CHECK_DELAY = 2.0;
    localparam real EDGE_WINDOW = 1.0;

    localparam logic [6:0]  PLATE_START   = 7'b1010101;
    localparam logic [34:0] RESET_OUTPUTS = {2'b10, PLATE_START, PLATE_START, 19'b0};

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    real        vin   = 0.0;
    real        vdd   = 1.2;
    logic [9:0] code10;
    logic [7:0] code8;
    logic       valid;

    dabsar_model dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .vin    (vin),
        .vdd    (vdd),
        .code10 (code10),
        .code8  (code8),
        .valid  (valid)
    );

    always #(PERIOD / 2) clk = !clk;

    // Icarus 13 can return 1 from $isunknown on a concatenation of known nets,
    // so the outputs of sar_ctrl are gathered into one vector first.
    logic [34:0] outputs;

    assign outputs = {dut.ctrl.samp, dut.ctrl.cmpen, dut.ctrl.dp, dut.ctrl.dn,
                      dut.ctrl.code10, dut.ctrl.code8, dut.ctrl.valid};

    // ==========================================================================
    // Results
    // ==========================================================================

    integer passed   = 0;
    integer failed   = 0;
    integer reported = 0;
    integer resets   = 0;

    task automatic check(input logic ok, input string what);
        if (ok === 1'b1) begin
            passed++;
        end else begin
            failed++;
            if (reported < 20)
                $display("FAIL at %0.1f ns: %s", $realtime, what);
            reported++;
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

    function automatic integer ideal_code8(input real volts);
        integer code;
        code = $rtoi($floor(volts / LSB8)) + 128;
        if (code < 0)   code = 0;
        if (code > 255) code = 255;
        return code;
    endfunction

    // ==========================================================================
    // Inputs
    // ==========================================================================

    // With +exact the model runs without noise, offsets, memory or drift, so
    // every word must be the ideal quantizer's. The code centres come in a
    // scrambled order so that each conversion starts far from the last one.
    bit     exact;
    string  mode;
    integer seed;
    integer noisy_conversions;
    real    inputs [$];

    initial begin
        exact = $test$plusargs("exact");
        if (exact) mode = "without noise";
        else       mode = "with noise";
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "tb_logic_model: +seed=N is missing");
        if (exact) begin
            for (int k = 0; k < 256; k++)
                inputs.push_back(((k * 97) % 256 - 128 + 0.5) * LSB8);
            for (int k = 5; k < 256; k += 32) begin
                inputs.push_back(inputs[k] + 0.48 * LSB8);
                inputs.push_back(inputs[k] - 0.48 * LSB8);
            end
            inputs.push_back(0.95);
            inputs.push_back(-0.95);
            inputs.push_back(0.02 * LSB8);
            inputs.push_back(-0.02 * LSB8);
        end else begin
            if (!$value$plusargs("conversions=%d", noisy_conversions) || noisy_conversions < 1)
                $fatal(1, "tb_logic_model: +conversions=N is missing");
            for (int k = 0; k < noisy_conversions; k++)
                inputs.push_back(0.85 * ($random(seed) % 1000000) / 1.0e6);
        end
    end

    // ==========================================================================
    // Reference cycle count
    // ==========================================================================

    integer cycle = 15;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) cycle <= 15;
        else        cycle <= (cycle + 1) % 16;

    // ==========================================================================
    // Output changes
    // ==========================================================================

    // Every output of sar_ctrl must move only just after a rising clock edge.
    realtime rise_last = 0.0;
    integer  moves_off_edge = 0;

    always @(posedge clk) rise_last = $realtime;

    always @(outputs)
        if (rst_n === 1'b1 && $realtime - rise_last > EDGE_WINDOW) begin
            if (moves_off_edge < 4)
                $display("%0.1f ns: outputs moved %0.1f ns after the rising edge",
                         $realtime, $realtime - rise_last);
            moves_off_edge++;
        end

    // ==========================================================================
    // Cycle checks
    // ==========================================================================

    // The edge that starts cycle k reads decision k - 4 from DEC, and decision
    // i lands on bit 7 - i of dp and dn.
    logic [1:11] decision;
    integer      unknown_decisions = 0;
    integer      timing_errors = 0;
    integer      plate_errors = 0;
    integer      unknown_seen = 0;
    integer      word_moves = 0;
    logic [9:0]  held_code10 = '0;
    logic [7:0]  held_code8 = '0;
    real         sampled = 0.0;
    real         residue_8 = 0.0;
    integer      residue_moves = 0;
    integer      words = 0;
    integer      n_seen [0:4] = '{0, 0, 0, 0, 0};

    always @(posedge clk) begin
        integer starts;
        integer decided;
        logic [6:0] dp_expected;
        logic [6:0] dn_expected;
        if (rst_n === 1'b1) begin
            starts = (cycle + 1) % 16;
            if (starts >= 5) begin
                decision[starts - 4] = dut.ctrl.dec;
                if ($isunknown(dut.ctrl.dec))
                    unknown_decisions++;
            end
            if (starts == 4)
                sampled = vin;

            #(CHECK_DELAY);
            decided = starts >= 5 && starts <= 11 ? starts - 4 : starts >= 12 && starts <= 14 ? 7 : 0;
            for (int b = 0; b < 7; b++)
                if (7 - b <= decided) begin
                    dp_expected[b] = decision[7 - b];
                    dn_expected[b] = !decision[7 - b];
                end else begin
                    dp_expected[b] = PLATE_START[b];
                    dn_expected[b] = PLATE_START[b];
                end

            if ($isunknown(outputs))
                unknown_seen++;
            if (dut.ctrl.samp !== (starts == 15 || starts <= 3) || dut.ctrl.cmpen !== (starts >= 4 && starts <= 14)
                    || dut.ctrl.valid !== (starts == 15))
                timing_errors++;
            if (dut.ctrl.dp !== dp_expected || dut.ctrl.dn !== dn_expected)
                plate_errors++;

            // the residue of decision 8 must stand through the three repeats
            if (starts == 11)
                residue_8 = dut.vresidue;
            if (starts >= 12 && starts <= 14 && dut.vresidue != residue_8)
                residue_moves++;
            if (starts != 15 && (code10 !== held_code10 || code8 !== held_code8))
                word_moves++;
            held_code10 = code10;
            held_code8  = code8;

            if (starts == 15)
                check_word();
        end
    end

    // ==========================================================================
    // Word checks
    // ==========================================================================

    task automatic check_word();
        integer m;
        integer ones;
        integer ideal;
        string  where;

        m     = 0;
        for (int i = 1; i <= 7; i++)
            m = 2 * m + decision[i];
        ones  = decision[8] + decision[9] + decision[10] + decision[11];
        where = $sformatf("word %0d (input %0.3f mV)", words, 1e3 * sampled);

        check(unknown_decisions == 0, $sformatf("%s: %0d unknown decisions", where, unknown_decisions));
        check(unknown_seen == 0, $sformatf("%s: unknown outputs in %0d cycles", where, unknown_seen));
        check(timing_errors == 0, $sformatf("%s: samp, cmpen or valid off the cycle table in %0d cycles", where, timing_errors));
        check(plate_errors == 0, $sformatf("%s: dp and dn off the search in %0d cycles", where, plate_errors));
        check(residue_moves == 0, $sformatf("%s: the residue moved during the repeats in %0d cycles", where, residue_moves));
        check(word_moves == 0, $sformatf("%s: the words moved without valid in %0d cycles", where, word_moves));
        check(code8 === 8'(2 * m + decision[8]),
              $sformatf("%s: code8 %0d for decisions giving %0d", where, code8, 2 * m + decision[8]));
        check(code10 === 10'(8 * m + 4 + offset(ones)),
              $sformatf("%s: code10 %0d, table gives %0d for n = %0d", where, code10, 8 * m + 4 + offset(ones), ones));

        if (exact) begin
            ideal = ideal_code8(sampled);
            check(code8 === 8'(ideal), $sformatf("%s: code8 %0d, ideal %0d", where, code8, ideal));
            check(code10 === 10'(8 * (ideal / 2) + (ideal % 2 == 1 ? 7 : 1)),
                  $sformatf("%s: code10 %0d, ideal %0d", where, code10, 8 * (ideal / 2) + (ideal % 2 == 1 ? 7 : 1)));
        end

        if (!$isunknown(decision[8:11]))
            n_seen[ones]++;
        unknown_decisions = 0;
        unknown_seen      = 0;
        timing_errors     = 0;
        plate_errors      = 0;
        word_moves        = 0;
        residue_moves     = 0;
        decision          = 'x;
        words++;

        // the next input is held from here to the sampling edge of cycle 4
        if (words < inputs.size())
            vin = inputs[words];
        else
            finish();
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================

    task automatic summary();
        $display("logic bench %s: %0d words, %0d resets, %0d checks, %0d failed",
                 mode, words, resets, passed + failed, failed);
    endtask

    task automatic finish();
        check(words == inputs.size(), $sformatf("%0d words for %0d inputs", words, inputs.size()));
        check(moves_off_edge == 0, $sformatf("outputs moved away from the rising edge %0d times", moves_off_edge));

        // Without noise the four decisions at the last threshold agree, so only
        // n = 0 and 4 can occur. With noise every level of the table must be read.
        for (int n = 0; n <= 4; n++)
            if (exact)
                check((n == 0 || n == 4) == (n_seen[n] > 0),
                      $sformatf("n = %0d seen %0d times without noise", n, n_seen[n]));
            else
                check(n_seen[n] > 0, $sformatf("n = %0d never seen in %0d words", n, words));

        check(resets == 2, $sformatf("%0d resets in mid-conversion, 2 planned", resets));

        $display("n seen: %0d %0d %0d %0d %0d", n_seen[0], n_seen[1], n_seen[2], n_seen[3], n_seen[4]);
        summary();
        $finish(0);
    endtask

    // ==========================================================================
    // Reset in mid-conversion
    // ==========================================================================

    // One conversion is cut in the search and one in the repeats. Neither may
    // give a word, and the next conversion must get its full tracking time.
    task automatic reset_in(input integer word, input integer target);
        logic [34:0] seen;
        wait (words == word);
        wait (cycle == target);
        @(negedge clk);
        #(PERIOD / 8) rst_n = 1'b0;

        #1;
        seen = outputs;
        check(seen === RESET_OUTPUTS,
              $sformatf("outputs %b after a reset in cycle %0d", seen, target));
        check(valid === 1'b0 && code10 === '0 && code8 === '0,
              $sformatf("words %0d and %0d, valid %b after a reset in cycle %0d", code10, code8, valid, target));

        unknown_decisions = 0;
        unknown_seen      = 0;
        timing_errors     = 0;
        plate_errors      = 0;
        word_moves        = 0;
        residue_moves     = 0;
        decision          = 'x;
        held_code10       = '0;
        held_code8        = '0;
        resets++;

        #(PERIOD * 2);
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
    endtask

    initial begin
        wait (rst_n === 1'b1);
        reset_in(7, 8);
        reset_in(23, 13);
    end

    // ==========================================================================
    // Start
    // ==========================================================================

    initial begin
        #1;
        vin = inputs[0];
        #(PERIOD * 3);
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
    end

    initial begin
        #1;
        #(PERIOD * 16 * (inputs.size() + 8));
        check(1'b0, $sformatf("watchdog expired after %0d of %0d words", words, inputs.size()));
        $display("logic bench %s: watchdog expired", mode);
        $finish(0);
    end

endmodule
