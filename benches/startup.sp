* startup: the sixteen-column group (cells/kowgain.spice) from its supply ramp, then four readout
* rows at gain 1 (rows startup, held_lines, first_row, row_memory, out_start). What depends on the
* shared lines' sixteen loads (VBN and VBPS into sixteen column holds, VOS under sixteen feedback
* plates, the bus under sixteen CDS cells) is judged here; the benches that judge one column's
* figure keep the one-column top (cells/kowgain_one.spice).
* Each column reads its own bench pixel (cells/pixel3t.spice, 10 fF and a current on PD).
* Columns 2 to 15 are simulated without the blocks that touch no shared line in this bench's
* phases (the calibration logic at rest for the whole run): their twelve up-shifters, their
* comparator and its down-shifter (benches/column_rest.inc says why each may go; the group is
* benches/kowgain_rest.inc, generated from cells/kowgain.spice). That cuts the run's transistors
* by about a third. The read columns 1 and 16 are complete.
* Power-up, the worst starting state: VDDA, VDDD, VREF and IBIAS ramp from 0 in 1 us (tramp) and
* every phase stays low until 3 us (tph), so the gain stages and the bus amplifier first run
* open-loop to a rail and the column holds start empty and unconnected; at 3 us AZ, CLAMP,
* SAMPLE, BRST and BAZ rise and stay high (the gain stages in auto-zero, as the calibration's
* hold keeps them). (The one-column bench's other start, phases following VDDA, starts the
* loops and the holds earlier and is not run here.)
* Rows: the first starts at t1 = 11 us, the calibration's 10 us hold (rtl/kowgain_cal.sv,
* WAIT_CYCLES) after the end of the ramp; rows every 6.4 us, each as benches/row.inc times it
* (pixel reset to 2.0 us, AZ to 2.2, CLAMP to 2.4, signal 3.0-4.0, SAMPLE to 6.0), then two bus
* slots of 200 ns: column 1 (6.0-6.2 us) and column 16 (6.2-6.4 us), in rows 1, 2 and 4 only (no
* figure reads row 3's bus; the bus amplifier stays in its reset and auto-zero through it); the
* other columns' bus switches stay open (their slots would only repeat these two and cost the most
* time steps).
* Row 1 dark (the first after power-up), row 2 dark, row 3 three times full scale on every
* column (PD current 3 x 12.3 nA for 1 us: COL falls to its floor), row 4 dark.
* Figures (mV unless named; "read columns" are 1 and 16, "all columns" the sixteen):
*   t_ready_us      the last time before row 1's pixel reset ends (t1 + 1.95 us) that any gain
*                   stage's OUT or the bus amplifier's output CTAO is more than 1 mV from its value
*                   there (both in auto-zero), from t = 0 (row startup)
*   t_gainstage_us, t_ctia_us   the same for the gain stages alone and the bus amplifier alone
*   held_first_mv   the worst over all columns of |VBNH| and |VBPSH| at row 1's AZ fall less their
*                   value at row 4's AZ fall (the held lines at the first row, against final)
*   first_row_mv    the worst over the read columns of |D(row 1) - D(row 2)|, D = VREF - VOUT at the
*                   column's read instant (5 ns before its COLSEL opens)
*   row_memory_mv   the worst over the read columns of |D(row 4) - D(row 2)| (the dark row after the
*                   three-times row)
*   out_start_mv    the worst over all columns of |OUT at 2.9 us into row 1 or row 4 - OUT at 2.9 us
*                   into row 2| (each column's start level, 0.7 us after AZ's fall, as chain's
*                   out_start_v)
*   out_start_v_cK_rN, dark_rN_mv_cK   each read column's start level (rows 1 to 4) and D (rows
*                   1, 2, 4)
*   idd_group_ma, idd_per_column_ma   the group's supply current (VDDA plus VDDD) over row 2, the
*                   bias block, divider and bus amplifier included, and that over sixteen
*   vos_az_fall_v_rN  VOS at each row's AZ fall (printed)
.param tr=5n tramp=1u tph=3u t1=11u trow=6.4u isig=12.3n
.param s1={t1} s2={t1+trow} s3={t1+2*trow} s4={t1+3*trow} tend={t1+4*trow}
.include cells/pixel3t.spice
* the group with columns 2 to 15 reduced (benches/kowgain_rest.inc, generated from
* cells/kowgain.spice by kowgain/group_rest.py; benches/column_rest.inc says what is left out)
.include benches/kowgain_rest.inc
* KLU: the default sparse solver was about 10x slower at -20 C (doc/failures.md, F16)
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
* phases (VDDA level), each through 100 ohm with 5 ns edges; low until tph, see the header
VSEL SELPIX_S 0 0
RSEL SELPIX_S SELPIX_N 100
VRST RSTPIX_S 0 pwl(0 0 {s1+2u} 0 {s1+2u+tr} {vdd} {s2} {vdd} {s2+tr} 0 {s2+2u} 0 {s2+2u+tr} {vdd}
+ {s3} {vdd} {s3+tr} 0 {s3+2u} 0 {s3+2u+tr} {vdd} {s4} {vdd} {s4+tr} 0 {s4+2u} 0 {s4+2u+tr} {vdd})
RRST RSTPIX_S RSTPIX_N 100
VAZ AZ_S 0 pwl(0 0 {tph} 0 {tph+tr} {vdd} {s1+2.2u} {vdd} {s1+2.2u+tr} 0 {s2} 0 {s2+tr} {vdd}
+ {s2+2.2u} {vdd} {s2+2.2u+tr} 0 {s3} 0 {s3+tr} {vdd} {s3+2.2u} {vdd} {s3+2.2u+tr} 0
+ {s4} 0 {s4+tr} {vdd} {s4+2.2u} {vdd} {s4+2.2u+tr} 0)
RAZ AZ_S AZ 100
RG5 0 G5 100
VCLAMP CLAMP_S 0 pwl(0 0 {tph} 0 {tph+tr} {vdd} {s1+2.4u} {vdd} {s1+2.4u+tr} 0 {s2} 0 {s2+tr} {vdd}
+ {s2+2.4u} {vdd} {s2+2.4u+tr} 0 {s3} 0 {s3+tr} {vdd} {s3+2.4u} {vdd} {s3+2.4u+tr} 0
+ {s4} 0 {s4+tr} {vdd} {s4+2.4u} {vdd} {s4+2.4u+tr} 0)
RCLAMP CLAMP_S CLAMP 100
VSAMPLE SAMPLE_S 0 pwl(0 0 {tph} 0 {tph+tr} {vdd} {s1+6u} {vdd} {s1+6u+tr} 0 {s2} 0 {s2+tr} {vdd}
+ {s2+6u} {vdd} {s2+6u+tr} 0 {s3} 0 {s3+tr} {vdd} {s3+6u} {vdd} {s3+6u+tr} 0
+ {s4} 0 {s4+tr} {vdd} {s4+6u} {vdd} {s4+6u+tr} 0)
RSAMPLE SAMPLE_S SAMPLE 100
* bus slots as benches/row.inc: BRST high the first 100 ns, BAZ 110 ns, COLSEL 115-195 ns of a
* slot; between rows the bus amplifier sits in its reset and auto-zero (BRST, BAZ high)
.param tbrst=100n tbaz=110n tsel0=115n tsel1=195n
VBRST BRST_S 0 pwl(0 0 {tph} 0 {tph+tr} {vdd}
+ {s1+6u+tbrst} {vdd} {s1+6u+tbrst+tr} 0 {s1+6.2u} 0 {s1+6.2u+tr} {vdd} {s1+6.2u+tbrst} {vdd} {s1+6.2u+tbrst+tr} 0 {s2} 0 {s2+tr} {vdd}
+ {s2+6u+tbrst} {vdd} {s2+6u+tbrst+tr} 0 {s2+6.2u} 0 {s2+6.2u+tr} {vdd} {s2+6.2u+tbrst} {vdd} {s2+6.2u+tbrst+tr} 0 {s3} 0 {s3+tr} {vdd}
+ {s4+6u+tbrst} {vdd} {s4+6u+tbrst+tr} 0 {s4+6.2u} 0 {s4+6.2u+tr} {vdd} {s4+6.2u+tbrst} {vdd} {s4+6.2u+tbrst+tr} 0)
RBRST BRST_S BRST 100
VBAZ BAZ_S 0 pwl(0 0 {tph} 0 {tph+tr} {vdd}
+ {s1+6u+tbaz} {vdd} {s1+6u+tbaz+tr} 0 {s1+6.2u} 0 {s1+6.2u+tr} {vdd} {s1+6.2u+tbaz} {vdd} {s1+6.2u+tbaz+tr} 0 {s2} 0 {s2+tr} {vdd}
+ {s2+6u+tbaz} {vdd} {s2+6u+tbaz+tr} 0 {s2+6.2u} 0 {s2+6.2u+tr} {vdd} {s2+6.2u+tbaz} {vdd} {s2+6.2u+tbaz+tr} 0 {s3} 0 {s3+tr} {vdd}
+ {s4+6u+tbaz} {vdd} {s4+6u+tbaz+tr} 0 {s4+6.2u} 0 {s4+6.2u+tr} {vdd} {s4+6.2u+tbaz} {vdd} {s4+6.2u+tbaz+tr} 0)
RBAZ BAZ_S BAZ 100
* column 1's slot 6.0-6.2 us into each row, column 16's 6.2-6.4 us
VCSEL1 CSEL1_S 0 pwl(0 0 {s1+6u+tsel0} 0 {s1+6u+tsel0+tr} {vdd} {s1+6u+tsel1} {vdd} {s1+6u+tsel1+tr} 0
+ {s2+6u+tsel0} 0 {s2+6u+tsel0+tr} {vdd} {s2+6u+tsel1} {vdd} {s2+6u+tsel1+tr} 0
+ {s4+6u+tsel0} 0 {s4+6u+tsel0+tr} {vdd} {s4+6u+tsel1} {vdd} {s4+6u+tsel1+tr} 0)
RCSEL1 CSEL1_S COLSEL1 100
VCSEL16 CSEL16_S 0 pwl(0 0 {s1+6.2u+tsel0} 0 {s1+6.2u+tsel0+tr} {vdd} {s1+6.2u+tsel1} {vdd} {s1+6.2u+tsel1+tr} 0
+ {s2+6.2u+tsel0} 0 {s2+6.2u+tsel0+tr} {vdd} {s2+6.2u+tsel1} {vdd} {s2+6.2u+tsel1+tr} 0
+ {s4+6.2u+tsel0} 0 {s4+6.2u+tsel0+tr} {vdd} {s4+6.2u+tsel1} {vdd} {s4+6.2u+tsel1+tr} 0)
RCSEL16 CSEL16_S COLSEL16 100
* the other columns' bus switches held open (one bench line through 100 ohm)
RCSOFF 0 COLSEL_OFF 100
* the photodiode current of every column's pixel: row 3 only, three times the gain-1 full scale
* (12.3 nA for 1 us: about 0.8 V on COL)
.param i3={3*isig}
XPIX1 COL1 RSTPIX_N SELPIX_N PD1 VDDA 0 pixel3t
CPD1 PD1 0 10f
IPD1 PD1 0 pwl(0 0 {s3+3u} 0 {s3+3u+tr} {i3} {s3+4u} {i3} {s3+4u+tr} 0)
XPIX2 COL2 RSTPIX_N SELPIX_N PD2 VDDA 0 pixel3t
CPD2 PD2 0 10f
IPD2 PD2 0 pwl(0 0 {s3+3u} 0 {s3+3u+tr} {i3} {s3+4u} {i3} {s3+4u+tr} 0)
XPIX3 COL3 RSTPIX_N SELPIX_N PD3 VDDA 0 pixel3t
CPD3 PD3 0 10f
IPD3 PD3 0 pwl(0 0 {s3+3u} 0 {s3+3u+tr} {i3} {s3+4u} {i3} {s3+4u+tr} 0)
XPIX4 COL4 RSTPIX_N SELPIX_N PD4 VDDA 0 pixel3t
CPD4 PD4 0 10f
IPD4 PD4 0 pwl(0 0 {s3+3u} 0 {s3+3u+tr} {i3} {s3+4u} {i3} {s3+4u+tr} 0)
XPIX5 COL5 RSTPIX_N SELPIX_N PD5 VDDA 0 pixel3t
CPD5 PD5 0 10f
IPD5 PD5 0 pwl(0 0 {s3+3u} 0 {s3+3u+tr} {i3} {s3+4u} {i3} {s3+4u+tr} 0)
XPIX6 COL6 RSTPIX_N SELPIX_N PD6 VDDA 0 pixel3t
CPD6 PD6 0 10f
IPD6 PD6 0 pwl(0 0 {s3+3u} 0 {s3+3u+tr} {i3} {s3+4u} {i3} {s3+4u+tr} 0)
XPIX7 COL7 RSTPIX_N SELPIX_N PD7 VDDA 0 pixel3t
CPD7 PD7 0 10f
IPD7 PD7 0 pwl(0 0 {s3+3u} 0 {s3+3u+tr} {i3} {s3+4u} {i3} {s3+4u+tr} 0)
XPIX8 COL8 RSTPIX_N SELPIX_N PD8 VDDA 0 pixel3t
CPD8 PD8 0 10f
IPD8 PD8 0 pwl(0 0 {s3+3u} 0 {s3+3u+tr} {i3} {s3+4u} {i3} {s3+4u+tr} 0)
XPIX9 COL9 RSTPIX_N SELPIX_N PD9 VDDA 0 pixel3t
CPD9 PD9 0 10f
IPD9 PD9 0 pwl(0 0 {s3+3u} 0 {s3+3u+tr} {i3} {s3+4u} {i3} {s3+4u+tr} 0)
XPIX10 COL10 RSTPIX_N SELPIX_N PD10 VDDA 0 pixel3t
CPD10 PD10 0 10f
IPD10 PD10 0 pwl(0 0 {s3+3u} 0 {s3+3u+tr} {i3} {s3+4u} {i3} {s3+4u+tr} 0)
XPIX11 COL11 RSTPIX_N SELPIX_N PD11 VDDA 0 pixel3t
CPD11 PD11 0 10f
IPD11 PD11 0 pwl(0 0 {s3+3u} 0 {s3+3u+tr} {i3} {s3+4u} {i3} {s3+4u+tr} 0)
XPIX12 COL12 RSTPIX_N SELPIX_N PD12 VDDA 0 pixel3t
CPD12 PD12 0 10f
IPD12 PD12 0 pwl(0 0 {s3+3u} 0 {s3+3u+tr} {i3} {s3+4u} {i3} {s3+4u+tr} 0)
XPIX13 COL13 RSTPIX_N SELPIX_N PD13 VDDA 0 pixel3t
CPD13 PD13 0 10f
IPD13 PD13 0 pwl(0 0 {s3+3u} 0 {s3+3u+tr} {i3} {s3+4u} {i3} {s3+4u+tr} 0)
XPIX14 COL14 RSTPIX_N SELPIX_N PD14 VDDA 0 pixel3t
CPD14 PD14 0 10f
IPD14 PD14 0 pwl(0 0 {s3+3u} 0 {s3+3u+tr} {i3} {s3+4u} {i3} {s3+4u+tr} 0)
XPIX15 COL15 RSTPIX_N SELPIX_N PD15 VDDA 0 pixel3t
CPD15 PD15 0 10f
IPD15 PD15 0 pwl(0 0 {s3+3u} 0 {s3+3u+tr} {i3} {s3+4u} {i3} {s3+4u+tr} 0)
XPIX16 COL16 RSTPIX_N SELPIX_N PD16 VDDA 0 pixel3t
CPD16 PD16 0 10f
IPD16 PD16 0 pwl(0 0 {s3+3u} 0 {s3+3u+tr} {i3} {s3+4u} {i3} {s3+4u+tr} 0)
* the logic side at rest (benches/logic_at_rest.inc: trim at mid-code 16 on every column,
* calibration off, CRST high); column 1's decision on its CMP_L load there, column 16's on its own;
* columns 2 to 15 have no down-shifter here (benches/column_rest.inc): their CMP_L pins grounded
.include benches/logic_at_rest.inc
CCMP16 CMP16_L 0 5f
XDUT IBIAS VREF AZ G5 CLAMP SAMPLE BRST BAZ VOUT
+ CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L VDDD VDDA 0
+ COL1 COLSEL1 T4_L T3_L T2_L T1_L T0_L CMP_L
+ COL2 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L 0
+ COL3 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L 0
+ COL4 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L 0
+ COL5 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L 0
+ COL6 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L 0
+ COL7 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L 0
+ COL8 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L 0
+ COL9 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L 0
+ COL10 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L 0
+ COL11 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L 0
+ COL12 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L 0
+ COL13 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L 0
+ COL14 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L 0
+ COL15 COLSEL_OFF T4_L T3_L T2_L T1_L T0_L 0
+ COL16 COLSEL16 T4_L T3_L T2_L T1_L T0_L CMP16_L kowgain_rest
* VOUT's next stage: the sampling input of a column ADC, estimated 1 pF
CVOUT VOUT 0 1p
.save i(vdda_src) i(vddd_src)
.save v(vout) v(vref) v(xdut.ctao) v(xdut.vos) v(xdut.xc1.out) v(xdut.xc1.vbnh) v(xdut.xc1.vbpsh) v(xdut.xc2.out)
.save v(xdut.xc2.vbnh) v(xdut.xc2.vbpsh) v(xdut.xc3.out) v(xdut.xc3.vbnh) v(xdut.xc3.vbpsh) v(xdut.xc4.out) v(xdut.xc4.vbnh) v(xdut.xc4.vbpsh)
.save v(xdut.xc5.out) v(xdut.xc5.vbnh) v(xdut.xc5.vbpsh) v(xdut.xc6.out) v(xdut.xc6.vbnh) v(xdut.xc6.vbpsh) v(xdut.xc7.out) v(xdut.xc7.vbnh)
.save v(xdut.xc7.vbpsh) v(xdut.xc8.out) v(xdut.xc8.vbnh) v(xdut.xc8.vbpsh) v(xdut.xc9.out) v(xdut.xc9.vbnh) v(xdut.xc9.vbpsh) v(xdut.xc10.out)
.save v(xdut.xc10.vbnh) v(xdut.xc10.vbpsh) v(xdut.xc11.out) v(xdut.xc11.vbnh) v(xdut.xc11.vbpsh) v(xdut.xc12.out) v(xdut.xc12.vbnh) v(xdut.xc12.vbpsh)
.save v(xdut.xc13.out) v(xdut.xc13.vbnh) v(xdut.xc13.vbpsh) v(xdut.xc14.out) v(xdut.xc14.vbnh) v(xdut.xc14.vbpsh) v(xdut.xc15.out) v(xdut.xc15.vbnh)
.save v(xdut.xc15.vbpsh) v(xdut.xc16.out) v(xdut.xc16.vbnh) v(xdut.xc16.vbpsh)

