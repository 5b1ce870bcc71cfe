* cal: power-up gain calibration with the logic in the loop (rows gain5_cal, gain5_precal).
* rtl/kowgain_cal.sv runs in Icarus through ngspice's d_cosim (compiled by `make rtl` into
* build/rtl/kowgain_cal). Its outputs leave through bridges to 1.2 V and kit standard-cell
* buffers (sg13g2_buf_1 on VDDD), then the IP's own level shifters (lsup); the comparator's
* decision returns through lsdown and a standard-cell buffer.
* Sequence (design review S2: the supplies ramp, reset is released at the end of the
* ramp and the logic's own hold covers the analog start-up):
*   0-2 us     VDDA, VDDD and VREF ramp from 0; RSTL_N low, released at 2 us
*   2-42.1 us  calibration (rtl/kowgain_cal.sv): out of reset at the clock edge at 2.1 us, a
*              20-clock hold, two 5-trial SAR passes of 6 clocks a trial, trim = mean code,
*              done at the edge at 42.1 us
*   44-47 us   readout at gain 5 with the calibrated trim: a column step of about 0.16 V;
*              cal.gain5 = dOUT / dCOL
*   47.5 us    RSTL_N low again: the trim returns to mid-code 16 (the logic's reset state)
*   47.5-51 us the same readout at mid-code: cal.err_precal_pct = 100 (dOUT / dCOL / 5 - 1)
* The readouts keep their timing from done (the pixel's reset released 1.9 us after it); each
* readout's own timing is as before the logic's hold and trials were shortened (62.5 us run).
* The bench holds the column (cells/column.spice), the bias and the divider: the bus, its other
* CDS cells and the bus amplifier take no part in calibration and are left out to keep the run
* near its CPU budget. The column's CDS sits clamped and sampling (CLAMP, SAMPLE high, COLSEL
* low), its bus node held on VREF through 100 ohm, as the bus amplifier's hard reset holds BUS.
* The logic's clock runs from the start of the ramp, so its asynchronous reset acts during the
* power-up reset (in simulation the RTL's reset acts on a clock edge or on reset's falling edge).
.param isig=4.9n tr=5n
.include cells/pixel3t.spice
* KLU: the default sparse solver was about 10x slower at -20 C (doc/failures.md, F16)
.option klu
.include cells/column.spice
.include cells/bias.spice
.include cells/divider.spice
* supplies and reference ramp up together in 2 us
VDDA_SRC VDDA_S 0 pwl(0 0 2u {vdd})
RDDA VDDA_S VDDA 0.5
VDDD_SRC VDDD_S 0 pwl(0 0 2u {vddd})
RDDD VDDD_S VDDD 0.5
IBIAS_SRC VDDA IBIAS 10u
RBIAS VDDA IBIAS 10Meg
VREF_SRC VREF_S 0 pwl(0 0 2u 1.2)
RREF VREF_S VREF 100
* photodiode: 10 fF and two signal pulses (the two readouts)
CPD PD 0 10f
IPD PD 0 pwl(0 0 45u 0 {45u+tr} {isig} 45.5u {isig} {45.5u+tr} 0 49.5u 0 {49.5u+tr} {isig} 50u {isig} {50u+tr} 0)
* analog phases at VDDA (ramping with it), through 100 ohm
VSEL SELPIX_S 0 0
RSEL SELPIX_S SELPIX_N 100
VRST RSTPIX_S 0 pwl(0 0 44u 0 {44u+tr} {vdd} 47.5u {vdd} {47.5u+tr} 0 48.5u 0 {48.5u+tr} {vdd})
RRST RSTPIX_S RSTPIX_N 100
VAZ AZ_S 0 pwl(0 0 2u {vdd} 44.3u {vdd} {44.3u+tr} 0 47.5u 0 {47.5u+tr} {vdd} 48.8u {vdd} {48.8u+tr} 0)
RAZ AZ_S AZ 100
VG5 G5_S 0 pwl(0 0 2u {vdd})
RG5 G5_S G5 100
VHI HI_S 0 pwl(0 0 2u {vdd})
RCLAMP HI_S CLAMP 100
RSAMPLE HI_S SAMPLE 100
RCSEL 0 COLSEL 100
RBUS VREF BUS 100
* logic clock (2 MHz) at VDDD through 100 ohm with 5 ns edges, running from the start; it reaches
* only the logic (the RTL in d_cosim), through the input bridge. An analog clock makes each logic
* event fall on an accepted analog time point: a digital clock source (d_osc) let the solver
* step back past a clock event, which the Icarus shim refuses ("time reversal", doc/failures.md).
* The reset at VDDD through 100 ohm and a kit buffer.
VCLK CLK_S 0 pulse(0 {vddd} 0.1u {tr} {tr} {250n-tr} 500n)
RCLK CLK_S CLK_A 100
VRSTL RSTL_S 0 pwl(0 0 2u 0 {2u+tr} {vddd} 47.5u {vddd} {47.5u+tr} 0)
RRSTL RSTL_S RSTL_A 100
XBRST RSTL_B RSTL_A VDDD 0 sg13g2_buf_1
XBCMP CMP_B CMP_L VDDD 0 sg13g2_buf_1
* the logic: inputs through bridges at half VDDD, outputs to 0 / VDDD
AIN [CLK_A RSTL_B CMP_B] [d_clk d_rstl d_cmp] bridge_in
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1e-10 fall_delay=1e-10)
ALOGIC [d_clk d_rstl d_cmp] [d_t4 d_t3 d_t2 d_t1 d_t0 d_cal d_az d_g5 d_step d_crst d_strobe d_swap d_done] kowgain_cal
.model kowgain_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kowgain_cal"]
AOUT [d_t4 d_t3 d_t2 d_t1 d_t0 d_cal d_az d_g5 d_step d_crst d_strobe d_swap d_done]
+ [Q_T4 Q_T3 Q_T2 Q_T1 Q_T0 Q_CAL Q_AZ Q_G5 Q_STEP Q_CRST Q_STROBE Q_SWAP DONE_L] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
* kit buffers drive the IP's logic inputs (the 1.2 V boundary)
XB0 T4_L Q_T4 VDDD 0 sg13g2_buf_1
XB1 T3_L Q_T3 VDDD 0 sg13g2_buf_1
XB2 T2_L Q_T2 VDDD 0 sg13g2_buf_1
XB3 T1_L Q_T1 VDDD 0 sg13g2_buf_1
XB4 T0_L Q_T0 VDDD 0 sg13g2_buf_1
XB5 CAL_L Q_CAL VDDD 0 sg13g2_buf_1
XB6 AZ_L Q_AZ VDDD 0 sg13g2_buf_1
XB7 G5_L Q_G5 VDDD 0 sg13g2_buf_1
XB8 STEP_L Q_STEP VDDD 0 sg13g2_buf_1
XB9 CRST_L Q_CRST VDDD 0 sg13g2_buf_1
XB10 STROBE_L Q_STROBE VDDD 0 sg13g2_buf_1
XB11 SWAP_L Q_SWAP VDDD 0 sg13g2_buf_1
XPIX COL RSTPIX_N SELPIX_N PD VDDA 0 pixel3t
XBIAS IBIAS VBN VBNC VBPS VOS IBCT IBCMP VDDA 0 bias
XDIV VREF CAL_H TAP2 TAP10 0 divider
* the bus amplifier's bias sink, unused here, ends on a kit PMOS diode as in the bus amplifier
XMCT IBCT IBCT VDDA VDDA sg13_hv_pmos w=14u l=1u as=4.06p ad=4.06p ps=28.58u pd=28.58u
XCOL COL VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL VREF BUS TAP2 TAP10 CAL_H
+ T4_L T3_L T2_L T1_L T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L CMP_L VDDD VDDA 0 column
.save v(vddd) v(col) v(xcol.out) v(t4_l) v(t3_l) v(t2_l) v(t1_l) v(t0_l) v(done_l) v(cal_l)
.control
set num_threads=1
* trtol 7, ngspice's default for the analog circuit: the logic's XSPICE bridges otherwise cut it
* to 1 for the whole run ("Reducing trtol to 1 for xspice 'A' devices"), and the time points
* after the logic edges carry most of the bench's cost (doc/failures.md F62). Side by side on
* f9d5488, `signoff sim signoff/kowgain.toml cal --corner C -j 3`, all 32 runs with and without:
* 31 of 32 trim codes the same, gain5 within 5e-5 and err_precal_pct within 9e-4 % in those;
* ff_hot sample 5 trims to code 13 (gain5 5.00764) against 14 (4.99074) at trtol 1, one code
* either side of 5.00 (the half code that two passes leave, signoff/pending cal_round_one_lsb);
* no run stopped. Wall time with three runs at a time, the two sets side by side: 20 against 30
* minutes for the 32 runs (doc/failures.md F71).
set xtrtol=7
tran 20n 51.5u
* the trim and done flag after calibration (read at 43.5 us, logic levels of VDDD)
meas tran t4 find v(t4_l) at=43.5u
meas tran t3 find v(t3_l) at=43.5u
meas tran t2 find v(t2_l) at=43.5u
meas tran t1 find v(t1_l) at=43.5u
meas tran t0 find v(t0_l) at=43.5u
meas tran done find v(done_l) at=43.5u
meas tran calon find v(cal_l) at=30u
meas tran vdddv find v(vddd) at=43.5u
let h = vdddv / 2
let code = 16*(t4 gt h) + 8*(t3 gt h) + 4*(t2 gt h) + 2*(t1 gt h) + (t0 gt h)
let isdone = done gt h
echo "trim_code = $&code"
echo "done = $&isdone"
* readout with the calibrated trim
meas tran col_a0 find v(col) at=44.9u
meas tran col_a1 find v(col) at=46.9u
meas tran out_a0 find v(xcol.out) at=44.9u
meas tran out_a1 find v(xcol.out) at=46.9u
* readout at mid-code (trim 16, logic in reset)
meas tran col_b0 find v(col) at=49.4u
meas tran col_b1 find v(col) at=51.4u
meas tran out_b0 find v(xcol.out) at=49.4u
meas tran out_b1 find v(xcol.out) at=51.4u
meas tran m4 find v(t4_l) at=49u
let dcol_a = col_a0 - col_a1
let dcol_b = col_b0 - col_b1
let gain_cal = (out_a1 - out_a0) / dcol_a
let gain_pre = (out_b1 - out_b0) / dcol_b
let err_pre = 100 * (gain_pre / 5 - 1)
let midcode = m4 gt h
echo "dcol_v = $&dcol_a"
echo "midcode_in_reset = $&midcode"
echo "err_precal_pct = $&err_pre"
if isdone
  echo "gain5 = $&gain_cal"
else
  echo "calibration did not finish: no gain5"
end
.endc
.end
