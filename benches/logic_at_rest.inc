* logic_at_rest.inc: the logic side of the IP at rest, as benches/ip_at_rest.inc describes it (trim at
* mid-code 16, calibration off, CRST high), and CMP_L's logic-input load. Used by ip_at_rest.inc and
* by benches/supply_blocks.sp.
RT4 VDDD T4_L 100
RT3 0 T3_L 100
RT2 0 T2_L 100
RT1 0 T1_L 100
RT0 0 T0_L 100
RCAL 0 CAL_L 100
RAZL 0 AZ_L 100
RG5L 0 G5_L 100
RSTPL 0 STEP_L 100
RCRL VDDD CRST_L 100
RSTBL 0 STROBE_L 100
RSWL 0 SWAP_L 100
* the comparator's shifted decision, loaded by a logic input (estimated 5 fF)
CCMPL CMP_L 0 5f
