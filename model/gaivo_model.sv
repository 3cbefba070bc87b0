// GAIVO real-number model

`timescale 1ns / 1ps

module gaivo_model #(
    parameter real STEP_NS = 50.0
) (
    input  logic       clk,
    input  logic       en,
    input  logic       range,
    input  logic [3:0] count,
    input  logic       ref_ok,
    input  real        vin,
    output real        voutp,
    output real        voutn,
    output logic       ready,
    output logic       settle,
    output logic       boost,
    input  real        cs,
    input  real        cf,
    input  real        cg,
    input  real        cl_hi,
    input  real        cl_lo,
    input  real        gm_hi,
    input  real        gm_lo,
    input  real        go_hi,
    input  real        go_lo,
    input  real        r_pseudo,
    input  real        vcm,
    input  real        t_ready_hi,
    input  real        t_ready_lo,
    input  real        tau_bias,
    input  real        tau_cm,
    input  real        vcm_pd
);

    localparam real DT = STEP_NS * 1.0e-9;

    real bias;
    real up_time;
    real vcm_out;
    real vg;
    real vo;
    real vin_last;
    real gm;
    real go;
    real cl;
    logic shorted;

    gaivo_seq sequencer (
        .clk    (clk),
        .rst_n  (ready),
        .range  (range),
        .count  (count),
        .settle (settle),
        .boost  (boost)
    );

    // Hold everything at rest
    // ready is set from x at time 0 so that the sequencer sees a reset edge.
    initial begin
        ready        = 1'b0;
        bias         = 0.0;
        up_time      = 0.0;
        vcm_out      = 0.0;
        vg           = 0.0;
        vo           = 0.0;
        vin_last     = 0.0;
        voutp        = 0.0;
        voutn        = 0.0;
    end

    // Step the state equations
    // The grid is offset by half a step, so ready never changes on a clock
    // edge of a bench whose edges fall on whole steps.
    initial begin
        #(STEP_NS / 2.0);
        forever begin
            advance();
            #(STEP_NS);
        end
    end

    task automatic advance();
        real dvh;
        real c_gate;
        real c_out;
        real det;
        real i_pseudo;
        real q_gate;
        real q_out;
        real dvg;
        real dvo;

        // Start the bias and raise ready
        // The core current and ready both restart from zero when en or the
        // reference drops, and the current recovers from the moment both are back.
        if (en === 1'b1 && ref_ok === 1'b1) begin
            up_time = up_time + DT;
            bias    = bias + (1.0 - bias) * (1.0 - $exp(-DT / tau_bias));
        end else begin
            up_time = 0.0;
            bias    = 0.0;
        end
        ready = (up_time >= (range === 1'b1 ? t_ready_hi : t_ready_lo));

        // Select the range
        gm = bias * (range === 1'b1 ? gm_hi : gm_lo);
        go = bias * (range === 1'b1 ? go_hi : go_lo);
        cl = range === 1'b1 ? cl_hi : cl_lo;

        // Settle the output common mode
        // In power-down the outputs rest at a level that leakage sets, which
        // moves from near vss to near vdd across the corners.
        if (en === 1'b1)
            vcm_out = vcm_out + (vcm - vcm_out) * (1.0 - $exp(-DT / tau_cm));
        else
            vcm_out = vcm_pd;

        // Differential half circuit, input vin/2
        dvh      = (vin - vin_last) / 2.0;
        vin_last = vin;
        shorted  = (en !== 1'b1) || (settle !== 1'b0);

        if (en !== 1'b1) begin
            vg = 0.0;
            vo = 0.0;
        end else if (shorted) begin
            // With the switches closed, g1 sits on the output and g2 to g4 on
            // their bias lines, so a quarter of gm and of each gate's
            // capacitors act on the output.
            c_out = cl + (cs + cg) / 4.0 + 3.0 * cf / 4.0;
            vo    = vo + ((cs / 4.0) * dvh - (gm / 4.0 + go) * vo * DT) / c_out;
            vg    = vo / 4.0;
        end else begin
            // Charge balance at the gate and at the output
            c_gate   = cs + cf + cg;
            c_out    = cl + cf;
            det      = c_gate * c_out - cf * cf;
            i_pseudo = (vo - vg) / r_pseudo;
            q_gate   = cs * dvh + i_pseudo * DT;
            q_out    = (-gm * vg - go * vo - i_pseudo) * DT;
            dvg      = (c_out * q_gate + cf * q_out) / det;
            dvo      = (cf * q_gate + c_gate * q_out) / det;
            vg       = vg + dvg;
            vo       = vo + dvo;
        end

        // Drive the outputs
        // The outputs are not clipped at the rails.
        voutp = vcm_out + vo;
        voutn = vcm_out - vo;
    endtask

endmodule
