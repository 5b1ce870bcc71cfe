* kowgain_one: the one-column top of the benches that judge one column's figure (chain, inl,
* noise, offset, settle, supply, stab_ctia and the model's block runs): one active column, the
* previous column's CDS (whose transfer precedes the active one on the bus), 14 idle CDS columns,
* the bus amplifier, the calibration divider and the bias. The IP as it is placed is the group of
* sixteen columns, cells/kowgain.spice; what depends on the shared lines' sixteen loads is judged
* there (benches/startup.sp). Parent only (.included by the decks).
* All columns clamp and sample together (CLAMP, SAMPLE shared); each has its own COLSEL.
* The idle columns stand for dark columns: their inputs sit on VREF and they are not selected
* in these benches, so they load BUS with their off bus switches and their wiring.
* Estimated wire load of the bus: 0.5 pF (architecture) on BUS, besides the 16 CDS cells.
.include cells/column.spice
.subckt kowgain_one COL IBIAS VREF AZ G5 CLAMP SAMPLE COLSEL BRST BAZ PREV_IN PREV_COLSEL VOUT
+ T4_L T3_L T2_L T1_L T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L CMP_L VDDD VDDA VSS
XBIAS IBIAS VBN VBNC VBPS VOS IBCT IBCMP VDDA VSS bias
XDIV VREF CAL_H TAP2 TAP10 VSS divider
XCOL COL VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL VREF BUS TAP2 TAP10 CAL_H
+ T4_L T3_L T2_L T1_L T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L CMP_L VDDD VDDA VSS column
* previous column on the bus
XPREV PREV_IN BUS CLAMP SAMPLE PREV_COLSEL VREF VDDA VSS cds
* 14 idle columns (repeated instances, no m=)
XIDL1 VREF BUS CLAMP SAMPLE VSS VREF VDDA VSS cds
XIDL2 VREF BUS CLAMP SAMPLE VSS VREF VDDA VSS cds
XIDL3 VREF BUS CLAMP SAMPLE VSS VREF VDDA VSS cds
XIDL4 VREF BUS CLAMP SAMPLE VSS VREF VDDA VSS cds
XIDL5 VREF BUS CLAMP SAMPLE VSS VREF VDDA VSS cds
XIDL6 VREF BUS CLAMP SAMPLE VSS VREF VDDA VSS cds
XIDL7 VREF BUS CLAMP SAMPLE VSS VREF VDDA VSS cds
XIDL8 VREF BUS CLAMP SAMPLE VSS VREF VDDA VSS cds
XIDL9 VREF BUS CLAMP SAMPLE VSS VREF VDDA VSS cds
XIDL10 VREF BUS CLAMP SAMPLE VSS VREF VDDA VSS cds
XIDL11 VREF BUS CLAMP SAMPLE VSS VREF VDDA VSS cds
XIDL12 VREF BUS CLAMP SAMPLE VSS VREF VDDA VSS cds
XIDL13 VREF BUS CLAMP SAMPLE VSS VREF VDDA VSS cds
XIDL14 VREF BUS CLAMP SAMPLE VSS VREF VDDA VSS cds
* bus amplifier; its loop-break pair (LBO, LBI) is one net here (split only in stab_ctia)
XCTIA BUS VOUT CTAO CTAO BRST BAZ VREF IBCT VDDA VSS ctia
* estimated wire loads: the bus (0.5 pF, architecture) and the output line
cw_bus BUS VSS 500f
cw_vout VOUT VSS 50f
.ends kowgain_one
