// test case for tests/test_model.py (written by hand): a chain model with round parameters.
// Gain stage 5.000 at gain 5 and 1.000 at gain 1 at code 16, gain 1 with a 2nd-order term 0.1/V;
// sfbuf 1, cds 0.75, bus amplifier 1 with a 2 mV offset, so VREF - VOUT = 0.002 + 0.75 G x
// (1 + 0.1 x at gain 1); trim bit 0 at gain 5 weighs 1e-3 more than B5. Noise: gain 1 300 and 400 uV (500), gain 5 30 and 40 uV (50).
`define KOWGAIN_CHAIN_PARAMS .A5(0.19), .B5(6.25e-4), .A1(0.98333333333), .B1(1.0416666667e-3), .C2(0), .C3(0), .VOS_OUT(0.5), .C2_1(0.1), .C3_1(0), .VOS_OUT_1(0.5), .VIN0(0.5), .SF0(1.3), .GSF(1.0), .SF2(0), .S0(0), .K(0.75), .K2(0), .T0(0.002), .GCT(1.0), .T2(0), .D5_0(1e-3), .N1_PIXEL(300e-6), .N1_CTIA_CA(400e-6), .N5_PIXEL(30e-6), .N5_SAMPLE(40e-6)
localparam real P_VREF = 1.2;
localparam real P_VCOL0 = 2.2;
localparam logic [4:0] P_CODE = 5'd16;
localparam real P_ROW_COL_REF = 2.2, P_ROW_COL_SM = 2.04;