.control
set num_threads=1
* the times below follow the .param line: t1 = 11 us, trow = 6.4 us; rows start at 11, 17.4,
* 23.8 and 30.2 us and the run ends with column 16's slot in row 4 (tend 36.6 us)
* 10 ns step limit: the figures here are differences between rows of one run (and the held lines
* and start levels against the fourth row), which a step's error shifts alike. Side by side at
* tt (scratch copies of `signoff sim signoff/kowgain.toml startup --corner tt` on 11ab06f, 4 ns
* against 10 ns): t_ready_us 3.7336 / 3.7322, out_start_mv 0.0085 / 0.0053, first_row_mv
* 0.002 / 0.001, row_memory_mv 0.002 / 0.000, held_first_mv 0.0005 / 0.0005; the absolute dark
* level D moved 0.1 mV (3.556 / 3.652 mV, column 1), which no row here judges; CPU 23 / 12.6
* minutes. (The one-column benches keep 4 ns: their rows are absolute levels, doc/failures.md F63.)
tran 10n 36.6u
* power-up: every gain stage's OUT and the bus amplifier's CTAO against their values at
* t1 + 1.95 us (12.95 us), in auto-zero
let tgs = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran oref find v(xdut.xc{$k}.out) at=12.95u
  let outside = (abs(v(xdut.xc{$k}.out) - oref) gt 1m) * (time lt 12.95e-6) * time
  let tl = vecmax(outside)
  if tl > tgs
    let tgs = tl
  end
