// GAIVO sequencer bench

`timescale 1ns / 1ps

module seq_bench;

    localparam real T_READY_HI_US = 30.0;
    localparam real T_READY_LO_US = 40.0;
    localparam int  READY_TIMEOUT = 20;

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

    int  failures = 0;
    int  checks = 0;
    int  edges = 0;
    real last_edge_ns = -1.0;
    real enable_ns;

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
        .cs         (8.0e-12),
        .cf         (0.4e-12),
        .cg         (1.1e-12),
        .cl_hi      (7.3e-12),
        .cl_lo      (14.8e-12),
        .gm_hi      (16.1e-6),
        .gm_lo      (1.25e-6),
        .go_hi      (9.7e-9),
        .go_lo      (0.75e-9),
        .r_pseudo   (1.25e12),
        .vcm        (0.9),
        .t_ready_hi (T_READY_HI_US * 1.0e-6),
        .t_ready_lo (T_READY_LO_US * 1.0e-6),
        .tau_bias   (5.0e-6),
        .tau_cm     (10.0e-6),
        .vcm_pd     (1.6)
    );

    // 100 kHz clock
    always #5000 clk = ~clk;

    always @(posedge clk) begin
        edges++;
        last_edge_ns = $realtime;
    end

    // Record a check
    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // Watch for changes off a clock edge
    // While ready is high, settle and boost may only move on a rising clock edge.
    always @(settle or boost) begin
        if (ready === 1'b1 && $realtime != last_edge_ns)
            check(1'b0, $sformatf("settle %b boost %b changed off a clock edge", settle, boost));
        if (ready === 1'b0)
            check(settle === 1'b1 && boost === 1'b1,
                  $sformatf("settle %b boost %b while ready is low", settle, boost));
    end

    // Clock steps a count lasts in the range given
    function automatic int steps(input logic in_range, input int n);
        return in_range ? n : 16 * n;
    endfunction

    // Steps settle lasts, at least four so that boost can lead it
    function automatic int settle_steps(input logic in_range, input int n);
        return steps(in_range, n < 4 ? 4 : n);
    endfunction

    // Edge on which boost falls, counted from the first active edge
    function automatic int boost_offset(input logic in_range, input int n);
        return n < 4 ? 0 : steps(in_range, n - 4);
    endfunction

    // Check settle and boost cycle by cycle
    // Edges are counted from the reference event. Both outputs go high on edge
    // rise_edge (0 if they are high already), boost falls on boost_edge and
    // settle on settle_edge. Each is sampled on the falling clock edge after
    // every rising one up to stop_edge, so an edge early or late by one cycle
    // is caught. A negative stop_edge runs to four edges past settle_edge.
    task automatic follow(input string what, input bit settle_before, input bit boost_before,
                          input int rise_edge, input int boost_edge, input int settle_edge,
                          input int stop_edge);
        int    start;
        int    n;
        bit    settle_want;
        bit    boost_want;
        int    errors;
        string verdict;

        start = edges;
        errors = failures;
        if (stop_edge < 0) stop_edge = settle_edge + 4;
        do begin
            @(negedge clk);
            n = edges - start;
            settle_want = (n < rise_edge) ? settle_before : (n < settle_edge);
            boost_want  = (n < rise_edge) ? boost_before : (n < boost_edge);
            check(settle === settle_want,
                  $sformatf("%s: settle %b after edge %0d, expected %b", what, settle, n, settle_want));
            check(boost === boost_want,
                  $sformatf("%s: boost %b after edge %0d, expected %b", what, boost, n, boost_want));
        end while (n < stop_edge);
        verdict = failures == errors ? "ok" : "FAILED";
        $display("seq_bench: %s, edges 1 to %0d: %s", what, stop_edge, verdict);
    endtask

    // Wait for ready and check its delay
    task automatic wait_ready(input string what, input real since_ns);
        int  waited;
        real delay_us;
        real want_us;

        waited = 0;
        while (ready !== 1'b1 && waited < READY_TIMEOUT) begin
            @(ready or posedge clk);
            if (clk === 1'b1 && $realtime == last_edge_ns) waited++;
        end
        if (ready !== 1'b1) begin
            failures++;
            $display("FAIL at %0.3f us: %s: ready never rose", $realtime / 1000.0, what);
            $display("failures = %0d", failures);
            $fatal(1, "seq_bench cannot go on without ready");
        end
        delay_us = ($realtime - since_ns) / 1000.0;
        want_us = range ? T_READY_HI_US : T_READY_LO_US;
        check(delay_us >= want_us - 0.1 && delay_us <= want_us + 0.1,
              $sformatf("%s: ready rose %0.3f us after the bias started, expected %0.1f us",
                        what, delay_us, want_us));
    endtask

    // Power down, then wake with the range and count given
    task automatic wake(input logic in_range, input int n, input int stop_edge = -1);
        string what;

        what = $sformatf("wake, range %0d, count %0d", in_range, n);
        $display("seq_bench: %s", what);
        en = 1'b0;
        repeat (3) @(negedge clk);
        check(ready === 1'b0, $sformatf("%s: ready %b in power-down", what, ready));
        check(settle === 1'b1 && boost === 1'b1,
              $sformatf("%s: settle %b boost %b in power-down", what, settle, boost));
        check(voutp == 1.6 && voutn == 1.6,
              $sformatf("%s: outputs %g V and %g V in power-down", what, voutp, voutn));
        range = in_range;
        count = n[3:0];
        #1200;
        en = 1'b1;
        enable_ns = $realtime;
        wait_ready(what, enable_ns);
        follow(what, 1'b1, 1'b1, 0, 3 + boost_offset(in_range, n), 3 + settle_steps(in_range, n),
               stop_edge);
    endtask

    // Change the range and check the restart
    // The third rising edge after the pin moves restarts the sequence, and the
    // edge after it counts as step 0.
    task automatic change_range(input logic to_range, input int after_edges,
                                input int stop_edge = -1);
        string what;
        bit    settle_before;
        bit    boost_before;
        int    n;

        repeat (after_edges) @(negedge clk);
        n = count;
        what = $sformatf("range %0d to %0d, count %0d, after %0d edges",
                         range, to_range, n, after_edges);
        $display("seq_bench: %s", what);
        settle_before = settle;
        boost_before = boost;
        #700;
        range = to_range;
        follow(what, settle_before, boost_before, 3,
               4 + boost_offset(to_range, n), 4 + settle_steps(to_range, n), stop_edge);
    endtask

    // Drop the reference and check the restart
    // settle and boost must rise as soon as ready falls, whatever step the
    // sequence has reached.
    task automatic lose_reference(input int after_edges, input real loss_us);
        string what;
        real   back_ns;
        int    n;

        repeat (after_edges) @(negedge clk);
        n = count;
        what = $sformatf("reference loss, range %0d, count %0d, after %0d edges",
                         range, n, after_edges);
        $display("seq_bench: %s", what);
        #1300;
        ref_ok = 1'b0;
        #100;
        check(ready === 1'b0, $sformatf("%s: ready %b 100 ns after the loss", what, ready));
        check(settle === 1'b1 && boost === 1'b1,
              $sformatf("%s: settle %b boost %b 100 ns after the loss", what, settle, boost));
        #(loss_us * 1000.0 - 100.0);
        check(ready === 1'b0, $sformatf("%s: ready %b at the end of the loss", what, ready));
        check(settle === 1'b1 && boost === 1'b1,
              $sformatf("%s: settle %b boost %b at the end of the loss", what, settle, boost));
        ref_ok = 1'b1;
        back_ns = $realtime;
        wait_ready(what, back_ns);
        follow({what, ", after ready returns"}, 1'b1, 1'b1, 0,
               3 + boost_offset(range, n), 3 + settle_steps(range, n), -1);
    endtask

    // Scenarios
    initial begin
        $display("seq_bench: sequencer around the real-number model");
        #2000;
        check(settle === 1'b1 && boost === 1'b1,
              $sformatf("settle %b boost %b before the first enable", settle, boost));

        // Wake with each count in both ranges
        wake(1'b1, 0);
        wake(1'b1, 1);
        wake(1'b1, 2);
        wake(1'b1, 6);
        wake(1'b1, 15);
        wake(1'b0, 0);
        wake(1'b0, 1);
        wake(1'b0, 2);
        wake(1'b0, 6);
        wake(1'b0, 15);

        // Change the range after the sequence
        wake(1'b1, 6);
        change_range(1'b0, 10);
        change_range(1'b1, 10);
        wake(1'b1, 1);
        change_range(1'b0, 5);
        change_range(1'b1, 5);
        wake(1'b1, 0);
        change_range(1'b0, 5);
        change_range(1'b1, 5);

        // Change the range during the sequence
        wake(1'b0, 6, 30);
        change_range(1'b1, 0);
        wake(1'b0, 6, 80);
        change_range(1'b1, 0);
        wake(1'b1, 15, 10);
        change_range(1'b0, 0);

        // Drop the reference during the sequence and after it
        wake(1'b1, 15, 1);
        lose_reference(0, 20.0);
        wake(1'b1, 15, 10);
        lose_reference(0, 20.0);
        wake(1'b1, 15, 17);
        lose_reference(0, 20.0);
        lose_reference(10, 20.0);
        wake(1'b0, 6, 50);
        lose_reference(0, 30.0);
        wake(1'b0, 6, 80);
        lose_reference(0, 30.0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #200_000_000;
        $display("FAIL: seq_bench did not finish within 200 ms");
        $display("failures = %0d", failures + 1);
        $fatal(1, "seq_bench timed out");
    end

endmodule
