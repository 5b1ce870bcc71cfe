* column_rest.inc: a column as the group bench (benches/startup.sp) simulates columns 2 to 15:
* cells/column.spice with the blocks left out that touch no shared line in that bench's phases.
* The bench runs the calibration logic at rest (benches/logic_at_rest.inc: trim code 16, CAL_L,
* AZ_L, G5_L, STEP_L, STROBE_L, SWAP_L low, CRST_L high) for the whole run, so:
*   - the twelve up-shifters (lsup) only hold their outputs at a rail; their inputs are the
*     logic's lines, static here. Their outputs' loads (the gates they drive) stay in, wired to
*     the rail each shifter holds: T4_H and CRST_H at VDDA, the rest at VSS;
*   - the comparator's only shared line is IBCMP, which its bias switch (XMPSW, gate from CAL_H) cuts
*     off while CAL_H is low: with the calibration off it draws nothing from the line; its inputs
*     (cmpin's INP and INM, column-internal) lose its input gates' load;
*   - the down-shifter (lsdown) only carries the comparator's decision to the column's own CMP_L
*     pin (left undriven: the bench grounds those pins).
* Every block on a shared line (colbias on VBN and VBPS, colload on VBNC, calmux on TAP2,
* phasemux on AZ and G5, the gain stage on VOS, the CDS cell on CLAMP, SAMPLE, VREF and BUS, cmpin
* on TAP10 and VREF) and every block on the signal path stays in, as in cells/column.spice. The
* read columns (1 and 16) are the full cells/column.spice. Cost: a column is 334 transistors, this
* one 194 (the shifters 100, the comparator 40).
.subckt column_rest COL VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL VREF BUS TAP2 TAP10 CAL_H
+ T4_L T3_L T2_L T1_L T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L CMP_L VDDD VDDA VSS
XCB VBN VBPS AZG SAMPLE VBNH VBPSH IBGS VDDA VSS colbias
XLOAD COL VBNH VBNC VSS colload
* CAL_H and STEP_H at VSS (calibration off)
XMUX COL TAP2 CB VSS VSS VDDA VSS calmux
* AZ_H, G5_H and CAL_H at VSS: AZG and G5G follow the bench phases AZ and G5
XPHM AZ G5 VSS VSS VSS AZG G5G VDDA VSS phasemux
* trim code 16: T0_H to T3_H at VSS, T4_H at VDDA
XGS CB OUT OUT AZG G5G VSS VSS VSS VSS VDDA VOS IBGS VDDA VSS gainstage
XSF OUT SFO VBPSH VDDA VSS sfbuf
XCDS SFO BUS CLAMP SAMPLE COLSEL VREF VDDA VSS cds
* CRST_H at VDDA (the comparator's inputs held on VREF), STEP_H and SWAP_H at VSS
XCIN OUT TAP10 INP INM VDDA VSS VSS VREF VDDA VSS cmpin
.ends column_rest
