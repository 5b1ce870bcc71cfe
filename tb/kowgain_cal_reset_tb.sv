// kowgain_cal_reset_tb: reset test of the calibration logic (rtl/kowgain_cal.sv) in Icarus.
// Counts the output bits (trim_l[4:0], cal_l, az_l, g5_l, step_l, crst_l, strobe_l, swap_l,
// done_l: 13 a sample) that are unknown (X or Z) once reset has been asserted, and prints
// reset_unknowns = N. Inputs are unknown where they are physically: rstl_n before the power-on
// reset drives it, the clock before its source starts, cmp_l until the comparator's first strobe
// (the comparator is off and its latch undefined before calibration).
//
// Three copies of the logic, one a scenario:
//   stopped  clock unknown, then held low (stopped); rstl_n unknown at time 0 and asserted at
//            once; outputs sampled at 1, 10, 100 and 1000 ns and at every output change; the
//            clock starts at 3 us, reset is released at 5.1 us, and the calibration runs
//            through done with decisions from a seeded generator after the first strobe;
//   running  the clock running from time 0, reset asserted from time 0 for 4 clocks, then the
//            same calibration through done;
//   midcal   as running, then reset asserted again between two edges in the middle of the
//            second pass with the clock stopped right after: the outputs must be known at once,
//            and are sampled at 1, 10 and 100 ns after it.
// Samples: every falling clock edge from reset on, the fixed times above, and every change of
// any output after reset was first asserted (an output passing through X counts). A wrong but
// known value is printed as reset_wrong_values (the reset state is trim 16, crst_l high, the
// rest low) and counted in the bench's failures, not here.
`timescale 1ns/1ps

module kowgain_cal_reset_dut #(
    parameter int SEED = 1
) (
    input  logic clk,
    input  logic rstl_n,
    input  logic armed,        // reset has been asserted: from here on every sample counts
    output logic [12:0] outs
);
    logic [4:0] trim_l;
    logic       cal_l, az_l, g5_l, step_l, crst_l, strobe_l, swap_l, done_l;
    logic       cmp_l;
    logic       strobed;
    int         seed;

    kowgain_cal dut (
        .clk(clk), .rstl_n(rstl_n), .cmp_l(cmp_l), .trim_l(trim_l), .cal_l(cal_l), .az_l(az_l),
        .g5_l(g5_l), .step_l(step_l), .crst_l(crst_l), .strobe_l(strobe_l), .swap_l(swap_l),
        .done_l(done_l)
    );
    assign outs = {trim_l, cal_l, az_l, g5_l, step_l, crst_l, strobe_l, swap_l, done_l};

    // the comparator's decision: unknown until the first strobe, then a seeded random latch
    initial begin
        cmp_l   = 1'bx;
        strobed = 1'b0;
        seed    = SEED;
    end
    always @(posedge strobe_l) begin
        strobed = 1'b1;
        cmp_l   = ($random(seed) & 1) != 0;
    end
endmodule

module kowgain_cal_reset_tb;
    localparam logic [12:0] RESET_STATE = {5'd16, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0};

    int unknowns = 0;
    int wrong    = 0;
    int samples  = 0;

    function automatic int count_unknown(input logic [12:0] v);
        int n;
        n = 0;
        for (int i = 0; i < 13; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
        return n;
    endfunction

    task automatic sample(input string who, input logic [12:0] v);
        int n;
        n = count_unknown(v);
        samples++;
        if (n != 0) begin
            unknowns += n;
            $display("unknown: %s at %0t ns: outputs %b", who, $time, v);
        end
    endtask

    task automatic sample_reset(input string who, input logic [12:0] v);
        sample(who, v);
        if (count_unknown(v) == 0 && v !== RESET_STATE) begin
            wrong++;
            $display("wrong reset value: %s at %0t ns: outputs %b, want %b", who, $time, v,
                     RESET_STATE);
        end
    endtask

    // ---- scenario "stopped" ----
    logic clk_s, rst_s, arm_s;
    logic [12:0] out_s;
    kowgain_cal_reset_dut #(.SEED(11)) u_s (.clk(clk_s), .rstl_n(rst_s), .armed(arm_s), .outs(out_s));
    initial begin
        clk_s = 1'bx;
        rst_s = 1'bx;
        arm_s = 1'b0;
        #0 rst_s = 1'b0;
        arm_s = 1'b1;
        #1   sample_reset("stopped", out_s);
        #9   sample_reset("stopped", out_s);
        clk_s = 1'b0;                       // the source settles low and stays stopped
        #90  sample_reset("stopped", out_s);
        #900 sample_reset("stopped", out_s);
        #2000;                              // 3 us: the clock starts
        forever #250 clk_s = ~clk_s;
    end
    initial begin
        #5100 rst_s = 1'b1;
    end

    // ---- scenario "running" ----
    logic clk_r = 1'b0;
    logic rst_r, arm_r;
    logic [12:0] out_r;
    kowgain_cal_reset_dut #(.SEED(23)) u_r (.clk(clk_r), .rstl_n(rst_r), .armed(arm_r), .outs(out_r));
    always #250 clk_r = ~clk_r;
    initial begin
        rst_r = 1'bx;
        arm_r = 1'b0;
        #0 rst_r = 1'b0;
        arm_r = 1'b1;
        #2100 rst_r = 1'b1;
    end

    // ---- scenario "midcal" ----
    logic clk_m = 1'b0;
    logic run_m = 1'b1;
    logic rst_m, arm_m;
    logic [12:0] out_m;
    kowgain_cal_reset_dut #(.SEED(37)) u_m (.clk(clk_m), .rstl_n(rst_m), .armed(arm_m), .outs(out_m));
    always #250 if (run_m) clk_m = ~clk_m;
    initial begin
        rst_m = 1'bx;
        arm_m = 1'b0;
        #0 rst_m = 1'b0;
        arm_m = 1'b1;
        #2100 rst_m = 1'b1;
        // 34.6 us: the second pass (from 27.25 us; trials of 3.0 us from 12.25 us), between two
        // edges: reset asserted, and the clock stopped low at its next falling edge
        #32500 rst_m = 1'b0;
        #1   sample_reset("midcal", out_m);
        #9   sample_reset("midcal", out_m);
        #90  sample_reset("midcal", out_m);
        @(negedge clk_m) run_m = 1'b0;
        #1000 sample_reset("midcal", out_m);
    end

    // every falling edge once reset has been asserted
    always @(negedge clk_s) if (arm_s) sample(rst_s ? "stopped" : "stopped in reset", out_s);
    always @(negedge clk_r) if (arm_r) sample(rst_r ? "running" : "running in reset", out_r);
    always @(negedge clk_m) if (arm_m) sample(rst_m ? "midcal" : "midcal in reset", out_m);
    // every output change once reset has been asserted, 1 ps after it (the value it settles to in
    // that time step: catches an X between edges, not the zero-time order of the RTL's updates)
    always @(out_s) if (arm_s) #0.001 sample("stopped (change)", out_s);
    always @(out_r) if (arm_r) #0.001 sample("running (change)", out_r);
    always @(out_m) if (arm_m) #0.001 sample("midcal (change)", out_m);
    // reset values at each falling edge while reset is held, clock running
    always @(negedge clk_r) if (arm_r && rst_r === 1'b0) sample_reset("running in reset", out_r);
    always @(negedge clk_s) if (arm_s && rst_s === 1'b0) sample_reset("stopped in reset", out_s);

    initial begin
        // done: the running copy at 42.25 us (hold from 2.25 us, trials from 12.25 us), the
        // stopped one at 45.25 us (its clock from 3 us, hold from 5.25 us)
        #50000;
        if (out_s[0] !== 1'b1 || out_r[0] !== 1'b1) begin
            $display("kowgain_cal_reset_tb: a calibration did not reach done (stopped %b, running %b)",
                     out_s[0], out_r[0]);
            $fatal(1);
        end
        $display("reset_samples = %0d", samples);
        $display("reset_wrong_values = %0d", wrong);
        $display("reset_unknowns = %0d", unknowns);
        $display("kowgain_cal_reset_tb: done");
        $finish;
    end
endmodule
