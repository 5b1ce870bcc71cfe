* noise: input-referred noise of the Kowgain chain at gain 5 (row noise_g5) and gain 1 (feeds
* the model's dynamic range), an ESTIMATE: ngspice has no periodic noise analysis and its
* devices are silent in transient, so the clocked chain is estimated from .noise runs at the
* operating point of each phase in which a capacitor takes its sample, with that phase's switch
* closed. Every run lists each device's own noise at the sampled quantity (ngspice's per-device
* contributions), so each block's term is its own devices through its own transfer; nothing is
* obtained by subtracting one total from another. The post script kowgain.measure noise groups
* the devices into terms, refers them to the column line, prints every term and sums them.
* Photodiode reset noise is excluded (specification row 3): PD is held by a bench DC source.
*
* Phases (each .noise from 10 kHz to 1 GHz; below 10 kHz CDS over the 3.6 us from the clamp's
* release to SAMPLE rejects the noise, above it the two samples are counted as uncorrelated, which
* overstates flicker noise between 10 and about 100 kHz):
*   P1 clamp release (2.4 us), gain mode, CLAMP and SAMPLE closed. What CLAMP leaves behind is the
*      charge Q of the floating node X + S: after the release S = Q/Ctot + k v(SFO), k = CC/Ctot,
*      Q/Ctot = k v(X) + (1 - k) v(S) - k v(SFO) (X's own few fF of parasitics neglected, 0.3 %
*      of Ctot). .noise at a bench probe node PRB of that sum (three sensing VCVS, a measurement
*      element that loads no node of the IP), k = v(X)/v(SFO) measured in P2. Noise that the
*      sample gate moves between X and S leaves Q alone, as it should.
*      Each front-end device counts here through the clamp's low-pass; the active column's cds
*      devices give the clamp's kT/C.
*   P2 SAMPLE falls (6.0 us), gain mode, CLAMP open, SAMPLE closed: .noise across CS, v(S).
*      Front-end devices a second time; the active cds devices give the sample's kT/C.
*   P3 end of the bus amplifier's auto-zero, BRST and BAZ closed: .noise across CA, v(INM, BUS),
*      the amplifier's own integrated noise, its switches and the bus reset. In transfer the held
*      voltage reaches VOUT times the noise gain NG = (CO + C_bus + CS)/CO.
*   P4 charge transfer, BRST and BAZ open, COLSEL closed: .noise at VOUT (with its 1 pF next stage).
*   CO reset: kT (CO + C_bus)/CO^2 at VOUT, the charge that the bus reset leaves (kT on CO + C_bus)
*      and that the transfer puts on CO. C_bus is measured: NG from an AC run of VREF to VOUT in
*      transfer (INM follows VREF, so VOUT moves NG times), C_bus = CO (NG - 1) - CS, with CO and CS
*      the MIM elements' capacitance at the corner. This term and P3 both hold the bus reset
*      switch's noise (it is in CA's held voltage too): the sum counts it twice, on the high side.
* Referral to COL: the LF gain COL -> S in P2 (G_s), and S -> VOUT = CS/CO for VOUT quantities.
* Row-correlated part (design review D2; rows row_noise_g1, row_noise_g5): the post script also
* sums, apart from the rest, the devices of what all columns of a row share (the bias block, the
* divider, the IBIAS and VREF sources) in every phase with the same referrals: vin_row_g*_uv,
* vin_rest_g*_uv, row_ratio_g* = row / rest, and the row part's split into the clamp and sample
* phases (vin_row_front_*, the same instant in every column) and the bus phases (vin_row_bus_*,
* each column's own slot). The column's own bias cell (colbias) counts in the bias term, not in
* the row part.
* kT is measured in the same run from a bench RC (1 kohm, 1 pF: its total noise is kT/1 pF).
* Files for the post script (run folder): noise_meta.txt (gains, k, NG, capacitances, kT) and
* noise_p1_g5.raw, noise_p2_g5.raw, noise_p1_g1.raw, noise_p2_g1.raw, noise_p3.raw,
* noise_p4.raw (ngspice ASCII raw of each integrated-noise plot, one value per device source).
* Bench fixtures, named RFX* (excluded from the sum; the post script prints their share):
*   RFXG: the gain-mode DC path of G (stab_gs method): 10 Gohm from G to OUT through a DC source
*   VSH of V(G) - V(VOS) from the AZ operating point, so OUT sits at VOS as after AZ. 10 Gohm, not
*   100: with the drawn gain stage's 135 MIM units on G the gain-1 operating point failed at tt
*   with 100 Gohm (gmin and source stepping, then the transient op; doc/failures.md); its corner
*   with the 5 pF on G is about 3 Hz.
*   RFXBN, RFXBP: the held bias lines of the column (cells/colbias.spice: VBNH, VBPSH), which
*   only their hold capacitors hold once AZ is low: 100 Gohm from each to a DC source (VFXBN,
*   VFXBP) set to the level that the node tracked in the AZ operating point, as the part holds it
*   (corners under 1 Hz with the 2 and 3 pF hold capacitors). In every phase below the hold is
*   open, so the bias block reaches the column only through VBNC (the load's cascode gate).
*   RFXS*: 1 Gohm from each column's S to VREF, and RFXINM 1 Gohm from the amplifier output to
*   INM: DC paths of the nodes that only capacitors hold in P2 to P4 (corners 20 to 80 Hz, over 100x
*   below the lowest frequency used).
* KLU breaks .noise: this deck keeps the default solver.
.param g5on=1
.include cells/pixel3t.spice
VDDA_SRC VDDA 0 {vdd}
VDDD_SRC VDDD 0 {vddd}
IBIAS_SRC VDDA IBIAS 10u
RBIAS VDDA IBIAS 10Meg
VREF_SRC VREF_S 0 dc 1.2 ac 0
RREF VREF_S VREF 100
* photodiode node held (reset noise excluded); AC input for the COL -> S gain
VPD PD 0 dc {vdd-0.3} ac 1
* phases as DC levels through 100 ohm, altered per phase in .control
VSEL SELPIX_S 0 0
RSEL SELPIX_S SELPIX_N 100
VRST RSTPIX_S 0 {vdd}
RRST RSTPIX_S RSTPIX_N 100
VAZ AZ_S 0 {vdd}
RAZ AZ_S AZ 100
VG5 G5_S 0 {g5on*vdd}
RG5 G5_S G5 100
VCLAMP CLAMP_S 0 {vdd}
RCLAMP CLAMP_S CLAMP 100
VSAMPLE SAMPLE_S 0 {vdd}
RSAMPLE SAMPLE_S SAMPLE 100
VBRST BRST_S 0 {vdd}
RBRST BRST_S BRST 100
RBAZ BRST_S BAZ 100
VCSEL CSEL_S 0 0
RCSEL CSEL_S COLSEL 100
RPSEL 0 PREV_COLSEL 100
VPREV PREV_S 0 1.5
RPREV PREV_S PREV_IN 1k
XPIX COL RSTPIX_N SELPIX_N PD VDDA 0 pixel3t
* the IP, its logic side at rest, and its output load
.include benches/ip_at_rest.inc
* gain-mode DC path of G (bench fixture, see header)
RFXG xdut.xcol.xgs.g GDC 1e10
VSH GDC xdut.xcol.out 0
* DC paths of the column's held bias lines (bench fixtures, see header; set in .control)
RFXBN xdut.xcol.vbnh VBNHDC 1e11
VFXBN VBNHDC 0 0
RFXBP xdut.xcol.vbpsh VBPSHDC 1e11
VFXBP VBPSHDC 0 0
* DC paths of S (every column) and INM (bench fixtures, see header)
RFXS0 xdut.xcol.xcds.s VREF 1e9
RFXSP xdut.xprev.s VREF 1e9
RFXS1 xdut.xidl1.s VREF 1e9
RFXS2 xdut.xidl2.s VREF 1e9
RFXS3 xdut.xidl3.s VREF 1e9
RFXS4 xdut.xidl4.s VREF 1e9
RFXS5 xdut.xidl5.s VREF 1e9
RFXS6 xdut.xidl6.s VREF 1e9
RFXS7 xdut.xidl7.s VREF 1e9
RFXS8 xdut.xidl8.s VREF 1e9
RFXS9 xdut.xidl9.s VREF 1e9
RFXS10 xdut.xidl10.s VREF 1e9
RFXS11 xdut.xidl11.s VREF 1e9
RFXS12 xdut.xidl12.s VREF 1e9
RFXS13 xdut.xidl13.s VREF 1e9
RFXS14 xdut.xidl14.s VREF 1e9
RFXINM xdut.ctao xdut.xctia.inm 1e9
* Newton's start for every operating point below: the bus amplifier's output, its inverting input
* and VOUT at VREF, where they sit in every phase of this deck (reset in P1 to P3; the follower of
* VREF through RFXINM in P4). A starting guess only, released before the solution (.nodeset). From
* ngspice's own start Newton can miss this point: P4's loop is closed only through RFXINM's
* 1 Gohm (doc/failures.md F76).
.nodeset v(vout)=1.2 v(xdut.ctao)=1.2 v(xdut.xctia.inm)=1.2
* P1 probe: PRB = k v(X) + (1 - k) v(S) - k v(SFO) (bench measurement, senses only; k set in
* .control)
EPX PRBX 0 xdut.xcol.xcds.x 0 0.75
EPS PRBS PRBX xdut.xcol.xcds.s 0 0.25
EPF PRB PRBS xdut.xcol.sfo 0 -0.75
* kT reference: 1 kohm and 1 pF (bench fixture)
VKT KTIN 0 dc 0 ac 1
RFXKT KTIN KT 1k
CKT KT 0 1p
.control
set num_threads=1
set filetype=ascii
set mf = noise_meta.txt
op
let vddn = v(vdda)
set vddv = "$&vddn"
noise v(kt) VKT dec 20 1k 10g
let ktn = onoise_total
echo "kt_rms_1p $&ktn" > $mf
* capacitances of the MIM elements at this corner
let c_co = @c.xdut.xctia.xco.c1[capacitance]
let c_cs = @c.xdut.xcol.xcds.xcs.c1[capacitance]
let c_ca = @c.xdut.xctia.xca.c1[capacitance]
let c_cc = @c.xdut.xcol.xcds.xcc.c1[capacitance]
echo "co $&c_co" >> $mf
echo "cs $&c_cs" >> $mf
echo "ca $&c_ca" >> $mf
echo "cc $&c_cc" >> $mf
foreach g 5 1
  if $g = 1
    alter VG5 dc=0
  end
  * AZ operating point, then the gain mode after AZ (OUT at VOS)
  alter VCLAMP dc=$vddv
  alter VAZ dc=$vddv
  alter VSH dc=0
  op
  let vsh = v(xdut.xcol.xgs.g) - v(xdut.vos)
  set vshv = "$&vsh"
  * the column's bias lines as tracked during AZ, then held (fixtures VFXBN, VFXBP)
  let vbnh = v(xdut.xcol.vbnh)
  let vbpsh = v(xdut.xcol.vbpsh)
  set vbnhv = "$&vbnh"
  set vbpshv = "$&vbpsh"
  echo "vbnh_held_v_g$g = $&vbnh"
  echo "vbpsh_held_v_g$g = $&vbpsh"
  alter VAZ dc=0
  alter VSH dc=$vshv
  alter VFXBN dc=$vbnhv
  alter VFXBP dc=$vbpshv
  * ---- P2: SAMPLE closed, CLAMP open ----
  alter VCLAMP dc=0
  op
  let vout_gm = v(xdut.xcol.out)
  echo "out_gain_mode_v_g$g = $&vout_gm"
  ac lin 1 30k 30k
  let g_s = mag(v(xdut.xcol.xcds.s) / v(col))
  let g_sfo = mag(v(xdut.xcol.sfo) / v(col))
  let k_x = real(v(xdut.xcol.xcds.x) / v(xdut.xcol.sfo))
  let k_s = 1 - k_x
  set kxv = "$&k_x"
  set ksv = "$&k_s"
  echo "g_s_g$g $&g_s" >> $mf
  echo "g_sfo_g$g $&g_sfo" >> $mf
  echo "k_x_g$g $&k_x" >> $mf
  noise v(xdut.xcol.xcds.s) VPD dec 20 10k 1g 1
  write noise_p2_g{$g}.raw
  * ---- P1: CLAMP and SAMPLE closed, probe PRB = k v(X) + (1 - k) v(S) - k v(SFO) ----
  alter VCLAMP dc=$vddv
  alter EPX gain=$kxv
  alter EPS gain=$ksv
  alter EPF gain=-$kxv
  op
  noise v(prb) VPD dec 20 10k 1g 1
  write noise_p1_g{$g}.raw
end
* ---- P3: end of the bus amplifier's auto-zero (BRST, BAZ high), COLSEL low, SAMPLE open ----
alter VSAMPLE dc=0
op
noise v(xdut.xctia.inm, xdut.bus) VPD dec 20 10k 1g 1
write noise_p3.raw
* ---- P4: charge transfer (BRST, BAZ low), COLSEL high ----
alter VBRST dc=0
alter VCSEL dc=$vddv
op
let vout_xf = v(vout)
echo "vout_transfer_v = $&vout_xf"
noise v(vout) VPD dec 20 10k 1g 1
write noise_p4.raw
* noise gain of the bus: VREF to VOUT in transfer
alter VPD acmag=0
alter VREF_SRC acmag=1
ac lin 1 30k 30k
let ng = mag(v(vout) / v(vref))
echo "ng $&ng" >> $mf
.endc
.end
