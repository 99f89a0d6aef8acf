// Channel model on the magnitude bench's stimulus, at one or more phases of the modulation
`timescale 1ns/1ps

module model_bench;

    parameter real SLOPE_V = 0.070;
    parameter real PD_POLE_HZ = 28.0e3;
    parameter real AMP_GAIN = 49.0;
    parameter real HP_CORNER_HZ = 50.0;
    parameter real LP_CORNER_HZ = 200.0e3;
    parameter real SAMPLE_GAIN_I = 1.0;
    parameter real SAMPLE_GAIN_Q = 1.0;
    parameter real SHARE_I = 0.04;
    parameter real SHARE_Q = 0.04;
    parameter real BUFFER_GAIN = 1.0;
    parameter real BUFFER_OFFSET_V = 0.0;
    parameter real VREF = 0.6;

    parameter real DC_CURRENT = 20.0e-9;
    parameter real DEPTH = 0.015;
    parameter real MODULATION_HZ = 10.0e3;
    parameter integer PHASES = 1;

    // Flip at a rising zero crossing, readings 0.5 us before PHI1I rises. The phase sweep reads
    // 200 cycles after the start and after the flip, and the model bench passes the transistor
    // run's own instants.
    parameter real FLIP_NS = 20.1e6;
    parameter real FIRST_READING_NS = 20.0055e6;
    parameter real SECOND_READING_NS = 40.1055e6;

    parameter real STEP_NS = 250.0;

    localparam real PI = 3.14159265358979;

    logic phi1i, phi1q, phi2i, phi2q;

    // LO: all four phases high through the start, then PHI1I, PHI1Q, PHI2I, PHI2Q a quarter
    // period apart, each high for 23.5 us; edges at the midpoints of the bench's 2 ns ramps
    initial begin
        {phi1i, phi1q, phi2i, phi2q} = 4'b1111;
        #5001 {phi1i, phi1q, phi2i, phi2q} = 4'b0000;
        #1000;
        forever begin
            phi1i = 1'b1;
            #23502 phi1i = 1'b0;
            #1498 phi1q = 1'b1;
            #23502 phi1q = 1'b0;
            #1498 phi2i = 1'b1;
            #23502 phi2i = 1'b0;
            #1498 phi2q = 1'b1;
            #23502 phi2q = 1'b0;
            #1498;
        end
    end

    genvar index;
    generate
        for (index = 0; index < PHASES; index = index + 1) begin : channel
            localparam real PHASE_DEG = 360.0 * index / PHASES;
            real photocurrent = DC_CURRENT;
            real vamp, outi, outq;

            // The current moves half a step off the model's grid, so each step of the model
            // reads the value at the middle of the step it closes.
            initial begin
                #(STEP_NS / 2.0);
                forever begin
                    photocurrent = DC_CURRENT * (1.0 + DEPTH
                        * $sin(2.0 * PI * MODULATION_HZ * $realtime * 1.0e-9 + PHASE_DEG * PI / 180.0)
                        * ($realtime < FLIP_NS ? 1.0 : -1.0));
                    #(STEP_NS);
                end
            end

            pewphasepixel_model #(
                .SLOPE_V(SLOPE_V), .PD_POLE_HZ(PD_POLE_HZ), .AMP_GAIN(AMP_GAIN),
                .HP_CORNER_HZ(HP_CORNER_HZ), .LP_CORNER_HZ(LP_CORNER_HZ),
                .SAMPLE_GAIN_I(SAMPLE_GAIN_I), .SAMPLE_GAIN_Q(SAMPLE_GAIN_Q),
                .SHARE_I(SHARE_I), .SHARE_Q(SHARE_Q),
                .BUFFER_GAIN(BUFFER_GAIN), .BUFFER_OFFSET_V(BUFFER_OFFSET_V),
                .VREF(VREF), .DC_CURRENT(DC_CURRENT), .STEP_NS(STEP_NS)
            ) dut (
                .photocurrent(photocurrent),
                .phi1i(phi1i), .phi2i(phi2i), .phi1q(phi1q), .phi2q(phi2q),
                .vamp(vamp), .outi(outi), .outq(outq)
            );

            initial begin
                #(FIRST_READING_NS);
                $display("reading %0d %.6f 0 %.12e %.12e", index, PHASE_DEG, outi, outq);
                #(SECOND_READING_NS - FIRST_READING_NS);
                $display("reading %0d %.6f 180 %.12e %.12e", index, PHASE_DEG, outi, outq);
            end
        end
    endgenerate

    initial begin
        #(SECOND_READING_NS + 1000.0);
        $display("model_done %0d", PHASES);
        $finish;
    end

endmodule
