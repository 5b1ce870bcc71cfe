// sfbuf_model: real-number model of the column source-follower buffer (cells/sfbuf.spice),
// from the gain stage's output (IN) to the coupling capacitor's bottom plate (OUT).
//
//   vout = SF0 + GSF * d + SF2 * d^2,   d = vin - VIN0
//
// VIN0 is the gain stage's start level, where the fit is centred; GSF is the follower's gain
// (its PMOS in its own n-well: about 0.99), SF2 its bow over the 0.8 V swing. The chain model
// sets them from its block simulation (the follower loaded by the cds, at the chain's sampling
// instant, kowgain.model).
`timescale 1ns/1ps
module sfbuf_model #(
    parameter real VIN0 = 0.53,   // input level where the fit is centred, V
    parameter real SF0  = 1.27,   // output at VIN0, V
    parameter real GSF  = 0.99,   // gain, V/V
    parameter real SF2  = 0.0     // 2nd-order term, 1/V
) (
    input  real vin,
    output real vout
);
    always @* begin
        real d;
        d    = vin - VIN0;
        vout = SF0 + GSF * d + SF2 * d * d;
    end
endmodule
