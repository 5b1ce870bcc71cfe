* gain_read: the gain stage's gain at gain 5 with a given trim code (parameter trim, 0 to 31,
* set by `signoff sim ... --at trim=N`), read as the cal bench reads it after calibration:
* dOUT / dCOL for a column step of about 0.16 V. Used by `make drift` (design review R7): the
* trim chosen by the cal bench at ss_cold is read back here at ss_hot (and at ss_cold, so the
* read itself is checked against the cal bench's gain5 of the same draw).
* The same circuit as benches/cal.sp (pixel, column, bias, divider; the bus held on VREF through
* 100 ohm) with the logic at rest instead of the calibration: CAL_L and the logic's phases low,
* CRST_L high (ip_at_rest.inc), and the trim bits driven from VDDD or 0 through 100 ohm.
* Readout timing as the cal bench's first readout, 39 us earlier: supplies ramp 0-2 us, pixel
* reset until 5.0 us, AZ until 5.3 us, dCOL and dOUT between 5.9 us and 7.9 us (signal 6.0-6.5 us).
.param isig=4.9n tr=5n
.param b4={floor(trim/16)} b3={floor(trim/8)-2*floor(trim/16)} b2={floor(trim/4)-2*floor(trim/8)}
.param b1={floor(trim/2)-2*floor(trim/4)} b0={trim-2*floor(trim/2)}
.include cells/pixel3t.spice
.option klu
.include cells/column.spice
.include cells/bias.spice
.include cells/divider.spice
VDDA_SRC VDDA_S 0 pwl(0 0 2u {vdd})
RDDA VDDA_S VDDA 0.5
VDDD_SRC VDDD_S 0 pwl(0 0 2u {vddd})
RDDD VDDD_S VDDD 0.5
IBIAS_SRC VDDA IBIAS 10u
RBIAS VDDA IBIAS 10Meg
VREF_SRC VREF_S 0 pwl(0 0 2u 1.2)
RREF VREF_S VREF 100
CPD PD 0 10f
IPD PD 0 pwl(0 0 6u 0 {6u+tr} {isig} 6.5u {isig} {6.5u+tr} 0)
VSEL SELPIX_S 0 0
RSEL SELPIX_S SELPIX_N 100
VRST RSTPIX_S 0 pwl(0 0 5u 0 {5u+tr} {vdd})
RRST RSTPIX_S RSTPIX_N 100
VAZ AZ_S 0 pwl(0 0 2u {vdd} 5.3u {vdd} {5.3u+tr} 0)
RAZ AZ_S AZ 100
VG5 G5_S 0 pwl(0 0 2u {vdd})
RG5 G5_S G5 100
VHI HI_S 0 pwl(0 0 2u {vdd})
RCLAMP HI_S CLAMP 100
RSAMPLE HI_S SAMPLE 100
RCSEL 0 COLSEL 100
RBUS VREF BUS 100
* the logic at rest with the given trim (VDDD level through 100 ohm)
VT4 T4_S 0 pwl(0 0 2u {b4*vddd})
RT4 T4_S T4_L 100
VT3 T3_S 0 pwl(0 0 2u {b3*vddd})
RT3 T3_S T3_L 100
VT2 T2_S 0 pwl(0 0 2u {b2*vddd})
RT2 T2_S T2_L 100
VT1 T1_S 0 pwl(0 0 2u {b1*vddd})
RT1 T1_S T1_L 100
VT0 T0_S 0 pwl(0 0 2u {b0*vddd})
RT0 T0_S T0_L 100
RCAL 0 CAL_L 100
RAZL 0 AZ_L 100
RG5L 0 G5_L 100
RSTPL 0 STEP_L 100
RCRL VDDD CRST_L 100
RSTBL 0 STROBE_L 100
RSWL 0 SWAP_L 100
CCMPL CMP_L 0 5f
XPIX COL RSTPIX_N SELPIX_N PD VDDA 0 pixel3t
XBIAS IBIAS VBN VBNC VBPS VOS IBCT IBCMP VDDA 0 bias
XDIV VREF CAL_H TAP2 TAP10 0 divider
XMCT IBCT IBCT VDDA VDDA sg13_hv_pmos w=14u l=1u as=4.06p ad=4.06p ps=28.58u pd=28.58u
XCOL COL VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL VREF BUS TAP2 TAP10 CAL_H
+ T4_L T3_L T2_L T1_L T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L CMP_L VDDD VDDA 0 column
.save v(col) v(xcol.out) v(vddd) v(t4_l) v(t3_l) v(t2_l) v(t1_l) v(t0_l)
.control
set num_threads=1
tran 20n 8.2u
meas tran col_a0 find v(col) at=5.9u
meas tran col_a1 find v(col) at=7.9u
meas tran out_a0 find v(xcol.out) at=5.9u
meas tran out_a1 find v(xcol.out) at=7.9u
let dcol = col_a0 - col_a1
let gain5 = (out_a1 - out_a0) / dcol
let err = 100 * (gain5 / 5 - 1)
* the code that the column sees, read back from its trim inputs
meas tran t4 find v(t4_l) at=7.9u
meas tran t3 find v(t3_l) at=7.9u
meas tran t2 find v(t2_l) at=7.9u
meas tran t1 find v(t1_l) at=7.9u
meas tran t0 find v(t0_l) at=7.9u
meas tran vdddv find v(vddd) at=7.9u
let h = vdddv / 2
let code = 16*(t4 gt h) + 8*(t3 gt h) + 4*(t2 gt h) + 2*(t1 gt h) + (t0 gt h)
echo "trim_code = $&code"
echo "dcol_v = $&dcol"
echo "gain5 = $&gain5"
echo "err_pct = $&err"
.endc
.end
