// kowgain_cal: power-up gain calibration of the Kowgain column (VDDD, 1.2 V logic).
//
// From reset (rstl_n low, asynchronous): every output defined, trim at 16 (mid-code), the
// column left to the readout (cal_l low), crst_l high: outside the trials the comparator's
// input nodes are held on VREF, never left floating on their coupling capacitors. One clock
// after reset is released, the logic holds cal_l high and the gain stage in auto-zero for
// WAIT_CYCLES clocks, so the analog blocks have started before the first decision (design
// review S2). Then two SAR passes of five trials each run; the second with swap_l high and the
// comparator's decision inverted, so the comparator's offset moves its code the other way; the
// trim is then set to the mean of the two codes (cancelling that offset), done_l rises and
// cal_l falls.
//
// Timing at the 2 MHz clock (500 ns), and the rows it follows (CI run of 219d994, extracted
// gain stage):
//   hold   WAIT_CYCLES = 20 clocks, 10 us: the start-up row's own limit (startup <= 10 us from
//          the supply ramp until both auto-zeroed amplifiers sit within 1 mV), so every part
//          that meets that row has started before the first trial. The row is judged on the
//          sixteen-column group (benches/startup.sp, from the supply ramp with the phases low
//          until 3 us): its worst figure is 4.25 us (ff_hot; 3.73 tt, 3.34 ss_cold, 3.30
//          ss_hot; `signoff sim` runs of 11ab06f and f9d5488), so the hold leaves 5.75 us of
//          margin, more than the figure itself. (Before: 32 clocks, 16 us; on one column the
//          worst figure was 3.38 us.)
//   settle one settle clock: STEP rises at the start of clock 3 and the strobe at the start of
//          clock 5, 1.0 us later; the settling row's worst figure is 0.70 us at ss_hot
//          (settle_g5: the sample capacitor S, after the follower and the CDS, within 0.1 % of
//          a full-scale gain-5 step; OUT, which the comparator reads through cmpin, is ahead of
//          S), 0.30 us inside it. (Before: two settle clocks, 1.5 us.)
//   whole  1 clock out of reset, 20 of hold, 10 trials of 6 clocks: done_l rises on the 81st
//          clock edge after reset's release, 40 to 40.5 us after it (before: on the 103rd, 51
//          to 51.5 us after it).
//
// One trial is six clocks (3.0 us), with the trial code on trim_l throughout:
//   0: az_l and crst_l high, step_l low (gain stage at gain 5 on TAP2, comparator inputs reset)
//   1: az_l low          2: crst_l low          3: step_l high (input steps TAP2 -> VSS)
//   4: settle            5: strobe_l high; the decision cmp_l is taken at the next edge.
// cmp_l high means the output step exceeded the reference step (gain above 5.00, with the
// reference half an LSB low so the search rounds): the trial bit is kept (more feedback
// capacitance, less gain). A higher trim code means a lower gain.
`timescale 1ns/1ps
module kowgain_cal #(
    parameter int WAIT_CYCLES = 20
) (
    input  logic       clk,
    input  logic       rstl_n,
    input  logic       cmp_l,
    output logic [4:0] trim_l,
    output logic       cal_l,
    output logic       az_l,
    output logic       g5_l,
    output logic       step_l,
    output logic       crst_l,
    output logic       strobe_l,
    output logic       swap_l,
    output logic       done_l
);
    typedef enum logic [1:0] {S_IDLE, S_WAIT, S_TRIAL, S_DONE} state_t;

    state_t     state;
    logic [5:0] wait_cnt;   // counts WAIT_CYCLES clocks (up to 63)
    logic [2:0] cyc;        // cycle within a trial, 0..5
    logic [2:0] bitn;       // trial bit, 4 down to 0
    logic       pass;       // 0: direct, 1: swapped
    logic [4:0] code;       // bits decided so far in this pass
    logic [4:0] code0;      // result of pass 0
    logic [4:0] trim_done;  // mean code, applied once done

    logic [4:0] trial_code;
    logic       keep;
    logic [4:0] decided;    // this pass's code once the current trial is decided
    logic [5:0] sum_codes;  // code0 + code1 + 1, for the rounded mean
    logic [4:0] mean_code;

    assign trial_code = code | (5'd1 << bitn);
    assign keep       = pass ? ~cmp_l : cmp_l;
    assign decided    = keep ? trial_code : code;
    assign sum_codes  = {1'b0, code0} + {1'b0, decided} + 6'd1;
    assign mean_code  = 5'(sum_codes >> 1);

    always_ff @(posedge clk or negedge rstl_n) begin
        if (!rstl_n) begin
            state     <= S_IDLE;
            wait_cnt  <= '0;
            cyc       <= '0;
            bitn      <= 3'd4;
            pass      <= 1'b0;
            code      <= '0;
            code0     <= '0;
            trim_done <= 5'd16;
        end else begin
            case (state)
                S_IDLE: begin
                    state    <= S_WAIT;
                    wait_cnt <= '0;
                end
                S_WAIT: begin
                    if (wait_cnt == 6'(WAIT_CYCLES - 1)) begin
                        state <= S_TRIAL;
                        cyc   <= '0;
                        bitn  <= 3'd4;
                        pass  <= 1'b0;
                        code  <= '0;
                    end else begin
                        wait_cnt <= wait_cnt + 6'd1;
                    end
                end
                S_TRIAL: begin
                    if (cyc != 3'd5) begin
                        cyc <= cyc + 3'd1;
                    end else begin
                        cyc <= '0;
                        if (bitn != 3'd0) begin
                            code <= decided;
                            bitn <= bitn - 3'd1;
                        end else if (!pass) begin
                            code0 <= decided;
                            code  <= '0;
                            bitn  <= 3'd4;
                            pass  <= 1'b1;
                        end else begin
                            trim_done <= mean_code;
                            state     <= S_DONE;
                        end
                    end
                end
                default: ;  // S_DONE holds until the next reset
            endcase
        end
    end

    // Outputs: decoded from the state, so each is defined from reset.
    always_comb begin
        trim_l   = 5'd16;
        cal_l    = 1'b0;
        az_l     = 1'b0;
        g5_l     = 1'b0;
        step_l   = 1'b0;
        crst_l   = 1'b0;
        strobe_l = 1'b0;
        swap_l   = 1'b0;
        done_l   = 1'b0;
        case (state)
            S_IDLE: crst_l = 1'b1;  // in reset: readout owns the column, trim at mid-code,
                                    // comparator inputs held on VREF (never floating)
            S_WAIT: begin  // start-up hold: gain stage auto-zeroed at gain 5 on TAP2
                cal_l  = 1'b1;
                g5_l   = 1'b1;
                az_l   = 1'b1;
                crst_l = 1'b1;
            end
            S_TRIAL: begin
                trim_l   = trial_code;
                cal_l    = 1'b1;
                g5_l     = 1'b1;
                swap_l   = pass;
                az_l     = (cyc == 3'd0);
                crst_l   = (cyc <= 3'd1);
                step_l   = (cyc >= 3'd3);
                strobe_l = (cyc == 3'd5);
            end
            default: begin  // S_DONE
                trim_l = trim_done;
                crst_l = 1'b1;
                done_l = 1'b1;
            end
        endcase
    end
endmodule
