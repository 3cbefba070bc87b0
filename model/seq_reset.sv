// GAIVO sequencer reset test

`timescale 1ns / 1ps

module seq_reset;

    localparam int CLOCK_MODES = 3;
    localparam int RANGE_MODES = 3;
    localparam int COUNT_MODES = 5;
    localparam int CASES = CLOCK_MODES * RANGE_MODES * COUNT_MODES;
    localparam int RUN_CYCLES = 300;

    logic [3:0] count_values [COUNT_MODES] = '{4'd0, 4'd6, 4'd15, 4'bxxxx, 4'b01x1};

    int unknown_outputs = 0;
    int checks = 0;
    int finished = 0;

    // Count an unknown output
    task automatic sample(input string what, input logic settle, input logic boost);
        checks += 2;
        if ($isunknown(settle)) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t: %s: settle %b", $time, what, settle);
        end
        if ($isunknown(boost)) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t: %s: boost %b", $time, what, boost);
        end
    endtask

    // One sequencer for each mix of clock level, range and count
    // Each instance starts from power-up, with every flop unknown, and rst_n
    // unknown until it is asserted.
    for (genvar index = 0; index < CASES; index++) begin : cases
        localparam int CLOCK_MODE = index % CLOCK_MODES;
        localparam int RANGE_MODE = (index / CLOCK_MODES) % RANGE_MODES;
        localparam int COUNT_MODE = index / (CLOCK_MODES * RANGE_MODES);

        logic       clk;
        logic       rst_n;
        logic       range;
        logic [3:0] count;
        logic       settle;
        logic       boost;

        gaivo_seq dut (
            .clk    (clk),
            .rst_n  (rst_n),
            .range  (range),
            .count  (count),
            .settle (settle),
            .boost  (boost)
        );

        initial begin : run
            string name;
            int    earlier;

            name = $sformatf("clk %s, range %s, count %b",
                             CLOCK_MODE == 2 ? "x" : (CLOCK_MODE == 1 ? "1" : "0"),
                             RANGE_MODE == 2 ? "x" : (RANGE_MODE == 1 ? "1" : "0"),
                             count_values[COUNT_MODE]);
            clk   = CLOCK_MODE == 2 ? 1'bx : CLOCK_MODE[0];
            range = RANGE_MODE == 2 ? 1'bx : RANGE_MODE[0];
            count = count_values[COUNT_MODE];
            rst_n = 1'bx;
            #1000;
            earlier = unknown_outputs;

            // Assert reset with the clock held
            rst_n = 1'b0;
            #1000;
            sample({name, ", in reset, clock held"}, settle, boost);

            // Clock in reset
            repeat (4) begin
                #50 clk = (clk === 1'b1) ? 1'b0 : 1'b1;
                #1 sample({name, ", in reset, clocking"}, settle, boost);
                #49 clk = ~clk;
                #1 sample({name, ", in reset, clocking"}, settle, boost);
                #49;
            end

            // Release with the straps known
            // Unknown straps are set to 1 and 6 here, because a sequencer
            // running on an unknown count has no defined output.
            if (RANGE_MODE == 2) range = 1'b1;
            if ($isunknown(count)) count = 4'd6;
            #25 rst_n = 1'b1;
            repeat (RUN_CYCLES) begin
                #25 clk = 1'b1;
                #1 sample({name, ", running"}, settle, boost);
                #49 clk = 1'b0;
                #1 sample({name, ", running"}, settle, boost);
                #24;
            end

            // Reset again with the straps unknown
            range = 1'bx;
            count = 4'bxxxx;
            #30 rst_n = 1'b0;
            #1 sample({name, ", reset again"}, settle, boost);
            repeat (4) begin
                #50 clk = ~clk;
                #1 sample({name, ", reset again, clocking"}, settle, boost);
                #49;
            end

            $display("seq_reset: %s: %0d unknown", name, unknown_outputs - earlier);
            finished++;
        end
    end

    // Report
    initial begin
        $display("seq_reset: %0d cases of clock level, range and count", CASES);
        wait (finished == CASES);
        #1;
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #10_000_000;
        $display("FAIL: seq_reset did not finish, %0d of %0d cases done", finished, CASES);
        $display("unknown_outputs = %0d", unknown_outputs + 1);
        $fatal(1, "seq_reset timed out");
    end

endmodule
