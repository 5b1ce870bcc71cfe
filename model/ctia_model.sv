// ctia_model: real-number model of the charge-dump bus amplifier (cells/ctia.spice) with the
// bus (the previous column, 14 idle columns and the wire load): one column's held S dumps its
// charge onto CO.
//
//   BAZ high:        vout = vref                                (reset and auto-zero)
//   COLSEL falls:    e = vs - vref                              (the end of the transfer)
//                    vout = vref - (T0 + GCT * e + T2 * e^2)
//
// GCT = CS / CO with the bus's finite loop gain; T0 is the reset and auto-zero's residue and
// the bus switch's charge with no signal (after an over-range previous column, as the chain
// bench reads it); T2 the transfer's bow. Set from the block simulation (kowgain.model).
`timescale 1ns/1ps
module ctia_model #(
    parameter real T0  = 0.0,    // VREF - VOUT for S on VREF, V
    parameter real GCT = 1.0,    // charge gain CS / CO, V/V
    parameter real T2  = 0.0     // 2nd-order term, 1/V
) (
    input  logic baz,
    input  logic colsel,
    input  real  vs,
    input  real  vref,
    output real  vout
);
    always @(posedge baz or negedge colsel) begin
        real e;
        if (baz) vout <= vref;
        else begin
            e    = vs - vref;
            vout <= vref - (T0 + GCT * e + T2 * e * e);
        end
    end
endmodule
