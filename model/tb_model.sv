// ------------------------------------------------------------------------------
// tb_model.sv  model testbench for a sine or static levels
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_model;

    localparam real PERIOD     = 62.5;
    localparam real CONVERSION = 16 * PERIOD;
    localparam real TWO_PI     = 6.283185307179586;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    real        vdd = 1.2;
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

    // ==========================================================================
    // Stimulus settings
    // ==========================================================================

    integer conversions;
    integer cycles       = 0;
    real    amplitude    = 0.0;
    real    ripple_mv    = 0.0;
    integer ripple_cycles = 0;
    string  levels_path;
    real    levels [$];
    bit     static_levels;
    integer done = 0;

    task automatic read_levels(input string path);
        integer file;
        integer fields;
        string  line;
        string  extra;
        real    value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tb_model: cannot open %s", path);
        while ($fgets(line, file)) begin
            fields = $sscanf(line, "%f %s", value, extra);
            if (fields == 0 || fields == -1)
                continue;
            if (fields != 1)
                $fatal(1, "tb_model: %s holds a line that is no level: %s", path, line);
            levels.push_back(value);
        end
        $fclose(file);
        if (levels.size() == 0)
            $fatal(1, "tb_model: %s holds no level", path);
    endtask

    initial begin
        static_levels = $value$plusargs("levels=%s", levels_path);
        if (static_levels) begin
            read_levels(levels_path);
            conversions = levels.size();
            vin = levels[0];
        end else if (!$value$plusargs("conversions=%d", conversions) || !$value$plusargs("cycles=%d", cycles)
                     || !$value$plusargs("amplitude=%f", amplitude)) begin
            $fatal(1, "tb_model: give +levels=PATH, or +conversions, +cycles and +amplitude");
        end
        if ($value$plusargs("ripple_mv=%f", ripple_mv) && !$value$plusargs("ripple_cycles=%d", ripple_cycles))
            $fatal(1, "tb_model: +ripple_mv needs +ripple_cycles");

        #(3 * PERIOD) rst_n = 1'b1;
        #((conversions + 4) * CONVERSION);
        $fatal(1, "tb_model: %0d of %0d conversions in the time allowed", done, conversions);
    end

    // ==========================================================================
    // Input and supply
    // ==========================================================================

    // Each is set half a period ahead for the edge that uses it: vin for the
    // sampling on a rising edge, vdd for a decision on a falling edge. The
    // sine is worked out only while the input is tracked, and the supply only
    // under ripple, because each system call slows the run noticeably.
    real record;

    always @(negedge clk)
        if (!static_levels && dut.samp) begin
            record = conversions * CONVERSION;
            vin = amplitude * $sin(TWO_PI * cycles * ($realtime + PERIOD / 2) / record);
        end

    always @(posedge clk)
        if (ripple_mv == 0.0) begin
            vdd = sar_model_pkg::vdd_nominal;
        end else begin
            record = conversions * CONVERSION;
            vdd = sar_model_pkg::vdd_nominal + 1e-3 * ripple_mv * $sin(TWO_PI * ripple_cycles * ($realtime + PERIOD / 2) / record);
        end

    // ==========================================================================
    // Words
    // ==========================================================================

    always @(negedge clk)
        if (valid) begin
            $display("word %0d %0d %0d %b", code10, code8, dut.count, dut.word.decisions);
            done++;
            if (static_levels && done < conversions)
                vin = levels[done];
            if (done == conversions) begin
                $display("done %0d", done);
                $finish;
            end
        end

endmodule
