// Real-number model of one PewPhasePixel channel, from photocurrent to OUTI and OUTQ.
// Continuous-time stages advance in fixed steps with their exact first-order update; the
// demodulator acts on the LO edges as the switches do.
`timescale 1ns/1ps

module pewphasepixel_model #(
    parameter real SLOPE_V = 0.070,
    parameter real PD_POLE_HZ = 28.0e3,
    parameter real AMP_GAIN = 49.0,
    parameter real HP_CORNER_HZ = 50.0,
    parameter real LP_CORNER_HZ = 200.0e3,
    parameter real SAMPLE_GAIN_I = 1.0,
    parameter real SAMPLE_GAIN_Q = 1.0,
    parameter real SHARE_I = 0.04,
    parameter real SHARE_Q = 0.04,
    parameter real BUFFER_GAIN = 1.0,
    parameter real BUFFER_OFFSET_V = 0.0,
    parameter real VREF = 0.6,
    parameter real DC_CURRENT = 20.0e-9,
    parameter real STEP_NS = 250.0
) (
    input real photocurrent,
    input logic phi1i,
    input logic phi2i,
    input logic phi1q,
    input logic phi2q,
    output real vamp,
    output real outi,
    output real outq
);

    localparam real PI = 3.14159265358979;
    localparam real STEP_S = STEP_NS * 1.0e-9;

    // share of the remaining error that each first-order stage closes in one step
    localparam real PD_FRACTION = 1.0 - $exp(-2.0 * PI * PD_POLE_HZ * STEP_S);
    localparam real HP_FRACTION = 1.0 - $exp(-2.0 * PI * HP_CORNER_HZ * STEP_S);
    localparam real LP_FRACTION = 1.0 - $exp(-2.0 * PI * LP_CORNER_HZ * STEP_S);

    // small-signal states about the DC operating point
    real pd = 0.0;
    real pd_static;
    real pd_average = 0.0;
    real highpassed;
    real amplified = 0.0;
    real held_i = 0.0;
    real held_q = 0.0;
    real c2_i = 0.0;
    real c2_q = 0.0;

    // photoreceptor: log compression, then the pole of PD's capacitance
    // amplifier: inverting gain with one high-pass and one low-pass corner
    always #(STEP_NS) begin
        pd_static = -SLOPE_V * $ln(photocurrent / DC_CURRENT);
        pd = pd + PD_FRACTION * (pd_static - pd);
        pd_average = pd_average + HP_FRACTION * (pd - pd_average);
        highpassed = pd - pd_average;
        amplified = amplified + LP_FRACTION * (-AMP_GAIN * highpassed - amplified);
    end

    assign vamp = VREF + amplified;

    // C1 holds vamp when PHI1 opens
    always @(negedge phi1i) held_i = SAMPLE_GAIN_I * amplified;
    always @(negedge phi1q) held_q = SAMPLE_GAIN_Q * amplified;

    // PHI2 shares C1 onto C2: v[n+1] = v[n] + a (g x[n] - v[n])
    always @(negedge phi2i) c2_i = c2_i + SHARE_I * (held_i - c2_i);
    always @(negedge phi2q) c2_q = c2_q + SHARE_Q * (held_q - c2_q);

    // buffers
    assign outi = VREF + BUFFER_OFFSET_V + BUFFER_GAIN * c2_i;
    assign outq = VREF + BUFFER_OFFSET_V + BUFFER_GAIN * c2_q;

endmodule
