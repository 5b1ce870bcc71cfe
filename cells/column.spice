* column: one Kowgain column, from the column line COL to the CDS sample on BUS, with its
* calibration path. Parent only (.included by the decks; its leaf blocks are listed in signoff).
* Signal path: COL -> calmux -> CB -> gainstage -> OUT -> sfbuf -> SFO -> cds -> BUS.
* Calibration path: OUT -> cmpin -> comparator -> lsdown -> CMP_L (to the logic); the logic's
* outputs (*_L, VDDD level) reach the analog side through lsup as *_H (VDDA level).
* Names by purpose and domain (review R1): bench phases AZ, G5 (gain stage), CLAMP, SAMPLE,
* COLSEL (cds); logic-side nets end in _L, shifted ones in _H.
* CAL_H (output): the shifted calibration enable, which also switches the divider on.
* Bias: the shared lines VBN and VBPS are held in the column over the CDS window, from the gain
* stage's auto-zero end (AZG) until past SAMPLE's fall, and tracked outside it (colbias, design
* review D2, E1); VBNC (the load's cascode gate) and VOS (used only during AZ) come straight from
* the bias block.
.subckt column COL VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL VREF BUS TAP2 TAP10 CAL_H
+ T4_L T3_L T2_L T1_L T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L CMP_L VDDD VDDA VSS
XCB VBN VBPS AZG SAMPLE VBNH VBPSH IBGS VDDA VSS colbias
XLOAD COL VBNH VBNC VSS colload
XMUX COL TAP2 CB CAL_H STEP_H VDDA VSS calmux
XPHM AZ G5 AZ_H G5_H CAL_H AZG G5G VDDA VSS phasemux
* OUT and the gain stage's feedback return OUTF are one net here (split only in stab_gs).
XGS CB OUT OUT AZG G5G T0_H T1_H T2_H T3_H T4_H VOS IBGS VDDA VSS gainstage
XSF OUT SFO VBPSH VDDA VSS sfbuf
XCDS SFO BUS CLAMP SAMPLE COLSEL VREF VDDA VSS cds
XCIN OUT TAP10 INP INM CRST_H STEP_H SWAP_H VREF VDDA VSS cmpin
XCMP INP INM STROBE_H CAL_H Q IBCMP VDDA VSS comparator
* 1.2 V logic to VDDA: trim bits and phases (12 shifters)
XLT4 T4_L T4_H VDDD VDDA VSS lsup
XLT3 T3_L T3_H VDDD VDDA VSS lsup
XLT2 T2_L T2_H VDDD VDDA VSS lsup
XLT1 T1_L T1_H VDDD VDDA VSS lsup
XLT0 T0_L T0_H VDDD VDDA VSS lsup
XLCAL CAL_L CAL_H VDDD VDDA VSS lsup
XLAZ AZ_L AZ_H VDDD VDDA VSS lsup
XLG5 G5_L G5_H VDDD VDDA VSS lsup
XLSTP STEP_L STEP_H VDDD VDDA VSS lsup
XLCR CRST_L CRST_H VDDD VDDA VSS lsup
XLSTB STROBE_L STROBE_H VDDD VDDA VSS lsup
XLSW SWAP_L SWAP_H VDDD VDDA VSS lsup
* comparator decision back to 1.2 V
XLQ Q CMP_L VDDD VDDA VSS lsdown
.ends column
