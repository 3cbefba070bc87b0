// GAIVO model runner

`timescale 1ns / 1ps

module gaivo_model_run;

    localparam int NPARAM = 16;
    localparam real PI = 3.14159265358979;

    string names [NPARAM] = '{"cs", "cf", "cg", "cl_hi", "cl_lo", "gm_hi", "gm_lo",
                              "go_hi", "go_lo", "r_pseudo", "vcm", "t_ready_hi",
                              "t_ready_lo", "tau_bias", "tau_cm", "vcm_pd"};
    real   values [NPARAM];
    bit    seen [NPARAM];

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       range = 1'b1;
    logic [3:0] count = 4'd6;
    logic       ref_ok = 1'b1;
    real        vin = 0.0;
    real        voutp;
    real        voutn;
    logic       ready;
    logic       settle;
    logic       boost;

    real cs, cf, cg, cl_hi, cl_lo, gm_hi, gm_lo, go_hi, go_lo;
    real r_pseudo, vcm, t_ready_hi, t_ready_lo, tau_bias, tau_cm, vcm_pd;

    string params_file;
    string trace_file;
    real   enable_us = 20.0;
    real   tone_hz = 5000.0;
    real   tone_vpp = 1.0e-3;
    real   tone_start_us;
    real   ref_loss_us = -1.0;
    real   ref_loss_len_us = 20.0;
    real   range_switch_us = -1.0;
    real   stop_us = 1000.0;
    real   sample_ns = 500.0;
    int    range_arg = 1;
    int    count_arg = 6;
    int    trace_fd;
    real   sample_s;

    gaivo_model dut (
        .clk        (clk),
        .en         (en),
        .range      (range),
        .count      (count),
        .ref_ok     (ref_ok),
        .vin        (vin),
        .voutp      (voutp),
        .voutn      (voutn),
        .ready      (ready),
        .settle     (settle),
        .boost      (boost),
        .cs         (cs),
        .cf         (cf),
        .cg         (cg),
        .cl_hi      (cl_hi),
        .cl_lo      (cl_lo),
        .gm_hi      (gm_hi),
        .gm_lo      (gm_lo),
        .go_hi      (go_hi),
        .go_lo      (go_lo),
        .r_pseudo   (r_pseudo),
        .vcm        (vcm),
        .t_ready_hi (t_ready_hi),
        .t_ready_lo (t_ready_lo),
        .tau_bias   (tau_bias),
        .tau_cm     (tau_cm),
        .vcm_pd     (vcm_pd)
    );

    // Read the parameter file
    // Every name must appear exactly once with a positive value, and a line
    // with anything after the value stops the run.
    task automatic read_params(input string path);
        int    fd;
        int    fields;
        int    line_number;
        int    index;
        string line;
        string name;
        string rest;
        real   value;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open parameter file %s", path);
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            name = "";
            rest = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
            if (fields != 2)
                $fatal(1, "%s:%0d: expected 'name value', got: %s", path, line_number, line);
            index = -1;
            foreach (names[i]) if (names[i] == name) index = i;
            if (index < 0) $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, name);
            if (seen[index]) $fatal(1, "%s:%0d: %s given twice", path, line_number, name);
            if (!(value > 0.0)) $fatal(1, "%s:%0d: %s must be positive", path, line_number, name);
            values[index] = value;
            seen[index] = 1'b1;
        end
        $fclose(fd);
        foreach (names[i]) if (!seen[i]) $fatal(1, "%s: parameter %s missing", path, names[i]);

        cs         = values[0];
        cf         = values[1];
        cg         = values[2];
        cl_hi      = values[3];
        cl_lo      = values[4];
        gm_hi      = values[5];
        gm_lo      = values[6];
        go_hi      = values[7];
        go_lo      = values[8];
        r_pseudo   = values[9];
        vcm        = values[10];
        t_ready_hi = values[11];
        t_ready_lo = values[12];
        tau_bias   = values[13];
        tau_cm     = values[14];
        vcm_pd     = values[15];
    endtask

    // Set up the run
    initial begin
        if (!$value$plusargs("params=%s", params_file)) $fatal(1, "no +params=FILE given");
        if (!$value$plusargs("trace=%s", trace_file)) $fatal(1, "no +trace=FILE given");
        void'($value$plusargs("enable_us=%f", enable_us));
        void'($value$plusargs("tone_hz=%f", tone_hz));
        void'($value$plusargs("tone_vpp=%f", tone_vpp));
        tone_start_us = enable_us;
        void'($value$plusargs("tone_start_us=%f", tone_start_us));
        void'($value$plusargs("ref_loss_us=%f", ref_loss_us));
        void'($value$plusargs("ref_loss_len_us=%f", ref_loss_len_us));
        void'($value$plusargs("range_switch_us=%f", range_switch_us));
        void'($value$plusargs("stop_us=%f", stop_us));
        void'($value$plusargs("sample_ns=%f", sample_ns));
        void'($value$plusargs("range=%d", range_arg));
        void'($value$plusargs("count=%d", count_arg));
        if (range_arg != 0 && range_arg != 1) $fatal(1, "+range must be 0 or 1");
        if (count_arg < 0 || count_arg > 15) $fatal(1, "+count must be 0 to 15");
        if (!(sample_ns > 0.0)) $fatal(1, "+sample_ns must be positive");
        if (!(stop_us > 0.0)) $fatal(1, "+stop_us must be positive");

        read_params(params_file);
        range = range_arg[0];
        count = count_arg[3:0];

        trace_fd = $fopen(trace_file, "w");
        if (trace_fd == 0) $fatal(1, "cannot write trace file %s", trace_file);
        $fdisplay(trace_fd, "time_s vin voutp voutn settle ready boost");
        $display("gaivo_model_run: range %0d, count %0d, enable at %0g us, stop at %0g us",
                 range_arg, count_arg, enable_us, stop_us);

        drive_pins();
        drive_tone();
        write_trace();
    end

    // 100 kHz clock
    always #5000 clk = ~clk;

    // Enable, reference loss, range switch and stop
    task automatic drive_pins();
        fork
            begin
                #(enable_us * 1000.0) en = 1'b1;
                $display("gaivo_model_run: en high at %0g us", $realtime / 1000.0);
            end
            if (ref_loss_us >= 0.0) begin
                #(ref_loss_us * 1000.0) ref_ok = 1'b0;
                $display("gaivo_model_run: reference lost at %0g us", $realtime / 1000.0);
                #(ref_loss_len_us * 1000.0) ref_ok = 1'b1;
                $display("gaivo_model_run: reference back at %0g us", $realtime / 1000.0);
            end
            if (range_switch_us >= 0.0) begin
                #(range_switch_us * 1000.0) range = ~range;
                $display("gaivo_model_run: range set to %0d at %0g us", range, $realtime / 1000.0);
            end
            begin
                #(stop_us * 1000.0);
                $fclose(trace_fd);
                $display("gaivo_model_run: stopped at %0g us", $realtime / 1000.0);
                $finish;
            end
        join_none
    endtask

    // Input tone
    // vin moves on whole 50 ns steps, which the model samples half a step later.
    task automatic drive_tone();
        fork
            forever begin
                if ($realtime >= tone_start_us * 1000.0)
                    vin = 0.5 * tone_vpp
                          * $sin(2.0 * PI * tone_hz * ($realtime - tone_start_us * 1000.0) * 1.0e-9);
                else
                    vin = 0.0;
                #50;
            end
        join_none
    endtask

    // Write the trace
    // $fstrobe writes the values settled at the end of each time step.
    task automatic write_trace();
        fork
            forever begin
                #(sample_ns);
                sample_s = $realtime * 1.0e-9;
                $fstrobe(trace_fd, "%.9e %.6e %.6e %.6e %0d %0d %0d",
                         sample_s, vin, voutp, voutn, settle, ready, boost);
            end
        join_none
    endtask

endmodule
