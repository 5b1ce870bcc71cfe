// kowgain_chain: real-number model of the Kowgain chain from the column line to the bus
// output, one column read at gain 1 or 5 (cells/column.spice, cells/kowgain.spice).
//
//   column line -> gain stage -> sfbuf -> cds -> bus amplifier -> VOUT
//   x      = vcol(AZ falls) - vcol                              (the column falls with signal)
//   OUT    = VOS_OUT + G(g5, k) x (1 + C2 x + C3 x^2)                   (gainstage_model)
//            1/G = A + B k + sum_b D_b k[b]    (the trim: each bit's own weight)
//   SFO    = SF0 + GSF d + SF2 d^2,  d = OUT - VIN0                     (sfbuf_model)
//   S      = VREF + S0 + K e + K2 e^2,  e = SFO(SAMPLE) - SFO(CLAMP)    (cds_model)
//   VOUT   = VREF - (T0 + GCT s + T2 s^2),  s = S - VREF                (ctia_model)
//   so VREF - VOUT = T0 + GCT S0 + GCT K GSF G x (1 + ...): the chain's gain is
//   about G x 0.99 x 0.74 x 1.0 = 0.75 G, its offset T0 + GCT S0.
//
// Noise (input-referred at the column line, V rms, each block's term from the noise bench's
// method at the model's corner, kowgain.model): the terms are uncorrelated, so
//   vn_in = sqrt(sum of the squares of this mode's terms)
// The pixel's and the column load's terms, the bias's and the calibration multiplexer's come
// with the column; the clamp's and the sample's kT/C with the cds; the bus amplifier's held
// auto-zero noise (ctia_ca), its transfer noise (ctia_amp), CO's reset (ctia_co) and the other
// devices' in the transfer (transfer_other) with the bus; other: the bus amplifier's and the
// rest of the IP's devices while the column samples.
`timescale 1ns/1ps
module kowgain_chain #(
    // gain stage (gainstage_model)
    parameter real A5 = 0.19, B5 = 6.25e-4, A1 = 0.983333, B1 = 1.041667e-3,
    parameter real C2 = 0.0, C3 = 0.0, VOS_OUT = 0.5,
    parameter real C2_1 = 0.0, C3_1 = 0.0, VOS_OUT_1 = 0.5,
    parameter real D5_0 = 0.0, D5_1 = 0.0, D5_2 = 0.0, D5_3 = 0.0, D5_4 = 0.0,
    parameter real D1_0 = 0.0, D1_1 = 0.0, D1_2 = 0.0, D1_3 = 0.0, D1_4 = 0.0,
    // sfbuf (sfbuf_model)
    parameter real VIN0 = 0.53, SF0 = 1.27, GSF = 0.99, SF2 = 0.0,
    // cds (cds_model)
    parameter real S0 = 0.0, K = 0.74, K2 = 0.0,
    // bus amplifier (ctia_model)
    parameter real T0 = 0.0, GCT = 1.0, T2 = 0.0,
    // noise terms at gain 1 (N1_*) and gain 5 (N5_*), input-referred, V rms
    parameter real N1_PIXEL = 0.0, N1_COLLOAD = 0.0, N1_CALMUX = 0.0, N1_GAINSTAGE = 0.0,
    parameter real N1_SFBUF = 0.0, N1_BIAS = 0.0, N1_CLAMP = 0.0, N1_SAMPLE = 0.0,
    parameter real N1_OTHER = 0.0, N1_CTIA_CA = 0.0, N1_CTIA_AMP = 0.0,
    parameter real N1_TRANSFER_OTHER = 0.0, N1_CTIA_CO = 0.0,
    parameter real N5_PIXEL = 0.0, N5_COLLOAD = 0.0, N5_CALMUX = 0.0, N5_GAINSTAGE = 0.0,
    parameter real N5_SFBUF = 0.0, N5_BIAS = 0.0, N5_CLAMP = 0.0, N5_SAMPLE = 0.0,
    parameter real N5_OTHER = 0.0, N5_CTIA_CA = 0.0, N5_CTIA_AMP = 0.0,
    parameter real N5_TRANSFER_OTHER = 0.0, N5_CTIA_CO = 0.0
) (
    input  logic       az,       // gain stage auto-zero
    input  logic       g5,       // gain 5 (else 1)
    input  logic [4:0] trim,     // feedback trim code
    input  logic       clamp,    // cds clamp
    input  logic       sample,   // cds sample
    input  logic       baz,      // bus amplifier reset and auto-zero
    input  logic       colsel,   // this column's transfer onto the bus
    input  real        vcol,     // column line, V
    input  real        vref,     // reference, V
    output real        vout,     // bus output, V
    output real        vn_in     // this mode's input-referred rms noise, V
);
    real v_gs, v_sf, v_s;

    gainstage_model #(.A5(A5), .B5(B5), .A1(A1), .B1(B1), .C2(C2), .C3(C3), .VOS_OUT(VOS_OUT),
                      .C2_1(C2_1), .C3_1(C3_1), .VOS_OUT_1(VOS_OUT_1),
                      .D5_0(D5_0), .D5_1(D5_1), .D5_2(D5_2), .D5_3(D5_3), .D5_4(D5_4),
                      .D1_0(D1_0), .D1_1(D1_1), .D1_2(D1_2), .D1_3(D1_3), .D1_4(D1_4))
        u_gs (.az(az), .g5(g5), .trim(trim), .vcb(vcol), .vout(v_gs));
    sfbuf_model #(.VIN0(VIN0), .SF0(SF0), .GSF(GSF), .SF2(SF2))
        u_sf (.vin(v_gs), .vout(v_sf));
    cds_model #(.S0(S0), .K(K), .K2(K2))
        u_cds (.clamp(clamp), .sample(sample), .vin(v_sf), .vref(vref), .vs(v_s));
    ctia_model #(.T0(T0), .GCT(GCT), .T2(T2))
        u_ct (.baz(baz), .colsel(colsel), .vs(v_s), .vref(vref), .vout(vout));

    // root sum of squares of the mode's terms
    function automatic real rss1();
        rss1 = $sqrt(N1_PIXEL**2 + N1_COLLOAD**2 + N1_CALMUX**2 + N1_GAINSTAGE**2 + N1_SFBUF**2
                     + N1_BIAS**2 + N1_CLAMP**2 + N1_SAMPLE**2 + N1_OTHER**2 + N1_CTIA_CA**2
                     + N1_CTIA_AMP**2 + N1_TRANSFER_OTHER**2 + N1_CTIA_CO**2);
    endfunction
    function automatic real rss5();
        rss5 = $sqrt(N5_PIXEL**2 + N5_COLLOAD**2 + N5_CALMUX**2 + N5_GAINSTAGE**2 + N5_SFBUF**2
                     + N5_BIAS**2 + N5_CLAMP**2 + N5_SAMPLE**2 + N5_OTHER**2 + N5_CTIA_CA**2
                     + N5_CTIA_AMP**2 + N5_TRANSFER_OTHER**2 + N5_CTIA_CO**2);
    endfunction

    always @* vn_in = g5 ? rss5() : rss1();

    // the chain's small-signal gain in a mode and code, from the block parameters (for reports)
    function automatic real chain_gain(input logic g5_in, input logic [4:0] k);
        chain_gain = u_gs.gain_of(g5_in, k) * GSF * K * GCT;
    endfunction
endmodule