end
meas tran cref find v(xdut.ctao) at=12.95u
let outside = (abs(v(xdut.ctao) - cref) gt 1m) * (time lt 12.95e-6) * time
let tct = vecmax(outside)
let t_gs = 1e6 * tgs
let t_ct = 1e6 * tct
let t_ready = max(t_gs, t_ct)
echo "t_gainstage_us = $&t_gs"
echo "t_ctia_us = $&t_ct"
echo "t_ready_us = $&t_ready"
* held lines at row 1's AZ fall (13.2 us) against row 4's (32.4 us); start levels at 2.9 us into
* rows 1, 2 and 4 (13.9, 20.3, 33.1 us)
let heldw = 0
let startw = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran n1 find v(xdut.xc{$k}.vbnh) at=13.19u
  meas tran n4 find v(xdut.xc{$k}.vbnh) at=32.39u
  meas tran p1 find v(xdut.xc{$k}.vbpsh) at=13.19u
  meas tran p4 find v(xdut.xc{$k}.vbpsh) at=32.39u
  let dh = 1000 * max(abs(n1 - n4), abs(p1 - p4))
  if dh > heldw
    let heldw = dh
  end
  meas tran o1 find v(xdut.xc{$k}.out) at=13.9u
  meas tran o2 find v(xdut.xc{$k}.out) at=20.3u
  meas tran o3 find v(xdut.xc{$k}.out) at=26.7u
  meas tran o4 find v(xdut.xc{$k}.out) at=33.1u
  let ds = 1000 * max(abs(o1 - o2), abs(o4 - o2))
  if ds > startw
    let startw = ds
  end
  if $k = 1
    echo "out_start_v_c1_r1 = $&o1"
    echo "out_start_v_c1_r2 = $&o2"
    echo "out_start_v_c1_r3 = $&o3"
    echo "out_start_v_c1_r4 = $&o4"
  end
  if $k = 16
    echo "out_start_v_c16_r1 = $&o1"
    echo "out_start_v_c16_r2 = $&o2"
    echo "out_start_v_c16_r3 = $&o3"
    echo "out_start_v_c16_r4 = $&o4"
  end
