* row_drive.inc: the bench side of benches/row.inc (supplies, bias reference, VREF and every
* phase of one readout row), without the IP. benches/row.inc adds the IP (benches/ip_at_rest.inc);
* benches/supply_blocks.sp places the IP's blocks itself. Timing and levels: benches/row.inc.
.param tr=5n tramp=0.5u
* KLU: the default sparse solver's pivoting made each cold (-20 C) iteration about 10x dearer
* (doc/failures.md, F16); transient decks only (KLU breaks .noise)
.option klu
VDDA_SRC VDDA_S 0 pwl(0 0 {tramp} {vdd})
RDDA VDDA_S VDDA 0.5
VDDD_SRC VDDD_S 0 pwl(0 0 {tramp} {vddd})
RDDD VDDD_S VDDD 0.5
* bias reference: 10 uA, 10 Mohm parallel
IBIAS_SRC VDDA IBIAS pwl(0 0 {tramp} 10u)
RBIAS VDDA IBIAS 10Meg
* reference voltage: 1.2 V through 100 ohm
VREF_SRC VREF_S 0 pwl(0 0 {tramp} 1.2)
RREF VREF_S VREF 100
* phases (VDDA level), each through 100 ohm
VSEL SELPIX_S 0 0
RSEL SELPIX_S SELPIX_N 100
VRST RSTPIX_S 0 pwl(0 0 2u 0 {2u+tr} {vdd})
RRST RSTPIX_S RSTPIX_N 100
VAZ AZ_S 0 pwl(0 0 {tramp} {vdd} 2.2u {vdd} {2.2u+tr} 0)
RAZ AZ_S AZ 100
VG5 G5_S 0 pwl(0 0 {tramp} {g5on*vdd})
RG5 G5_S G5 100
VCLAMP CLAMP_S 0 pwl(0 0 {tramp} {vdd} 2.4u {vdd} {2.4u+tr} 0)
RCLAMP CLAMP_S CLAMP 100
VSAMPLE SAMPLE_S 0 pwl(0 0 {tramp} {vdd} 6u {vdd} {6u+tr} 0)
RSAMPLE SAMPLE_S SAMPLE 100
* bus slot: BRST falls 100 ns and BAZ 110 ns into each slot; COLSEL 115-195 ns. tsel1m is the
* measured column's COLSEL fall: the slot's 195 ns, unless a deck holds it longer (chain)
.param tbrst=100n tbaz=110n tsel0=115n tsel1=195n tsel1m=195n
VBRST BRST_S 0 pwl(0 0 {tramp} {vdd} {6u+tbrst} {vdd} {6u+tbrst+tr} 0 6.2u 0 {6.2u+tr} {vdd} {6.2u+tbrst} {vdd} {6.2u+tbrst+tr} 0)
RBRST BRST_S BRST 100
VBAZ BAZ_S 0 pwl(0 0 {tramp} {vdd} {6u+tbaz} {vdd} {6u+tbaz+tr} 0 6.2u 0 {6.2u+tr} {vdd} {6.2u+tbaz} {vdd} {6.2u+tbaz+tr} 0)
RBAZ BAZ_S BAZ 100
VPSEL PSEL_S 0 pwl(0 0 {6u+tsel0} 0 {6u+tsel0+tr} {vdd} {6u+tsel1} {vdd} {6u+tsel1+tr} 0)
RPSEL PSEL_S PREV_COLSEL 100
VCSEL CSEL_S 0 pwl(0 0 {6.2u+tsel0} 0 {6.2u+tsel0+tr} {vdd} {6.2u+tsel1m} {vdd} {6.2u+tsel1m+tr} 0)
RCSEL CSEL_S COLSEL 100
* the previous column's follower output (about 1.5 V), stepped by prev_amp with the signal
VPREV PREV_S 0 pwl(0 0 {tramp} 1.5 3u 1.5 {3u+tr} {1.5+prev_amp})
RPREV PREV_S PREV_IN 1k
