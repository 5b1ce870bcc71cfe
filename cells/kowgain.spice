* kowgain: the Kowgain readout IP as it is placed: a group of sixteen columns on one bus, with one
* bias block, one calibration divider and one bus amplifier. Parent only (.included by the decks).
* Shared lines and what the sixteen columns put on them (architecture, "The sixteen-column group"):
*   VBN, VBPS  each column samples them on its own holds (cells/colbias.spice)
*   VBNC       the column loads' cascode gates
*   VOS        each gain stage's feedback plates switch onto it at every auto-zero
*   IBCMP      each comparator's bias (calibration only)
*   TAP2, TAP10  the divider's taps (calibration only); CAL_H from column 1's shifter switches it
*   BUS        sixteen CDS cells and their bus switches; the bus amplifier's input
*   AZ, G5, CLAMP, SAMPLE, BRST, BAZ (bench phases, VDDA level) and the logic's shared phases
*   CAL_L, AZ_L, G5_L, STEP_L, CRST_L, STROBE_L, SWAP_L (VDDD level) reach every column.
* Per column k (1 to 16): COLk (its pixel column line), COLSELk (its bus slot), its trim
* Ck_T4_L..Ck_T0_L and its comparator's decision Ck_CMP_L (VDDD level, to the logic).
* All columns clamp and sample together; the bus amplifier reads one column a 200 ns slot.
* The one-column top of the benches that judge one column is cells/kowgain_one.spice.
* Estimated wire loads of the shared lines: 16 columns at a 20 um pitch span 320 um; Metal2 at
* about 0.2 fF/um is 64 fF a line (its resistance, about 30 ohm, is left out: the lines' sources
* are kilohms). The bus: 0.5 pF (architecture) besides the 16 CDS cells.
.include cells/column.spice
.subckt kowgain IBIAS VREF AZ G5 CLAMP SAMPLE BRST BAZ VOUT
+ CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L VDDD VDDA VSS
+ COL1 COLSEL1 C1_T4_L C1_T3_L C1_T2_L C1_T1_L C1_T0_L C1_CMP_L
+ COL2 COLSEL2 C2_T4_L C2_T3_L C2_T2_L C2_T1_L C2_T0_L C2_CMP_L
+ COL3 COLSEL3 C3_T4_L C3_T3_L C3_T2_L C3_T1_L C3_T0_L C3_CMP_L
+ COL4 COLSEL4 C4_T4_L C4_T3_L C4_T2_L C4_T1_L C4_T0_L C4_CMP_L
+ COL5 COLSEL5 C5_T4_L C5_T3_L C5_T2_L C5_T1_L C5_T0_L C5_CMP_L
+ COL6 COLSEL6 C6_T4_L C6_T3_L C6_T2_L C6_T1_L C6_T0_L C6_CMP_L
+ COL7 COLSEL7 C7_T4_L C7_T3_L C7_T2_L C7_T1_L C7_T0_L C7_CMP_L
+ COL8 COLSEL8 C8_T4_L C8_T3_L C8_T2_L C8_T1_L C8_T0_L C8_CMP_L
+ COL9 COLSEL9 C9_T4_L C9_T3_L C9_T2_L C9_T1_L C9_T0_L C9_CMP_L
+ COL10 COLSEL10 C10_T4_L C10_T3_L C10_T2_L C10_T1_L C10_T0_L C10_CMP_L
+ COL11 COLSEL11 C11_T4_L C11_T3_L C11_T2_L C11_T1_L C11_T0_L C11_CMP_L
+ COL12 COLSEL12 C12_T4_L C12_T3_L C12_T2_L C12_T1_L C12_T0_L C12_CMP_L
+ COL13 COLSEL13 C13_T4_L C13_T3_L C13_T2_L C13_T1_L C13_T0_L C13_CMP_L
+ COL14 COLSEL14 C14_T4_L C14_T3_L C14_T2_L C14_T1_L C14_T0_L C14_CMP_L
+ COL15 COLSEL15 C15_T4_L C15_T3_L C15_T2_L C15_T1_L C15_T0_L C15_CMP_L
+ COL16 COLSEL16 C16_T4_L C16_T3_L C16_T2_L C16_T1_L C16_T0_L C16_CMP_L
XBIAS IBIAS VBN VBNC VBPS VOS IBCT IBCMP VDDA VSS bias
XDIV VREF CAL_H1 TAP2 TAP10 VSS divider
* sixteen columns (repeated instances, no m=); each makes its own CAL_H, only column 1's drives the divider
XC1 COL1 VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL1 VREF BUS TAP2 TAP10 CAL_H1
+ C1_T4_L C1_T3_L C1_T2_L C1_T1_L C1_T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L C1_CMP_L VDDD VDDA VSS column
XC2 COL2 VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL2 VREF BUS TAP2 TAP10 CAL_H2
+ C2_T4_L C2_T3_L C2_T2_L C2_T1_L C2_T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L C2_CMP_L VDDD VDDA VSS column
XC3 COL3 VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL3 VREF BUS TAP2 TAP10 CAL_H3
+ C3_T4_L C3_T3_L C3_T2_L C3_T1_L C3_T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L C3_CMP_L VDDD VDDA VSS column
XC4 COL4 VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL4 VREF BUS TAP2 TAP10 CAL_H4
+ C4_T4_L C4_T3_L C4_T2_L C4_T1_L C4_T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L C4_CMP_L VDDD VDDA VSS column
XC5 COL5 VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL5 VREF BUS TAP2 TAP10 CAL_H5
+ C5_T4_L C5_T3_L C5_T2_L C5_T1_L C5_T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L C5_CMP_L VDDD VDDA VSS column
XC6 COL6 VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL6 VREF BUS TAP2 TAP10 CAL_H6
+ C6_T4_L C6_T3_L C6_T2_L C6_T1_L C6_T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L C6_CMP_L VDDD VDDA VSS column
XC7 COL7 VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL7 VREF BUS TAP2 TAP10 CAL_H7
+ C7_T4_L C7_T3_L C7_T2_L C7_T1_L C7_T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L C7_CMP_L VDDD VDDA VSS column
XC8 COL8 VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL8 VREF BUS TAP2 TAP10 CAL_H8
+ C8_T4_L C8_T3_L C8_T2_L C8_T1_L C8_T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L C8_CMP_L VDDD VDDA VSS column
XC9 COL9 VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL9 VREF BUS TAP2 TAP10 CAL_H9
+ C9_T4_L C9_T3_L C9_T2_L C9_T1_L C9_T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L C9_CMP_L VDDD VDDA VSS column
XC10 COL10 VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL10 VREF BUS TAP2 TAP10 CAL_H10
+ C10_T4_L C10_T3_L C10_T2_L C10_T1_L C10_T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L C10_CMP_L VDDD VDDA VSS column
XC11 COL11 VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL11 VREF BUS TAP2 TAP10 CAL_H11
+ C11_T4_L C11_T3_L C11_T2_L C11_T1_L C11_T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L C11_CMP_L VDDD VDDA VSS column
XC12 COL12 VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL12 VREF BUS TAP2 TAP10 CAL_H12
+ C12_T4_L C12_T3_L C12_T2_L C12_T1_L C12_T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L C12_CMP_L VDDD VDDA VSS column
XC13 COL13 VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL13 VREF BUS TAP2 TAP10 CAL_H13
+ C13_T4_L C13_T3_L C13_T2_L C13_T1_L C13_T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L C13_CMP_L VDDD VDDA VSS column
XC14 COL14 VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL14 VREF BUS TAP2 TAP10 CAL_H14
+ C14_T4_L C14_T3_L C14_T2_L C14_T1_L C14_T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L C14_CMP_L VDDD VDDA VSS column
XC15 COL15 VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL15 VREF BUS TAP2 TAP10 CAL_H15
+ C15_T4_L C15_T3_L C15_T2_L C15_T1_L C15_T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L C15_CMP_L VDDD VDDA VSS column
XC16 COL16 VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL16 VREF BUS TAP2 TAP10 CAL_H16
+ C16_T4_L C16_T3_L C16_T2_L C16_T1_L C16_T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L C16_CMP_L VDDD VDDA VSS column
* bus amplifier; its loop-break pair (LBO, LBI) is one net here (split only in stab_ctia)
XCTIA BUS VOUT CTAO CTAO BRST BAZ VREF IBCT VDDA VSS ctia
* estimated wire loads: the bus (0.5 pF, architecture), the output line, and the shared lines
* across the sixteen columns (64 fF each, above)
cw_bus BUS VSS 500f
cw_vout VOUT VSS 50f
cw_vbn VBN VSS 64f
cw_vbnc VBNC VSS 64f
cw_vbps VBPS VSS 64f
cw_vos VOS VSS 64f
cw_ibcmp IBCMP VSS 64f
cw_tap2 TAP2 VSS 64f
cw_tap10 TAP10 VSS 64f
cw_az AZ VSS 64f
cw_g5 G5 VSS 64f
cw_clamp CLAMP VSS 64f
cw_sample SAMPLE VSS 64f
.ends kowgain
