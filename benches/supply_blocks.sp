* supply_blocks: the supply bench's row (benches/supply.sp: gain 1, a mid-scale signal, one active
* column with the bus amplifier) with each of the IP's blocks on its own supply net. The deck places
* the blocks of cells/kowgain_one.spice and cells/column.spice itself, wired as there, and feeds each
* block's VDDA (and the shifters' VDDD) from the bench's supply through a 0 V bench ammeter (VAM_*):
* measurement elements on the supply side, outside the IP; the blocks' signal nets are the IP's own.
* Prints each block's mean current from 1 us to 6.4 us (as benches/supply.sp), the bias reference
* (the bench's IBIAS 10 uA and its 10 Mohm, drawn from VDDA), their sum, and the supply sources'
* total with the difference (the sum must equal the total: a block left on VDDA without its
* ammeter shows up here). The total is compared with the supply bench's idd_ma by the datasheet
* (kowgain/datasheet.py), which catches a wiring here that differs from the IP's.
* Also the group's current built from these blocks (idd_per_column_ua, idd_shared_ua,
* idd_group_ua; see the end). No row judges these figures: the supply row is benches/supply.sp's.
.param g5on=0 isig=7n prev_amp=0 tsig_end=4u
.include benches/row_drive.inc
.include benches/logic_at_rest.inc
* the pixel and its photodiode, as benches/pixel_on_col.inc, on its own supply net
.include cells/pixel3t.spice
XPIX COL RSTPIX_N SELPIX_N PD VDDA_PIX 0 pixel3t
CPD PD 0 10f
IPD PD 0 pwl(0 0 3u 0 {3u+tr} {isig} {tsig_end} {isig} {tsig_end+tr} 0)
.include cells/bias.spice
.include cells/colbias.spice
.include cells/divider.spice
.include cells/colload.spice
.include cells/calmux.spice
.include cells/phasemux.spice
.include cells/gainstage.spice
.include cells/sfbuf.spice
.include cells/cds.spice
.include cells/cmpin.spice
.include cells/comparator.spice
.include cells/lsup.spice
.include cells/lsdown.spice
.include cells/ctia.spice
* ---- bench ammeters: VDDA (and VDDD) to each block's supply net --------------------------------
VAM_PIX  VDDA VDDA_PIX  0
VAM_BIAS VDDA VDDA_BIAS 0
VAM_MUX  VDDA VDDA_MUX  0
VAM_PHM  VDDA VDDA_PHM  0
VAM_GS   VDDA VDDA_GS   0
VAM_SF   VDDA VDDA_SF   0
VAM_CDS  VDDA VDDA_CDS  0
VAM_CIN  VDDA VDDA_CIN  0
VAM_CMP  VDDA VDDA_CMP  0
VAM_LSA  VDDA VDDA_LS   0
VAM_IDLE VDDA VDDA_IDLE 0
VAM_CTIA VDDA VDDA_CTIA 0
VAM_LSD  VDDD VDDD_LS   0
* ---- cells/kowgain_one.spice, its blocks on their own supply nets -------------------------------
XBIAS IBIAS VBN VBNC VBPS VOS IBCT IBCMP VDDA_BIAS 0 bias
XDIV VREF CAL_H TAP2 TAP10 0 divider
* ---- cells/column.spice (the active column) ----
XCB VBN VBPS AZG SAMPLE VBNH VBPSH IBGS VDDA_BIAS 0 colbias
XLOAD COL VBNH VBNC 0 colload
XMUX COL TAP2 CB CAL_H STEP_H VDDA_MUX 0 calmux
XPHM AZ G5 AZ_H G5_H CAL_H AZG G5G VDDA_PHM 0 phasemux
XGS CB OUT OUT AZG G5G T0_H T1_H T2_H T3_H T4_H VOS IBGS VDDA_GS 0 gainstage
XSF OUT SFO VBPSH VDDA_SF 0 sfbuf
XCDS SFO BUS CLAMP SAMPLE COLSEL VREF VDDA_CDS 0 cds
XCIN OUT TAP10 INP INM CRST_H STEP_H SWAP_H VREF VDDA_CIN 0 cmpin
XCMP INP INM STROBE_H CAL_H Q IBCMP VDDA_CMP 0 comparator
XLT4 T4_L T4_H VDDD_LS VDDA_LS 0 lsup
XLT3 T3_L T3_H VDDD_LS VDDA_LS 0 lsup
XLT2 T2_L T2_H VDDD_LS VDDA_LS 0 lsup
XLT1 T1_L T1_H VDDD_LS VDDA_LS 0 lsup
XLT0 T0_L T0_H VDDD_LS VDDA_LS 0 lsup
XLCAL CAL_L CAL_H VDDD_LS VDDA_LS 0 lsup
XLAZ AZ_L AZ_H VDDD_LS VDDA_LS 0 lsup
XLG5 G5_L G5_H VDDD_LS VDDA_LS 0 lsup
XLSTP STEP_L STEP_H VDDD_LS VDDA_LS 0 lsup
XLCR CRST_L CRST_H VDDD_LS VDDA_LS 0 lsup
XLSTB STROBE_L STROBE_H VDDD_LS VDDA_LS 0 lsup
XLSW SWAP_L SWAP_H VDDD_LS VDDA_LS 0 lsup
XLQ Q CMP_L VDDD_LS VDDA_LS 0 lsdown
* ---- the bus: the previous column's CDS, 14 idle CDS (repeated instances, no m=), the bus amplifier
XPREV PREV_IN BUS CLAMP SAMPLE PREV_COLSEL VREF VDDA_IDLE 0 cds
XIDL1 VREF BUS CLAMP SAMPLE 0 VREF VDDA_IDLE 0 cds
XIDL2 VREF BUS CLAMP SAMPLE 0 VREF VDDA_IDLE 0 cds
XIDL3 VREF BUS CLAMP SAMPLE 0 VREF VDDA_IDLE 0 cds
XIDL4 VREF BUS CLAMP SAMPLE 0 VREF VDDA_IDLE 0 cds
XIDL5 VREF BUS CLAMP SAMPLE 0 VREF VDDA_IDLE 0 cds
XIDL6 VREF BUS CLAMP SAMPLE 0 VREF VDDA_IDLE 0 cds
XIDL7 VREF BUS CLAMP SAMPLE 0 VREF VDDA_IDLE 0 cds
XIDL8 VREF BUS CLAMP SAMPLE 0 VREF VDDA_IDLE 0 cds
XIDL9 VREF BUS CLAMP SAMPLE 0 VREF VDDA_IDLE 0 cds
XIDL10 VREF BUS CLAMP SAMPLE 0 VREF VDDA_IDLE 0 cds
XIDL11 VREF BUS CLAMP SAMPLE 0 VREF VDDA_IDLE 0 cds
XIDL12 VREF BUS CLAMP SAMPLE 0 VREF VDDA_IDLE 0 cds
XIDL13 VREF BUS CLAMP SAMPLE 0 VREF VDDA_IDLE 0 cds
XIDL14 VREF BUS CLAMP SAMPLE 0 VREF VDDA_IDLE 0 cds
XCTIA BUS VOUT CTAO CTAO BRST BAZ VREF IBCT VDDA_CTIA 0 ctia
* the IP's estimated wire loads (cells/kowgain_one.spice) and VOUT's next stage (benches/ip_at_rest.inc)
cw_bus BUS 0 500f
cw_vout VOUT 0 50f
CVOUT VOUT 0 1p
.save i(vdda_src) i(vddd_src) v(vdda) v(ibias)
+ i(vam_pix) i(vam_bias) i(vam_mux) i(vam_phm) i(vam_gs) i(vam_sf) i(vam_cds) i(vam_cin)
+ i(vam_cmp) i(vam_lsa) i(vam_idle) i(vam_ctia) i(vam_lsd)
.control
set num_threads=1
tran 4n 6.4u
meas tran ia avg i(vdda_src) from=1u to=6.4u
meas tran id avg i(vddd_src) from=1u to=6.4u
meas tran a_pix avg i(vam_pix) from=1u to=6.4u
meas tran a_bias avg i(vam_bias) from=1u to=6.4u
meas tran a_mux avg i(vam_mux) from=1u to=6.4u
meas tran a_phm avg i(vam_phm) from=1u to=6.4u
meas tran a_gs avg i(vam_gs) from=1u to=6.4u
meas tran a_sf avg i(vam_sf) from=1u to=6.4u
meas tran a_cds avg i(vam_cds) from=1u to=6.4u
meas tran a_cin avg i(vam_cin) from=1u to=6.4u
meas tran a_cmp avg i(vam_cmp) from=1u to=6.4u
meas tran a_lsa avg i(vam_lsa) from=1u to=6.4u
meas tran a_idle avg i(vam_idle) from=1u to=6.4u
meas tran a_ctia avg i(vam_ctia) from=1u to=6.4u
meas tran a_lsd avg i(vam_lsd) from=1u to=6.4u
* the bias reference: IBIAS_SRC's 10 uA and RBIAS's current, both from VDDA into IBIAS
let rbias_i = (v(vdda) - v(ibias)) / 10Meg
meas tran a_rb avg rbias_i from=1u to=6.4u
let u_pix = 1e6 * a_pix
let u_bias = 1e6 * a_bias
let u_ref = 10 + 1e6 * a_rb
let u_mux = 1e6 * a_mux
let u_phm = 1e6 * a_phm
let u_gs = 1e6 * a_gs
let u_sf = 1e6 * a_sf
let u_cds = 1e6 * a_cds
let u_cin = 1e6 * a_cin
let u_cmp = 1e6 * a_cmp
let u_lsa = 1e6 * a_lsa
let u_lsd = 1e6 * a_lsd
let u_idle = 1e6 * a_idle
let u_ctia = 1e6 * a_ctia
let u_sum = u_pix + u_bias + u_ref + u_mux + u_phm + u_gs + u_sf + u_cds + u_cin + u_cmp + u_lsa + u_lsd + u_idle + u_ctia
let u_tot = -1e6 * (ia + id)
let u_diff = u_tot - u_sum
echo "idd_pixel_ua = $&u_pix"
echo "idd_bias_ua = $&u_bias"
echo "idd_bias_ref_ua = $&u_ref"
echo "idd_calmux_ua = $&u_mux"
echo "idd_phasemux_ua = $&u_phm"
echo "idd_gainstage_ua = $&u_gs"
echo "idd_sfbuf_ua = $&u_sf"
echo "idd_cds_ua = $&u_cds"
echo "idd_cmpin_ua = $&u_cin"
echo "idd_comparator_ua = $&u_cmp"
echo "idd_shifters_vdda_ua = $&u_lsa"
echo "idd_shifters_vddd_ua = $&u_lsd"
echo "idd_bus_cds_ua = $&u_idle"
echo "idd_ctia_ua = $&u_ctia"
echo "idd_blocks_sum_ua = $&u_sum"
echo "idd_total_ua = $&u_tot"
echo "idd_sum_minus_total_ua = $&u_diff"
* the sixteen-column group (cells/kowgain.spice) from these blocks: what each column adds (its
* blocks, its pixel's 10 uA into the column load, its level shifters on both supplies) and what the
* group has once (the bias block and its reference, the bus amplifier; the divider draws from VREF
* only), as the group places them. The fifteen CDS cells on this bench's bus stand in for the
* other columns' own CDS, so the group's figure counts the active column's sixteen times. The group
* bench (benches/startup.sp) measures the group's current itself (idd_group_ma).
let u_col = u_pix + u_mux + u_phm + u_gs + u_sf + u_cds + u_cin + u_cmp + u_lsa + u_lsd
let u_shared = u_bias + u_ref + u_ctia
let u_group = u_shared + 16 * u_col
echo "idd_per_column_ua = $&u_col"
echo "idd_shared_ua = $&u_shared"
echo "idd_group_ua = $&u_group"
.endc
.end
