// cds_model: real-number model of the capacitor-coupled correlated double sampling cell
// (cells/cds.spice): IN -CC- X, the clamp puts X on VREF, the sample joins X to S on CS.
//
//   CLAMP high:          vs = vref                  (X and S on VREF)
//   CLAMP falls:         vin_clamp = vin            (the charge on CC is set: the reset level)
//   SAMPLE falls:        d  = vin - vin_clamp
//                        vs = vref + S0 + K * d + K2 * d^2   (held on CS)
//
// K = CC / (CC + CS + Cx): the charge that a step of IN moves onto X and S. S0 is what the
// clamp's and the sample's charge injection leave on S with no signal, with what IN still
// moves between the clamp's release and the signal's start (the gain stage settling after its
// auto-zero, the pixel's own moves: the chain model's reference level of IN is the one there);
// K2 their part that follows the signal (the injection depends on the level of X) with the
// capacitors' voltage coefficient. Set from the block simulation at the chain's sampling
// instants (kowgain.model).
`timescale 1ns/1ps
module cds_model #(
    parameter real S0 = 0.0,     // held S - VREF with no signal, V
    parameter real K  = 0.74,    // coupling ratio, V/V
    parameter real K2 = 0.0      // 2nd-order term, 1/V
) (
    input  logic clamp,
    input  logic sample,
    input  real  vin,
    input  real  vref,
    output real  vs
);
    real vin_clamp;

    initial vin_clamp = 0.0;

    always @(negedge clamp) vin_clamp <= vin;

    always @(posedge clamp or negedge sample) begin
        real d;
        if (clamp) vs <= vref;
        else begin
            d  = vin - vin_clamp;
            vs <= vref + S0 + K * d + K2 * d * d;
        end
    end
endmodule
