stab_ctia: loop gain of the bus amplifier (ctia) by the Tian method, auto-zero and charge transfer
* Two copies of the ctia, each with its loaded bus, one per mode, each with a Tian probe at its
* LBO/LBI break (LBO: the second stage's drain; LBI: what the output and auto-zero switches see):
*   az:   BRST and BAZ high, COLSEL low: the amplifier closes onto INM at beta 1, CA hangs on the
*         reset bus (the heaviest load on the amplifier).
*   xfer: BRST and BAZ low, COLSEL high: CO feedback, the selected CS (2 pF) on BUS through its
*         transmission gate, 15 idle columns' gates off on BUS, 0.5 pF bus wire, 1 pF on VOUT.
* Two AC runs (voltage injection, then current injection) serve both copies; T from Tian's formula.
* The transfer mode has no DC feedback (CO and CA block it), so two 1 Gohm resistors set its
* operating point only: LBI to INM (the auto-zero point) and BUS to VREF. At the loop's unity-gain
* frequency they are 1e5 times the impedance of CA and CO; they are bench fixtures, not IP.
* Slew (design review C5), in the transfer configuration: a third copy, after its auto-zero (BAZ
* and BRST low by 335 ns, so the output drives VOUT and CO, and CA hangs on the floating loaded
* bus), has its VREF stepped 0.3 V down at 400 ns (1 ns edge, 100 ohm). The pair is fully steered
* (0.3 V against a pair overdrive near 0.18 V) and VOUT falls about 0.47 V (the step times
* 1 + C_bus/CO): slew_vus is 60 % of that fall over its 20 % to 80 % time, the falling direction
* of a column's transfer. A first version slewed the auto-zero loop at beta 1 (0.8 V step):
* 48 to 62 V/us over the corners; in the transfer configuration, with CO, the bus and the output
* switch on the output, the fall is slower (21 to 29 V/us, design review B4).
* Prints: pm_deg (worst), pm_az_deg, pm_xfer_deg, ugf_az_mhz, ugf_xfer_mhz, a0_db (auto-zero loop
* at 10 Hz, beta 1: the open-loop gain), gm1_ms (input device gm at the auto-zero operating point,
* review R4), idd_ua (ctia supply current at the auto-zero operating point), slew_vus.

.include cells/ctia.spice

* a column's bus switch: transmission gate 4u/8u with its own inverter, as the cds cell draws it
.subckt stab_ctia_tg S BUS SEL VDDA VSS
XN  S    SEL  BUS VSS  sg13_hv_nmos w=4u l=0.45u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XP  S    seln BUS VDDA sg13_hv_pmos w=8u l=0.4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XIP seln SEL  VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XIN seln SEL  VSS  VSS  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends stab_ctia_tg

* the bus: selected column (CS 2 pF MIM, bottom plate on VSS; precharge gate from PCH), 15 idle
* columns (gates held off, their far side on IDLE), 0.5 pF estimated bus wire
.subckt stab_ctia_bus BUS COLSEL PRE PCH IDLE VDDA VSS
XCS  s0 VSS cap_cmim w=36.4u l=36.4u
XT0  s0 BUS COLSEL VDDA VSS stab_ctia_tg
XP0  s0 PCH PRE VDDA VSS stab_ctia_tg
XT1  IDLE BUS VSS VDDA VSS stab_ctia_tg
XT2  IDLE BUS VSS VDDA VSS stab_ctia_tg
XT3  IDLE BUS VSS VDDA VSS stab_ctia_tg
XT4  IDLE BUS VSS VDDA VSS stab_ctia_tg
XT5  IDLE BUS VSS VDDA VSS stab_ctia_tg
XT6  IDLE BUS VSS VDDA VSS stab_ctia_tg
XT7  IDLE BUS VSS VDDA VSS stab_ctia_tg
XT8  IDLE BUS VSS VDDA VSS stab_ctia_tg
XT9  IDLE BUS VSS VDDA VSS stab_ctia_tg
XT10 IDLE BUS VSS VDDA VSS stab_ctia_tg
XT11 IDLE BUS VSS VDDA VSS stab_ctia_tg
XT12 IDLE BUS VSS VDDA VSS stab_ctia_tg
XT13 IDLE BUS VSS VDDA VSS stab_ctia_tg
XT14 IDLE BUS VSS VDDA VSS stab_ctia_tg
XT15 IDLE BUS VSS VDDA VSS stab_ctia_tg
* estimated wire load until drawn: the horizontal bus
cw_bus BUS VSS 0.5p
.ends stab_ctia_bus

* supplies: each copy has its own VDDA source (idd_ua is the auto-zero copy's)
VDDAZ vdd_az 0 {vdd}
VDDXF vdd_xf 0 {vdd}
VDDBUS vdd_bus 0 {vdd}
VDDSL vdd_sl 0 pwl(0 0 200n {vdd})

* bias: the bench's 10 uA with 10 Mohm parallel into a kit NMOS mirror, one output per copy
IBIAS 0 nbias 10u
RBIAS nbias 0 10Meg
XMBD nbias nbias 0 0 sg13_hv_nmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMBA ibct_az nbias 0 0 sg13_hv_nmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMBX ibct_xf nbias 0 0 sg13_hv_nmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMBS ibct_sl nbias 0 0 sg13_hv_nmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u

* ---- auto-zero copy: BRST, BAZ at VDDA; COLSEL low; CS held on its precharge ----
VREFA vrefa_s 0 1.2
RREFA vrefa_s vref_az 100
VBRSTA brsta_s 0 {vdd}
RBRSTA brsta_s brst_az 100
VBAZA baza_s 0 {vdd}
RBAZA baza_s baz_az 100
VSELA sela_s 0 0
RSELA sela_s sel_az 100
VPREA prea_s 0 {vdd}
RPREA prea_s pre_az 100
VPCHA pcha_s 0 1.6
RPCHA pcha_s pch_az 100
XCTAZ bus_az vout_az lbo_az lbi_az brst_az baz_az vref_az ibct_az vdd_az 0 ctia
XBUSA bus_az sel_az pre_az pch_az vref_az vdd_bus 0 stab_ctia_bus
* estimated wire load until drawn: the next stage's sampling input on VOUT
cw_vout_az vout_az 0 1p
VPRBA lbo_az lbi_az dc 0 ac 0
IPRBA 0 lbo_az dc 0 ac 0

* ---- transfer copy: BRST, BAZ low; COLSEL at VDDA; precharge gate off ----
VREFX vrefx_s 0 1.2
RREFX vrefx_s vref_xf 100
VBRSTX brstx_s 0 0
RBRSTX brstx_s brst_xf 100
VBAZX bazx_s 0 0
RBAZX bazx_s baz_xf 100
VSELX selx_s 0 {vdd}
RSELX selx_s sel_xf 100
VPREX prex_s 0 0
RPREX prex_s pre_xf 100
VPCHX pchx_s 0 1.6
RPCHX pchx_s pch_xf 100
XCTXF bus_xf vout_xf lbo_xf lbi_xf brst_xf baz_xf vref_xf ibct_xf vdd_xf 0 ctia
XBUSX bus_xf sel_xf pre_xf pch_xf vref_xf vdd_bus 0 stab_ctia_bus
* estimated wire load until drawn: the next stage's sampling input on VOUT
cw_vout_xf vout_xf 0 1p
VPRBX lbo_xf lbi_xf dc 0 ac 0
IPRBX 0 lbo_xf dc 0 ac 0

* ---- slew copy: its supply, VREF and phases ramp up from 0 over 200 ns (so the deck's operating
* point sees it off); auto-zero with the bus reset until 320 ns (BRST) and 330 ns (BAZ), then the
* transfer configuration with no column selected; VREF stepped 0.3 V down at 400 ns ----
VREFS vrefs_s 0 pwl(0 0 200n 1.2 400n 1.2 401n 0.9)
RREFS vrefs_s vref_sl 100
VBRSTS brsts_s 0 pwl(0 0 200n {vdd} 320n {vdd} 325n 0)
RBRSTS brsts_s brst_sl 100
VBAZS bazs_s 0 pwl(0 0 200n {vdd} 330n {vdd} 335n 0)
RBAZS bazs_s baz_sl 100
RSELS 0 sel_sl 100
RPRES 0 pre_sl 100
VPCHS pchs_s 0 pwl(0 0 200n 1.2)
RPCHS pchs_s pch_sl 100
XCTSL bus_sl vout_sl lbo_sl lbo_sl brst_sl baz_sl vref_sl ibct_sl vdd_sl 0 ctia
XBUSS bus_sl sel_sl pre_sl pch_sl vref_sl vdd_sl 0 stab_ctia_bus
* estimated wire load until drawn: the next stage's sampling input on VOUT
cw_vout_sl vout_sl 0 1p

* operating point only (see the header)
RDCINM lbi_xf xctxf.inm 1G
RDCBUS bus_xf vref_xf 1G

.save lbo_az lbo_xf i(VPRBA) i(VPRBX) i(VDDAZ) vout_sl
.save @n.xctaz.xm1.nsg13_hv_pmos[gm]

.control
set num_threads=1
op
let gm1_ms = @n.xctaz.xm1.nsg13_hv_pmos[gm] * 1e3
let idd_ua = -i(VDDAZ) * 1e6
echo "gm1_ms = $&gm1_ms"
echo "idd_ua = $&idd_ua"
* run 1: voltage injection in both probes
alter VPRBA acmag=1
alter VPRBX acmag=1
alter IPRBA acmag=0
alter IPRBX acmag=0
ac dec 20 10 1G
set pv = $curplot
* run 2: current injection
alter VPRBA acmag=0
alter VPRBX acmag=0
alter IPRBA acmag=1
alter IPRBX acmag=1
ac dec 20 10 1G
* Tian: T = -1 / (1 - 1 / (2 (Iv Vi - Vv Ii) + Vv + Ii)), V at the probe's LBO side
let t_az = -1/(1-1/(2*({$pv}.i(VPRBA)*v(lbo_az)-{$pv}.v(lbo_az)*i(VPRBA))+{$pv}.v(lbo_az)+i(VPRBA)))
let t_xf = -1/(1-1/(2*({$pv}.i(VPRBX)*v(lbo_xf)-{$pv}.v(lbo_xf)*i(VPRBX))+{$pv}.v(lbo_xf)+i(VPRBX)))
let tdb_az = db(t_az)
let tdb_xf = db(t_xf)
let tph_az = 180/pi*cph(t_az)
let tph_xf = 180/pi*cph(t_xf)
meas ac ugf_az when tdb_az=0 fall=1
meas ac ph_az find tph_az at=ugf_az
meas ac ugf_xf when tdb_xf=0 fall=1
meas ac ph_xf find tph_xf at=ugf_xf
meas ac a0_az find tdb_az at=10
let pm_az_deg = 180 + ph_az
let pm_xfer_deg = 180 + ph_xf
let pm_deg = min(pm_az_deg, pm_xfer_deg)
let ugf_az_mhz = ugf_az / 1e6
let ugf_xfer_mhz = ugf_xf / 1e6
let a0_db = a0_az
echo "pm_deg = $&pm_deg"
echo "pm_az_deg = $&pm_az_deg"
echo "pm_xfer_deg = $&pm_xfer_deg"
echo "ugf_az_mhz = $&ugf_az_mhz"
echo "ugf_xfer_mhz = $&ugf_xfer_mhz"
echo "a0_db = $&a0_db"
* slew copy: VOUT's fall after the VREF step, 20 % to 80 %
tran 0.1n 600n
meas tran vs_a find v(vout_sl) at=399n
meas tran vs_b find v(vout_sl) at=595n
let vf_20 = vs_a - 0.2 * (vs_a - vs_b)
let vf_80 = vs_a - 0.8 * (vs_a - vs_b)
meas tran tf_20 when v(vout_sl)=vf_20 fall=1 from=400n
meas tran tf_80 when v(vout_sl)=vf_80 fall=1 from=400n
let step_v = vs_a - vs_b
let slew_vus = 0.6 * step_v / (tf_80 - tf_20) / 1e6
echo "slew_step_v = $&step_v"
echo "slew_vus = $&slew_vus"
.endc
.end
