// ------------------------------------------------------------------------------
// sar_model_pkg.sv  model parameters and their file reader
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

package sar_model_pkg;

    localparam real LSB8 = 1.8 / 256.0;

    // ==========================================================================
    // Parameters
    // ==========================================================================

    real    noise_lsb8;
    real    threshold_mv [1:8];
    real    supply_mv_per_v;
    real    memory_mv;
    real    drift_lsb8;
    real    cdac_gain_error_pct;
    real    step_error_p_lsb8 [0:6];
    real    step_error_n_lsb8 [0:6];
    real    t_decide_ns;
    real    tau_ns;
    real    vdd_nominal;
    real    vref;
    integer seed;

    // Repeats counted into the word and their level table in LSB10
    integer repeats = 3;
    integer levels [0:4];
    bit     levels_given = 1'b0;

    localparam int COUNT = 31;

    string NAMES [0:COUNT - 1] = '{
        "noise_lsb8", "threshold_mv_1", "threshold_mv_2", "threshold_mv_3", "threshold_mv_4",
        "threshold_mv_5", "threshold_mv_6", "threshold_mv_7", "threshold_mv_8", "supply_mv_per_v",
        "memory_mv", "drift_lsb8", "cdac_gain_error_pct", "t_decide_ns", "tau_ns", "vdd", "vref",
        "step_error_p_lsb8_0", "step_error_p_lsb8_1", "step_error_p_lsb8_2", "step_error_p_lsb8_3",
        "step_error_p_lsb8_4", "step_error_p_lsb8_5", "step_error_p_lsb8_6",
        "step_error_n_lsb8_0", "step_error_n_lsb8_1", "step_error_n_lsb8_2", "step_error_n_lsb8_3",
        "step_error_n_lsb8_4", "step_error_n_lsb8_5", "step_error_n_lsb8_6"
    };

    // ==========================================================================
    // Reader
    // ==========================================================================

    // Every name must appear exactly once with one number after it. Anything
    // else stops the run, so a model is never run on a default value.
    task automatic load_params();
        string  path;
        string  line;
        string  name;
        string  extra;
        real    value;
        integer file;
        integer fields;
        integer index;
        integer line_number;
        bit     seen [0:COUNT - 1];

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "model: +model_params=PATH is missing");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "model: +seed=N is missing");

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %s", path);

        foreach (seen[k]) seen[k] = 1'b0;
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields == 0 || fields == -1)
                continue;
            if (fields != 2)
                $fatal(1, "model: %s line %0d is not 'name value': %s", path, line_number, line);
            if (value != value || value - value != 0.0)
                $fatal(1, "model: %s = %f is not finite", name, value);

            index = -1;
            for (int k = 0; k < COUNT; k++)
                if (name == NAMES[k])
                    index = k;

            case (index)
                0:       noise_lsb8          = value;
                1, 2, 3, 4, 5, 6, 7, 8:
                         threshold_mv[index] = value;
                9:       supply_mv_per_v     = value;
                10:      memory_mv           = value;
                11:      drift_lsb8          = value;
                12:      cdac_gain_error_pct = value;
                13:      t_decide_ns         = value;
                14:      tau_ns              = value;
                15:      vdd_nominal         = value;
                16:      vref                = value;
                17, 18, 19, 20, 21, 22, 23:
                         step_error_p_lsb8[index - 17] = value;
                24, 25, 26, 27, 28, 29, 30:
                         step_error_n_lsb8[index - 24] = value;
                default: $fatal(1, "model: %s line %0d has the unknown name %s", path, line_number, name);
            endcase
            if (seen[index])
                $fatal(1, "model: %s is given twice in %s", name, path);
            seen[index] = 1'b1;
        end
        $fclose(file);

        foreach (seen[k])
            if (!seen[k])
                $fatal(1, "model: %s is missing from %s", NAMES[k], path);
        if (noise_lsb8 < 0.0 || t_decide_ns < 0.0 || tau_ns < 0.0 || vdd_nominal <= 0.0 || vref <= 0.0)
            $fatal(1, "model: a noise, time or supply in %s is out of range", path);

        load_repeats();
    endtask

    // +repeats=R counts decision 8 and the first R repeats, and +table=T0,..,TR
    // gives their levels. Fewer than three needs the table; with three the
    // table, where given, is checked against the one in the logic.
    task automatic load_repeats();
        string  text;
        string  written;
        integer fields;
        integer value [0:4];

        if ($value$plusargs("repeats=%s", text))
            if ($sscanf(text, "%d", repeats) != 1 || $sformatf("%0d", repeats) != text || repeats < 0 || repeats > 3)
                $fatal(1, "model: +repeats=%s is not 0 to 3", text);

        levels_given = $value$plusargs("table=%s", text);
        if (!levels_given) begin
            if (repeats < 3)
                $fatal(1, "model: +repeats=%0d needs +table with %0d levels", repeats, repeats + 2);
            return;
        end

        // A scan of x or trailing text still counts fields, so the table is
        // written back and must read exactly as given.
        fields = $sscanf(text, "%d,%d,%d,%d,%d", value[0], value[1], value[2], value[3], value[4]);
        written = "";
        for (int n = 0; n < fields && n < repeats + 2; n++)
            written = {written, n == 0 ? "" : ",", $sformatf("%0d", value[n])};
        if (fields != repeats + 2 || written != text)
            $fatal(1, "model: +table=%s is not %0d whole levels", text, repeats + 2);

        // 8m + 4 + T must stay inside the 8m group of the word
        for (int n = 0; n < repeats + 2; n++) begin
            if ($isunknown(value[n]) || value[n] < -3 || value[n] > 3)
                $fatal(1, "model: table level %0d is outside -3 to 3", value[n]);
            levels[n] = value[n];
        end
    endtask

endpackage
