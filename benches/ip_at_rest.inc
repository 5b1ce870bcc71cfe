* ip_at_rest.inc: the Kowgain IP's one-column top (cells/kowgain_one.spice) as the transistor benches place it, with
* its logic side at rest (no logic in these benches): trim at mid-code 16, calibration off, the
* comparator inputs held on VREF (CRST high), as the logic leaves them outside calibration.
* The including deck provides the nets COL, IBIAS, VREF, the phases, PREV_IN, VDDD and VDDA.
.include cells/kowgain_one.spice
.include benches/logic_at_rest.inc
XDUT COL IBIAS VREF AZ G5 CLAMP SAMPLE COLSEL BRST BAZ PREV_IN PREV_COLSEL VOUT
+ T4_L T3_L T2_L T1_L T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L CMP_L VDDD VDDA 0 kowgain_one
* VOUT's next stage: the sampling input of a column ADC, estimated 1 pF
CVOUT VOUT 0 1p
