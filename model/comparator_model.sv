// comparator_model: real-number model of the calibration comparator with its input network
// (cells/cmpin.spice and cells/comparator.spice).
//
//   CRST high:     both coupling nodes held on VREF; when it falls, OUT's level is held
//   at strobe:     d = ALPHA_OUT * (vout - vout_held) - ALPHA_REF * vref_step
//                  vref_step = VTAP10 while STEP is high, else 0
//                  INP - INM = swap ? -d : d
//                  q = (INP - INM + VOS + n > 0),  n from N(0, NOISE) with a fixed seed
//
// ALPHA_REF / ALPHA_OUT = 1 - 0.0016 (cmpin's CH, half an LSB of the gain-5 trim): the reference
// side couples half an LSB less, so the one-sided search rounds. VOS is the comparator's input
// offset (sigma near 2 mV), which swap moves the other way in the second pass.
// q is registered at the strobe's rising edge and held, as the SR latch holds it.
`timescale 1ns/1ps
module comparator_model #(
    parameter real    ALPHA_OUT = 0.60,
    parameter real    ALPHA_REF = 0.60 * (1.0 - 0.0016),
    parameter real    VTAP10    = 0.8,    // the divider's reference step, V
    parameter real    VOS       = 0.0,    // input offset, V
    parameter real    NOISE     = 0.0,    // input noise per decision, V rms
    parameter integer SEED      = 1
) (
    input  logic crst,
    input  logic step,
    input  logic swap,
    input  logic strobe,
    input  real  vout,
    output logic q
);
    real    vout_held;
    integer seed;

    initial begin
        q    = 1'b0;
        seed = SEED;
    end

    always @(negedge crst) vout_held <= vout;

    always @(posedge strobe) begin
        real d, vin, n;
        d   = ALPHA_OUT * (vout - vout_held) - ALPHA_REF * (step ? VTAP10 : 0.0);
        vin = swap ? -d : d;
        n   = (NOISE > 0.0) ? NOISE * real'($dist_normal(seed, 0, 1000000)) / 1.0e6 : 0.0;
        q  <= (vin + VOS + n > 0.0);
    end
endmodule