end
echo "held_first_mv = $&heldw"
echo "out_start_mv = $&startw"
* VOS at each row's AZ fall
meas tran vos1 find v(xdut.vos) at=13.19u
meas tran vos2 find v(xdut.vos) at=19.59u
meas tran vos3 find v(xdut.vos) at=25.99u
meas tran vos4 find v(xdut.vos) at=32.39u
echo "vos_az_fall_v_r1 = $&vos1"
echo "vos_az_fall_v_r2 = $&vos2"
echo "vos_az_fall_v_r3 = $&vos3"
echo "vos_az_fall_v_r4 = $&vos4"
* D = VREF - VOUT at each read column's read instant: column 1 at 6.19 us into the row, column 16
* at 6.39 us
let firstw = 0
let memw = 0
foreach c 1 16
  if $c = 1
    set ta = ( 17.19u 23.59u 0 36.39u )
  else
    set ta = ( 17.39u 23.79u 0 36.59u )
  end
  meas tran va1 find v(vout) at=$ta[1]
  meas tran ra1 find v(vref) at=$ta[1]
  meas tran va2 find v(vout) at=$ta[2]
  meas tran ra2 find v(vref) at=$ta[2]
  meas tran va4 find v(vout) at=$ta[4]
  meas tran ra4 find v(vref) at=$ta[4]
  let d1 = 1000 * (ra1 - va1)
  let d2 = 1000 * (ra2 - va2)
  let d4 = 1000 * (ra4 - va4)
  echo "dark_r1_mv_c$c = $&d1"
  echo "dark_r2_mv_c$c = $&d2"
  echo "dark_r4_mv_c$c = $&d4"
  let f = abs(d1 - d2)
  let m = abs(d4 - d2)
  if f > firstw
    let firstw = f
  end
  if m > memw
    let memw = m
  end
end
echo "first_row_mv = $&firstw"
echo "row_memory_mv = $&memw"
* the group's supply current over row 2 (17.4 to 23.8 us), both supplies
meas tran ia2 avg i(vdda_src) from=17.4u to=23.8u
meas tran id2 avg i(vddd_src) from=17.4u to=23.8u
let igrp = -1000 * (ia2 + id2)
let icol = igrp / 16
echo "idd_group_ma = $&igrp"
echo "idd_per_column_ma = $&icol"
.endc
.end
