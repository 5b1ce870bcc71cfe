* cal_group: power-up gain calibration of a column in the sixteen-column group (cells/kowgain.spice),
* with the logic in the loop (rows gain5_cal_group, cal_group_tap). All sixteen columns take part
* in every trial, as the group is built: CAL_L, AZ_L, G5_L, STEP_L, CRST_L, STROBE_L and SWAP_L
* reach every column, so each trial puts sixteen calmux cells, with their gain stages' input
* capacitors (gain 5: 1600 units a column), on the divider's TAP2, and sixteen cmpin reference
* capacitors on TAP10; sixteen comparators run on IBCMP. The one-column calibration is
* benches/cal.sp (row gain5_cal).
* One logic (rtl/kowgain_cal.sv in Icarus through ngspice's d_cosim) drives the shared phases
* and every column's trim bits, and decides on column 1's comparator; the other columns' decisions
* end on a logic input's load. A column's trim sits in its feedback array, so the trial code does
* not change what a column puts on TAP2 or TAP10 at gain 5.
* Sequence (as benches/cal.sp, on the group):
*   0-2 us     VDDA, VDDD, VREF and IBIAS ramp from 0; RSTL_N low, released at 2 us
*   2.1 us     the logic leaves reset at the clock edge; 20 clocks of hold (CAL high, every gain
*              stage in auto-zero at gain 5 on TAP2)
*   12.1 us    trial k (k = 0..9) starts at 12.1 + 3k us: clock 0 AZ with STEP low, clock 1 AZ
*              released (+0.5 us), clock 2 comparator reset released (+1.0 us), clock 3 STEP
*              (+1.5 us), clock 5 strobe (+2.5 us)
*   42.1 us    done; trim = the rounded mean of the two passes' codes
*   44-47 us   readout of column 1 at gain 5 with the calibrated trim: a column step of about
*              0.16 V from its pixel; cal_group.gain5 = dOUT / dCOL (as benches/cal.sp)
* Figures:
*   trim_code, done, gain5   as benches/cal.sp, for column 1
*   tap2_settled_v           TAP2 at the end of the hold (12.05 us), loaded as in a trial's
*                            clock 0 and settled for 10 us
*   tap2_crst_mv_tK          TAP2 at trial K's comparator reset release less tap2_settled_v (mV)
*   tap2_crst_err_pct        the worst |tap2_crst_mv_tK| over the ten trials, in % of
*                            tap2_settled_v: the error of the input step that the comparator sees
*   tap10_strobe_err_pct     the worst over the trials of |TAP10 at the strobe - TAP10 at the
*                            end of the hold|, in % of the latter: the reference step's error
*   out_step_mv_tK           column 1's OUT from the comparator reset's release to the strobe
*   cmp_bias_vsg_v           column 1's comparator: VDDA - its IBCMP receiver's gate (PG) in
*                            the first trial, the bias that sixteen comparators share on IBCMP
* Every column reads its own bench pixel (cells/pixel3t.spice, 10 fF on PD), held in reset until
* the readout; only column 1's pixel takes a signal. The bus amplifier holds the bus on VREF
* (BRST, BAZ high) and every CDS cell sits clamped and sampling, as outside a readout.
.param isig=4.9n tr=5n
.include cells/pixel3t.spice
.include cells/kowgain.spice
* KLU: the default sparse solver was about 10x slower at -20 C (doc/failures.md, F16)
.option klu
* supplies and reference ramp up together in 2 us
VDDA_SRC VDDA_S 0 pwl(0 0 2u {vdd})
RDDA VDDA_S VDDA 0.5
VDDD_SRC VDDD_S 0 pwl(0 0 2u {vddd})
RDDD VDDD_S VDDD 0.5
IBIAS_SRC VDDA IBIAS pwl(0 0 2u 10u)
RBIAS VDDA IBIAS 10Meg
VREF_SRC VREF_S 0 pwl(0 0 2u 1.2)
RREF VREF_S VREF 100
* analog phases at VDDA (ramping with it), through 100 ohm: pixels selected throughout, in reset
* until 44 us; AZ high until 44.3 us (the logic owns the gain stages' AZ and G5 while CAL is
* high); G5 high; CLAMP and SAMPLE high; BRST and BAZ high; every COLSEL low
VSEL SELPIX_S 0 0
RSEL SELPIX_S SELPIX_N 100
VRST RSTPIX_S 0 pwl(0 0 44u 0 {44u+tr} {vdd})
RRST RSTPIX_S RSTPIX_N 100
VAZ AZ_S 0 pwl(0 0 2u {vdd} 44.3u {vdd} {44.3u+tr} 0)
RAZ AZ_S AZ 100
VHI HI_S 0 pwl(0 0 2u {vdd})
RG5 HI_S G5 100
RCLAMP HI_S CLAMP 100
RSAMPLE HI_S SAMPLE 100
RBRST HI_S BRST 100
RBAZ HI_S BAZ 100
RCSEL 0 COLSEL_OFF 100
* pixels: column 1's photodiode takes the readout's signal (0.5 us of isig from 45 us)
XPIX1 COL1 RSTPIX_N SELPIX_N PD1 VDDA 0 pixel3t
CPD1 PD1 0 10f
IPD1 PD1 0 pwl(0 0 45u 0 {45u+tr} {isig} 45.5u {isig} {45.5u+tr} 0)
XPIX2 COL2 RSTPIX_N SELPIX_N PD2 VDDA 0 pixel3t
CPD2 PD2 0 10f
XPIX3 COL3 RSTPIX_N SELPIX_N PD3 VDDA 0 pixel3t
CPD3 PD3 0 10f
XPIX4 COL4 RSTPIX_N SELPIX_N PD4 VDDA 0 pixel3t
CPD4 PD4 0 10f
XPIX5 COL5 RSTPIX_N SELPIX_N PD5 VDDA 0 pixel3t
CPD5 PD5 0 10f
XPIX6 COL6 RSTPIX_N SELPIX_N PD6 VDDA 0 pixel3t
CPD6 PD6 0 10f
XPIX7 COL7 RSTPIX_N SELPIX_N PD7 VDDA 0 pixel3t
CPD7 PD7 0 10f
XPIX8 COL8 RSTPIX_N SELPIX_N PD8 VDDA 0 pixel3t
CPD8 PD8 0 10f
XPIX9 COL9 RSTPIX_N SELPIX_N PD9 VDDA 0 pixel3t
CPD9 PD9 0 10f
XPIX10 COL10 RSTPIX_N SELPIX_N PD10 VDDA 0 pixel3t
CPD10 PD10 0 10f
XPIX11 COL11 RSTPIX_N SELPIX_N PD11 VDDA 0 pixel3t
CPD11 PD11 0 10f
XPIX12 COL12 RSTPIX_N SELPIX_N PD12 VDDA 0 pixel3t
CPD12 PD12 0 10f
XPIX13 COL13 RSTPIX_N SELPIX_N PD13 VDDA 0 pixel3t
CPD13 PD13 0 10f
XPIX14 COL14 RSTPIX_N SELPIX_N PD14 VDDA 0 pixel3t
CPD14 PD14 0 10f
XPIX15 COL15 RSTPIX_N SELPIX_N PD15 VDDA 0 pixel3t
CPD15 PD15 0 10f
XPIX16 COL16 RSTPIX_N SELPIX_N PD16 VDDA 0 pixel3t
CPD16 PD16 0 10f
* logic clock (2 MHz) at VDDD through 100 ohm with 5 ns edges, an analog source as in
* benches/cal.sp (a digital clock let the solver step back past a logic event); reset through
* 100 ohm and a kit buffer
VCLK CLK_S 0 pulse(0 {vddd} 0.1u {tr} {tr} {250n-tr} 500n)
RCLK CLK_S CLK_A 100
VRSTL RSTL_S 0 pwl(0 0 2u 0 {2u+tr} {vddd})
RRSTL RSTL_S RSTL_A 100
XBRST RSTL_B RSTL_A VDDD 0 sg13g2_buf_1
XBCMP CMP_B CMP1_L VDDD 0 sg13g2_buf_1
AIN [CLK_A RSTL_B CMP_B] [d_clk d_rstl d_cmp] bridge_in
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1e-10 fall_delay=1e-10)
ALOGIC [d_clk d_rstl d_cmp] [d_t4 d_t3 d_t2 d_t1 d_t0 d_cal d_az d_g5 d_step d_crst d_strobe d_swap d_done] kowgain_cal
.model kowgain_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kowgain_cal"]
AOUT [d_t4 d_t3 d_t2 d_t1 d_t0 d_cal d_az d_g5 d_step d_crst d_strobe d_swap d_done]
+ [Q_T4 Q_T3 Q_T2 Q_T1 Q_T0 Q_CAL Q_AZ Q_G5 Q_STEP Q_CRST Q_STROBE Q_SWAP DONE_L] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
* kit buffers drive the IP's logic inputs; each trim line reaches sixteen columns' shifters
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
* columns 2 to 16: each decision on a logic input's load (estimated 5 fF)
CCMP2 CMP2_L 0 5f
CCMP3 CMP3_L 0 5f
CCMP4 CMP4_L 0 5f
CCMP5 CMP5_L 0 5f
CCMP6 CMP6_L 0 5f
CCMP7 CMP7_L 0 5f
CCMP8 CMP8_L 0 5f
CCMP9 CMP9_L 0 5f
CCMP10 CMP10_L 0 5f
CCMP11 CMP11_L 0 5f
CCMP12 CMP12_L 0 5f
CCMP13 CMP13_L 0 5f
CCMP14 CMP14_L 0 5f
CCMP15 CMP15_L 0 5f
CCMP16 CMP16_L 0 5f
XDUT IBIAS VREF AZ G5 CLAMP SAMPLE BRST BAZ VOUT
+ CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L VDDD VDDA 0
+ COL1 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L CMP1_L
+ COL2 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L CMP2_L
+ COL3 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L CMP3_L
+ COL4 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L CMP4_L
+ COL5 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L CMP5_L
+ COL6 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L CMP6_L
+ COL7 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L CMP7_L
+ COL8 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L CMP8_L
+ COL9 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L CMP9_L
+ COL10 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L CMP10_L
+ COL11 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L CMP11_L
+ COL12 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L CMP12_L
+ COL13 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L CMP13_L
+ COL14 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L CMP14_L
+ COL15 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L CMP15_L
+ COL16 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L CMP16_L kowgain
* VOUT's next stage: the sampling input of a column ADC, estimated 1 pF
CVOUT VOUT 0 1p
.save v(vddd) v(col1) v(xdut.xc1.out) v(xdut.tap2) v(xdut.tap10) v(vref)
.save v(t4_l) v(t3_l) v(t2_l) v(t1_l) v(t0_l) v(done_l) v(cal_l) v(vdda) v(xdut.xc1.xcmp.pg)
.control
set num_threads=1
* trtol 7 for the analog circuit, as benches/cal.sp (doc/failures.md F71); steps up to 100 ns
* where nothing moves (the hold): 0 to 15.1 us at tt took 532 s of analysis against 624 s with
* the 20 ns default (F74)
set xtrtol=7
tran 20n 47u 0 100n
* trim and done flag after calibration (43.5 us, VDDD logic levels)
meas tran t4 find v(t4_l) at=43.5u
meas tran t3 find v(t3_l) at=43.5u
meas tran t2 find v(t2_l) at=43.5u
meas tran t1 find v(t1_l) at=43.5u
meas tran t0 find v(t0_l) at=43.5u
meas tran done find v(done_l) at=43.5u
meas tran vdddv find v(vddd) at=43.5u
let h = vdddv / 2
let code = 16*(t4 gt h) + 8*(t3 gt h) + 4*(t2 gt h) + 2*(t1 gt h) + (t0 gt h)
let isdone = done gt h
echo "trim_code = $&code"
echo "done = $&isdone"
meas tran pga find v(xdut.xc1.xcmp.pg) at=13.0u
meas tran vdd13 find v(vdda) at=13.0u
let vsgc = vdd13 - pga
echo "cmp_bias_vsg_v = $&vsgc"
* the taps: settled at the end of the hold, then at each trial's comparator reset release
* (TAP2, 12.1 + 3k + 1.0 us) and strobe (TAP10, 12.1 + 3k + 2.5 us)
meas tran tap2s find v(xdut.tap2) at=12.05u
meas tran tap10s find v(xdut.tap10) at=12.05u
echo "tap2_settled_v = $&tap2s"
let tap2w = 0
let tap10w = 0
let k = 0
while k < 10
  let tc = 13.1e-6 + 3e-6 * k
  let tsb = 14.6e-6 + 3e-6 * k
  meas tran tap2c find v(xdut.tap2) at=$&tc
  meas tran tap10b find v(xdut.tap10) at=$&tsb
  meas tran outc find v(xdut.xc1.out) at=$&tc
  meas tran outb find v(xdut.xc1.out) at=$&tsb
  let d2 = 1000 * (tap2c - tap2s)
  let dstep = 1000 * (outb - outc)
  let kk = k
  echo "tap2_crst_mv_t$&kk = $&d2"
  echo "out_step_mv_t$&kk = $&dstep"
  if abs(d2) > tap2w
    let tap2w = abs(d2)
  end
  if abs(tap10b - tap10s) > tap10w
    let tap10w = abs(tap10b - tap10s)
  end
  let k = k + 1
end
let tap2e = 100 * tap2w / (1000 * tap2s)
let tap10e = 100 * tap10w / tap10s
echo "tap2_crst_err_pct = $&tap2e"
echo "tap10_strobe_err_pct = $&tap10e"
* readout of column 1 with the calibrated trim
meas tran col_a0 find v(col1) at=44.9u
meas tran col_a1 find v(col1) at=46.9u
meas tran out_a0 find v(xdut.xc1.out) at=44.9u
meas tran out_a1 find v(xdut.xc1.out) at=46.9u
let dcol_a = col_a0 - col_a1
let gain_cal = (out_a1 - out_a0) / dcol_a
echo "dcol_v = $&dcol_a"
if isdone
  echo "gain5 = $&gain_cal"
else
  echo "calibration did not finish: no gain5"
end
.endc
.end
