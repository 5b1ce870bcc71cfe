// kowgain_cal_tb: self-checking bench of the calibration logic (rtl/kowgain_cal.sv) with the
// real-number gain stage (model/gainstage_model.sv) and comparator (model/comparator_model.sv)
// in the loop, and the calibration input path of calmux (cells/calmux.spice): in calibration
// CB sits on TAP2 = 0.16 V and steps to VSS while STEP is high; the reference step is TAP10 =
// 0.8 V (cells/cmpin.spice, the reference side coupling half an LSB less).
//
// Sweep, one case per instance (all run side by side in one simulation):
//   untrimmed gain: 1/G = s * (304 + k) / 1600, the amplifier's loop gain and the parasitics on G
//     scaling A5 and B5 alike (model header); s is set so that the real code u0 at which the gain
//     is 5.00 runs from -0.5 to 31.375 in steps of 1/8 LSB: every fraction of an LSB over every
//     error the 5-bit trim can correct (mid-code gain error -5.2 % to +4.8 %), 256 gains;
//   comparator offset: -3, -2, ..., +3 sigma, sigma 2 mV at the comparator input (architecture),
//     7 offsets; in LSBs at the comparator (about 1.5 mV a code) 0, 1.33, 2.67, 4.0;
//   decision noise: 64 uV rms a decision, seeded per case (architecture's budget: 0.04 % of gain
//     for 3 sigma, 0.48 V of reference step at the comparator).
//
// Checks of each case (a case fails on the first that misses; each failing case is one line of
// logic_failures.txt in the output folder):
//   seq    every output at every clock's falling edge from reset through done and 8 clocks past
//          it: reset state (trim 16, crst high, the rest low), the 20-clock hold (cal, g5, az,
//          crst high, trim 16), ten 6-clock trials (az in clock 0, crst in 0 and 1, step from 3,
//          strobe in 5, swap in the second pass; trim = this pass's kept bits plus the trial
//          bit, the bit kept on cmp_l high in the first pass and on cmp_l low in the second),
//          then done high, cal low, crst high, trim the result; no output unknown;
//   pass   each pass's code is the search's result for its comparator threshold: the largest
//          code whose gain exceeds it, within 4 sigma of the decision noise (codes 0 and 31 where
//          the threshold lies beyond the trim range);
//   round  the result is the mean of the two codes rounded to a whole code (a tie either way);
//   mean   inside the capture range (both passes' thresholds inside the trim range at this
//          offset): the two passes' mean is at most half an LSB off u0, plus the reference's
//          departure from an exact half LSB away from mid-code and the noise's margin;
//   final  inside the capture range: the result is at most one LSB off u0 (the mean's half LSB
//          plus the rounding's), plus the same margins.
// Also printed, and listed in files, not counted as failures:
//   off_ideal          capture-range cases whose result is not the ideal rounded code (the code
//                      whose gain is nearest 5.00). The two passes give floor(v + e) and
//                      floor(v - e) (v = u0 + 0.51, e the offset in codes); a sum 2n + 1 leaves v
//                      anywhere in [n + 0.5, n + 1.5), so no rule on the two codes picks the
//                      nearest code every time: the mean of two offset codes is one LSB coarse.
//   range_edge_misses  cases outside the capture range whose result is more than one LSB off:
//                      a pass pinned at code 0 or 31 carries no cancellation of the offset.
// Output folder: +outdir=DIR (default ".").
`timescale 1ns/1ps

module kowgain_cal_case #(
    parameter int  ID    = 0,
    parameter real U0    = 16.0,    // real code at which the gain is 5.00
    parameter real VOS   = 0.0,     // comparator offset, V
    parameter real NOISE = 64e-6,   // comparator noise per decision, V rms
    parameter int  SEED  = 1
) (
    input  logic clk,
    input  logic rstl_n,
    output logic finished,
    output logic failed,
    output logic in_range,
    output logic off_ideal,
    output logic edge_miss,
    output real  err_lsb,           // |result - u0|, codes
    output real  gain_err_pct       // gain error at the result, %
);
    localparam real TAP2  = 0.16;       // the divider's calibration input level, V
    localparam real VCOL  = 1.8;        // the column line in readout (reset level), V
    localparam int  WAIT  = 20;         // the logic's start-up hold, clocks (its default)
    localparam real S     = 320.0 / (U0 + 304.0);
    localparam real A5    = S * 304.0 / 1600.0;
    localparam real B5    = S / 1600.0;

    logic [4:0] trim_l;
    logic       cal_l, az_l, g5_l, step_l, crst_l, strobe_l, swap_l, done_l;
    logic       cmp_l;
    logic       az_m, g5_m;
    real        vcb, vout;

    kowgain_cal dut (
        .clk(clk), .rstl_n(rstl_n), .cmp_l(cmp_l), .trim_l(trim_l), .cal_l(cal_l), .az_l(az_l),
        .g5_l(g5_l), .step_l(step_l), .crst_l(crst_l), .strobe_l(strobe_l), .swap_l(swap_l),
        .done_l(done_l)
    );

    // phasemux: in calibration the gain stage's AZ and G5 come from the logic; in readout the
    // bench holds it auto-zeroed at gain 5
    assign az_m = cal_l ? az_l : 1'b1;
    assign g5_m = cal_l ? g5_l : 1'b1;
    // calmux: CB = COL in readout; TAP2, then VSS while STEP is high, in calibration
    always @* vcb = cal_l ? (step_l ? 0.0 : TAP2) : VCOL;

    gainstage_model #(.A5(A5), .B5(B5)) gs (
        .az(az_m), .g5(g5_m), .trim(trim_l), .vcb(vcb), .vout(vout)
    );
    comparator_model #(.VOS(VOS), .NOISE(NOISE), .SEED(SEED)) cmp (
        .crst(crst_l), .step(step_l), .swap(swap_l), .strobe(strobe_l), .vout(vout), .q(cmp_l)
    );

    function automatic real gain_at(input int k);
        gain_at = 1.0 / (A5 + B5 * real'(k));
    endfunction

    // the real code at which the search's threshold gain lies: k < x keeps (gain above it)
    function automatic real threshold_code(input real vos_eff);
        real t;
        t = (cmp.ALPHA_REF * cmp.VTAP10 - vos_eff) / (cmp.ALPHA_OUT * TAP2);
        threshold_code = (1.0 / t - A5) / B5;
    endfunction

    function automatic int code_below(input real x);   // largest code k < x, within 0..31
        int k;
        k = int'($ceil(x)) - 1;
        code_below = (k < 0) ? 0 : (k > 31) ? 31 : k;
    endfunction

    function automatic real absr(input real a);
        absr = (a < 0.0) ? -a : a;
    endfunction

    string why;
    int    nbad;

    task automatic expect_out(input string at, input logic [4:0] t, input logic c, a, g, s, r,
                              input logic st, sw, d);
        logic [12:0] got, want;
        got  = {trim_l, cal_l, az_l, g5_l, step_l, crst_l, strobe_l, swap_l, done_l};
        want = {t, c, a, g, s, r, st, sw, d};
        if (got !== want) begin
            if (nbad == 0)
                why = $sformatf("seq %s t=%0t ns: trim,cal,az,g5,step,crst,strobe,swap,done = %b want %b",
                                at, $time, got, want);
            nbad++;
        end
    endtask

    initial begin : check_case
        logic [4:0] code_ref, tc, c1, c2, res;
        logic       dec, keep;
        int         pass, bitn, kbest;
        real        x1, x2, m, lsb_v, h, tol, mean, e, gbest;
        int         lo1, hi1, lo2, hi2;

        finished = 1'b0; failed = 1'b0; in_range = 1'b0; off_ideal = 1'b0; edge_miss = 1'b0;
        err_lsb = 0.0; gain_err_pct = 0.0;
        why = ""; nbad = 0;
        c1 = '0; c2 = '0; res = '0;

        // reset: the reset state at every falling edge while rstl_n is low
        @(negedge clk);
        while (rstl_n !== 1'b1) begin
            expect_out("reset", 5'd16, 0, 0, 0, 0, 1, 0, 0, 0);
            @(negedge clk);
        end
        // the start-up hold
        repeat (WAIT) begin
            expect_out("hold", 5'd16, 1, 1, 1, 0, 1, 0, 0, 0);
            @(negedge clk);
        end
        // two passes of five trials
        code_ref = '0;
        for (int t = 0; t < 10; t++) begin
            pass = t / 5;
            bitn = 4 - (t % 5);
            if (t == 5) code_ref = '0;
            tc = code_ref | (5'd1 << bitn);
            dec = 1'b0;
            for (int c = 0; c < 6; c++) begin
                expect_out($sformatf("trial %0d clock %0d", t, c), tc, 1, c == 0, 1, c >= 3,
                           c <= 1, c == 5, pass[0], 0);
                if (c == 5) begin
                    dec = cmp_l;
                    if ($isunknown(cmp_l) && nbad == 0) begin
                        why = $sformatf("seq trial %0d: comparator decision unknown", t);
                        nbad++;
                    end
                end
                @(negedge clk);
            end
            keep = pass ? ~dec : dec;
            if (keep) code_ref = tc;
            if (t == 4) c1 = code_ref;
        end
        c2 = code_ref;
        // done: the result held, done high, cal low
        res = trim_l;
        repeat (8) begin
            expect_out("done", res, 0, 0, 0, 0, 1, 0, 0, 1);
            @(negedge clk);
        end

        // ---- accuracy ----
        x1    = threshold_code(VOS);     // first pass: keep while d + VOS > 0
        x2    = threshold_code(-VOS);    // second pass (swapped, inverted): keep while d >= VOS
        h     = threshold_code(0.0) - U0;  // the reference's rounding shift, about 0.51 code
        kbest = int'($floor(U0 + 0.5));
        lsb_v = cmp.ALPHA_OUT * TAP2 * (gain_at(kbest) - gain_at(kbest + 1));
        m     = 4.0 * NOISE / lsb_v;     // 4 sigma of one decision's noise, codes
        tol   = absr(h - 0.5) + m;
        lo1 = code_below(x1 - m); hi1 = code_below(x1 + m);
        lo2 = code_below(x2 - m); hi2 = code_below(x2 + m);
        in_range = (x1 - m > 0.0) && (x1 + m <= 32.0) && (x2 - m > 0.0) && (x2 + m <= 32.0);
        mean  = (real'(c1) + real'(c2)) / 2.0;
        // the ideal rounded code: the code whose gain is nearest 5.00
        kbest = 0; gbest = 1.0e9;
        for (int k = 0; k < 32; k++) begin
            if (absr(gain_at(k) - 5.0) < gbest) begin
                gbest = absr(gain_at(k) - 5.0);
                kbest = k;
            end
        end
        if (nbad == 0 && !$isunknown(res)) begin
            e = absr(real'(res) - U0);
            err_lsb = e;
            gain_err_pct = 100.0 * (gain_at(int'(res)) / 5.0 - 1.0);
            if (int'(c1) < lo1 || int'(c1) > hi1) begin
                why = $sformatf("pass first pass code %0d, its threshold %.3f wants %0d..%0d",
                                c1, x1, lo1, hi1);
                nbad++;
            end else if (int'(c2) < lo2 || int'(c2) > hi2) begin
                why = $sformatf("pass second pass code %0d, its threshold %.3f wants %0d..%0d",
                                c2, x2, lo2, hi2);
                nbad++;
            end else if (absr(2.0 * real'(res) - (real'(c1) + real'(c2))) > 1.0) begin
                why = $sformatf("round result %0d is not the rounded mean of %0d and %0d",
                                res, c1, c2);
                nbad++;
            end else if (in_range && absr(mean - U0) > 0.5 + tol) begin
                why = $sformatf("mean of %0d and %0d is %.3f LSB off u0 (at most %.3f)",
                                c1, c2, absr(mean - U0), 0.5 + tol);
                nbad++;
            end else if (in_range && e > 1.0 + tol) begin
                why = $sformatf("final result %0d is %.3f LSB off u0 (at most %.3f)",
                                res, e, 1.0 + tol);
                nbad++;
            end
            off_ideal = in_range && (int'(res) != kbest);
            edge_miss = !in_range && (e > 1.0 + tol);
        end else if (nbad == 0) begin
            why = "seq result unknown";
            nbad++;
        end
        failed = (nbad != 0);
        if (failed)
            $fdisplay(kowgain_cal_tb.fd_fail,
                      "case %0d u0 %.3f vos_mv %.1f codes %0d %0d result %0d ideal %0d: %s",
                      ID, U0, VOS * 1e3, c1, c2, res, kbest, why);
        if (off_ideal)
            $fdisplay(kowgain_cal_tb.fd_off,
                      "case %0d u0 %.3f vos_mv %.1f codes %0d %0d result %0d ideal %0d off %.3f LSB",
                      ID, U0, VOS * 1e3, c1, c2, res, kbest, err_lsb);
        if (edge_miss)
            $fdisplay(kowgain_cal_tb.fd_edge,
                      "case %0d u0 %.3f vos_mv %.1f codes %0d %0d result %0d ideal %0d off %.3f LSB",
                      ID, U0, VOS * 1e3, c1, c2, res, kbest, err_lsb);
        finished = 1'b1;
    end
endmodule

module kowgain_cal_tb;
    localparam int  NG        = 256;       // gains: u0 = -0.5 + j/8
    localparam int  NO        = 7;         // offsets: -3 .. +3 sigma
    localparam int  N         = NG * NO;
    localparam real SIGMA_VOS = 2.0e-3;
    localparam real NOISE     = 64e-6;
    localparam time T_END     = 50000;     // ns: reset 2.1 us + 90 clocks of 500 ns + margin

    logic clk = 1'b0;
    logic rstl_n;
    integer fd_fail, fd_off, fd_edge;
    string  outdir;

    // 2 MHz clock: rising edges at 250 + 500 k ns, falling at 500 k
    always #250 clk = ~clk;
    // power-up reset: unknown at time 0, asserted at once, released between two edges
    initial begin
        rstl_n = 1'bx;
        #0 rstl_n = 1'b0;
        #2100 rstl_n = 1'b1;
    end

    logic [N-1:0] fin, fail, inr, offi, edgem;
    real          errl [N];
    real          gerr [N];

    for (genvar o = 0; o < NO; o++) begin : off
        for (genvar g = 0; g < NG; g++) begin : gain
            kowgain_cal_case #(
                .ID(o * NG + g), .U0(-0.5 + g / 8.0), .VOS((o - 3) * SIGMA_VOS),
                .NOISE(NOISE), .SEED(1 + o * NG + g)
            ) c (
                .clk(clk), .rstl_n(rstl_n), .finished(fin[o*NG+g]), .failed(fail[o*NG+g]),
                .in_range(inr[o*NG+g]), .off_ideal(offi[o*NG+g]), .edge_miss(edgem[o*NG+g]),
                .err_lsb(errl[o*NG+g]), .gain_err_pct(gerr[o*NG+g])
            );
        end
    end

    initial begin
        int  nfail, nin, noff, nedge, nunfinished;
        real worst_lsb, worst_pct;
        if (!$value$plusargs("outdir=%s", outdir)) outdir = ".";
        fd_fail = $fopen({outdir, "/logic_failures.txt"}, "w");
        fd_off  = $fopen({outdir, "/logic_off_ideal.txt"}, "w");
        fd_edge = $fopen({outdir, "/logic_range_edge.txt"}, "w");
        if (fd_fail == 0 || fd_off == 0 || fd_edge == 0) begin
            $display("kowgain_cal_tb: cannot write into %s", outdir);
            $fatal(1);
        end
        #(T_END);
        nfail = 0; nin = 0; noff = 0; nedge = 0; nunfinished = 0;
        worst_lsb = 0.0; worst_pct = 0.0;
        for (int i = 0; i < N; i++) begin
            if (fin[i] !== 1'b1) begin
                nunfinished++;
                $fdisplay(fd_fail, "case %0d: the check did not reach done by %0t ns", i, T_END);
            end else begin
                if (fail[i]) nfail++;
                if (inr[i]) begin
                    nin++;
                    if (!fail[i] && errl[i] > worst_lsb) worst_lsb = errl[i];
                    if (!fail[i] && (gerr[i] > worst_pct || -gerr[i] > worst_pct))
                        worst_pct = (gerr[i] < 0.0) ? -gerr[i] : gerr[i];
                end
                if (offi[i]) noff++;
                if (edgem[i]) nedge++;
            end
        end
        $fclose(fd_fail); $fclose(fd_off); $fclose(fd_edge);
        $display("cases = %0d", N);
        $display("capture_range_cases = %0d", nin);
        $display("off_ideal = %0d", noff);
        $display("range_edge_misses = %0d", nedge);
        $display("worst_err_lsb = %.4f", worst_lsb);
        $display("worst_gain_err_pct = %.4f", worst_pct);
        $display("failures = %0d", nfail + nunfinished);
        $display("kowgain_cal_tb: done");
        $finish;
    end
endmodule
