// GAIVO fast-settle sequencer

`timescale 1ns / 1ps

module gaivo_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range,
    input  logic [3:0] count,
    output logic       settle,
    output logic       boost
);

    logic [1:0] reset_pipe;
    logic [1:0] range_pipe;
    logic       core_rst_n;
    logic       range_sync;
    logic       range_last;
    logic       tracking;
    logic       restart;
    logic [3:0] step;
    logic [3:0] prescale;
    logic       step_end;
    logic       settle_due;
    logic       boost_due;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign core_rst_n = reset_pipe[1];

    // Synchronise range
    // Both pipes clear together, so range_sync is valid on the first edge
    // after core_rst_n rises and the first step never sees a false change.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) range_pipe <= 2'b00;
        else        range_pipe <= {range_pipe[0], range};
    end

    assign range_sync = range_pipe[1];

    // Decode step and drop conditions
    // count is a static strap and is read without a synchroniser. settle_due
    // uses >= so that a count lowered during a sequence ends it at once
    // instead of running on until step wraps. boost falls four steps ahead
    // of settle, because the bias lines need that long at their normal current
    // to settle under the gates' load. A count under four therefore holds
    // settle for four steps, with boost falling on the first.
    always_comb begin
        restart    = tracking && (range_sync != range_last);
        step_end   = range_sync || (prescale == 4'd15);
        settle_due = (step >= count) && (step >= 4'd4);
        boost_due  = settle_due || ({1'b0, step} + 5'd4 >= {1'b0, count});
    end

    // Count steps and drop settle and boost
    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            range_last <= 1'b0;
            tracking   <= 1'b0;
            step       <= 4'd0;
            prescale   <= 4'd0;
            settle     <= 1'b1;
            boost      <= 1'b1;
        end else begin
            range_last <= range_sync;
            tracking   <= 1'b1;

            if (restart) begin
                step     <= 4'd0;
                prescale <= 4'd0;
                settle   <= 1'b1;
                boost    <= 1'b1;
            end else if (settle) begin
                if (boost_due) boost <= 1'b0;

                if (settle_due) begin
                    settle <= 1'b0;
                end else if (step_end) begin
                    step     <= step + 4'd1;
                    prescale <= 4'd0;
                end else begin
                    prescale <= prescale + 4'd1;
                end
            end
        end
    end

endmodule
