// gainstage_model: real-number model of the Kowgain gain stage (cells/gainstage.spice), from
// the column line after calmux (CB) to the amplifier output (OUT).
//
//   during AZ:      vout = VOS_OUT                                  (auto-bias: OUT starts at VOS)
//   after AZ falls: x    = vcb(AZ fall) - vcb                       (the column falls with signal)
//                   vout = VOS_OUT + G(g5, trim) * x * (1 + C2 * x + C3 * x^2)
//   gain:           1 / G(g5, k) = A_g + B_g * k,   k = trim code 0..31
//
// 1/G is linear in the code because the trim adds k units to the feedback capacitance:
// ideal A5 = 304/1600 and B5 = 1/1600 (gain 5: Cin + X = 1600 u over Cf = 304 u + k u), ideal
// A1 = 944/960 and B1 = 1/960 (gain 1: Cin = 960 u over Cf + X = 944 u + k u); the amplifier's
// finite loop gain and the parasitics on G scale A and B alike. The chain model sets A, B, C2,
// C3 and VOS_OUT from block simulations at its corner; the calibration bench sets them to sweep
// the untrimmed gain. g5 and trim are read while AZ is high (the logic changes them there).
// C2, C3 and VOS_OUT hold at gain 5, and at gain 1 too unless C2_1, C3_1 and VOS_OUT_1 are
// given (the chain model fits each gain's own). D5_b and D1_b (default 0) are each trim bit's
// departure from B x 2^b: 1/G = A + B k + sum_b D_b k[b] (the binary units are not exact
// multiples: bit 4 is one main unit, bits 0-3 small ones with more edge per area).
`timescale 1ns/1ps
module gainstage_model #(
    parameter real A5      = 0.19,      // 1/G at gain 5, code 0
    parameter real B5      = 6.25e-4,   // 1/G per code at gain 5
    parameter real A1      = 0.983333,  // 1/G at gain 1, code 0
    parameter real B1      = 1.041667e-3,
    parameter real C2      = 0.0,       // 2nd-order term, 1/V of the input step x
    parameter real C3      = 0.0,       // 3rd-order term, 1/V^2
    parameter real VOS_OUT = 0.5,       // OUT after AZ, V
    parameter real C2_1    = C2,        // gain 1's own 2nd-order term (default: as gain 5)
    parameter real C3_1    = C3,
    parameter real VOS_OUT_1 = VOS_OUT,
    parameter real D5_0 = 0.0, D5_1 = 0.0, D5_2 = 0.0, D5_3 = 0.0, D5_4 = 0.0,
    parameter real D1_0 = 0.0, D1_1 = 0.0, D1_2 = 0.0, D1_3 = 0.0, D1_4 = 0.0
) (
    input  logic       az,
    input  logic       g5,
    input  logic [4:0] trim,
    input  real        vcb,
    output real        vout
);
    real vcb_az;   // CB when AZ fell: the level the input capacitor holds
    real gain;

    // the gain of a mode and code (exported for the chain model's report)
    function automatic real gain_of(input logic g5_in, input logic [4:0] k);
        real d5, d1;
        d5 = D5_0 * k[0] + D5_1 * k[1] + D5_2 * k[2] + D5_3 * k[3] + D5_4 * k[4];
        d1 = D1_0 * k[0] + D1_1 * k[1] + D1_2 * k[2] + D1_3 * k[3] + D1_4 * k[4];
        gain_of = g5_in ? 1.0 / (A5 + B5 * real'(k) + d5) : 1.0 / (A1 + B1 * real'(k) + d1);
    endfunction

    always @(negedge az) vcb_az <= vcb;

    always @* begin
        real x, c2, c3, vos;
        gain = gain_of(g5, trim);
        c2   = g5 ? C2 : C2_1;
        c3   = g5 ? C3 : C3_1;
        vos  = g5 ? VOS_OUT : VOS_OUT_1;
        x    = vcb_az - vcb;
        vout = az ? vos : vos + gain * x * (1.0 + c2 * x + c3 * x * x);
    end
endmodule
