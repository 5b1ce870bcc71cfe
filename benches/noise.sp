* noise: input-referred noise of the Kowgain chain at gain 5 (row noise_g5) and gain 1 (feeds
* the model's dynamic range), an ESTIMATE: ngspice has no periodic noise analysis and its
* devices are silent in transient, so the clocked chain is estimated from .noise runs at the
* phases' operating points plus the sampled kT/C terms, each printed, all referred to the column
* line (the gain stage's input) by the measured gain from COL to the follower output SFO (times
* CC/(CC + CS) for the nodes X and S behind the coupling capacitor).
* Photodiode reset noise is excluded (specification row 3): PD is held by a bench DC source.
* Terms (uV rms at the input; the post script kowgain.measure noise sums them):
*   pixel      pixel follower and column load: total noise at COL, sampled twice by CDS (x sqrt2)
*   gainstage  gain stage (gain mode, after AZ): noise at OUT referred by its gain, less pixel,
*              sampled twice; the AZ switch's own kT/C sits in both samples and cancels
*   sfbuf      follower: noise at its output SFO referred, less the two above, x sqrt2 (the
*              clamp's release samples SFO's noise onto CC; S carries it x 0.74 at SAMPLE)
*   clamp      kT/(CC + CS) on X when CLAMP opens
*   sample     kT/CS x CC/(CC + CS) on S when SAMPLE opens
*   ctia_amp   bus amplifier: noise at its output in auto-zero (beta 1) x sqrt(noise gain NG)
*              in transfer, NG = (CO + CS + C_bus)/CO, referred by 0.75 x gain
*   ctia_ca    kT/CA sampled at the end of auto-zero, times NG at the output
*   ctia_co    kT/CO left by the hard reset, at the output
* kT is measured in the same run from a bench RC (1 kohm, 1 pF: its total noise is kT/1 pF), so
* every term follows the corner's temperature. The gain-mode operating point uses the stab_gs
* method: a 100 Gohm bench resistor from G to OUT through a DC source of V(G) - V(VOS) taken
* from the AZ operating point (bench elements, not part of the IP).
.param g5on=1
.include cells/pixel3t.spice
VDDA_SRC VDDA 0 {vdd}
VDDD_SRC VDDD 0 {vddd}
IBIAS_SRC VDDA IBIAS 10u
RBIAS VDDA IBIAS 10Meg
VREF_SRC VREF_S 0 1.2
RREF VREF_S VREF 100
* photodiode node held (reset noise excluded); AC input for the COL -> S gain
VPD PD 0 dc {vdd-0.3} ac 1
* phases as DC levels through 100 ohm: readout after AZ; CLAMP and SAMPLE closed, so X and S
* (capacitive nodes in readout) have a DC point and the front end is read at SFO; the bus
* amplifier in auto-zero with its hard reset (BRST, BAZ high), the column not selected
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
RCSEL 0 COLSEL 100
RPSEL 0 PREV_COLSEL 100
VPREV PREV_S 0 1.5
RPREV PREV_S PREV_IN 1k
XPIX COL RSTPIX_N SELPIX_N PD VDDA 0 pixel3t
* the IP, its logic side at rest, and its output load
.include benches/ip_at_rest.inc
* gain-mode DC path of G (bench only, see header)
RDC xdut.xcol.xgs.g GDC 1e11
VSH GDC xdut.xcol.out 0
* kT reference: 1 kohm and 1 pF (bench only)
VKT KTIN 0 dc 0 ac 1
RKT KTIN KT 1k
CKT KT 0 1p
.control
set num_threads=1
* nominal capacitances of the sampled terms (cells/cds.spice, cells/ctia.spice)
let cc = 6e-12
let cs = 2e-12
let ca = 4.06e-12
let co = 2.0e-12
* bus: 0.5 pF wire, CA's bottom plate 0.41 pF, 15 off bus switches and cds wiring (~0.3 pF)
let cbus = 1.2e-12
let ng = (co + cs + cbus) / co
set ngv = "$&ng"
echo "ctia_noise_gain = $&ng"
op
let vddn = v(vdda)
set vddv = "$&vddn"
noise v(kt) VKT dec 20 1k 10g
let ktn = onoise_total
set ktv = "$&ktn"
foreach g 5 1
  set tf = noise_terms_g5.txt
  if $g = 1
    alter VG5 dc=0
    set tf = noise_terms_g1.txt
  end
  alter VAZ dc=$vddv
  alter VSH dc=0
  op
  let vsh = v(xdut.xcol.xgs.g) - v(xdut.vos)
  set vshv = "$&vsh"
  alter VAZ dc=0
  alter VSH dc=$vshv
  op
  let vout_gm = v(xdut.xcol.out)
  echo "out_gain_mode_v_g$g = $&vout_gm"
  ac dec 1 10k 10k
  let gs = mag(v(xdut.xcol.sfo) / v(col))
  let gout = mag(v(xdut.xcol.out) / v(col))
  set gsv = "$&gs"
  set goutv = "$&gout"
  echo "gain_col_to_sfo_g$g = $&gs"
  echo "gain_col_to_out_g$g = $&gout"
  noise v(col) VPD dec 20 10k 1g
  let nn = onoise_total
  set ncolv = "$&nn"
  noise v(xdut.xcol.out) VPD dec 20 10k 1g
  let nn = onoise_total
  set noutv = "$&nn"
  noise v(xdut.xcol.sfo) VPD dec 20 10k 1g
  let nn = onoise_total
  set nsv = "$&nn"
  noise v(xdut.ctao) VPD dec 20 10k 1g
  let nn = onoise_total
  set nctv = "$&nn"
  let kt = ($ktv)^2 * 1e-12
  let ng = $ngv
  let gs = $gsv
  let n_col = $ncolv
  let n_out = $noutv / $goutv
  let n_s = $nsv / $gsv
  let n_ct = $nctv
  let refer = 0.75 * $g
  let t_pix = 1e6 * sqrt(2) * n_col
  let t_gs = 1e6 * sqrt(2) * sqrt(abs(n_out^2 - n_col^2))
  let t_sf = 1e6 * sqrt(2) * sqrt(abs(n_s^2 - n_out^2))
  let gx = gs * cc / (cc + cs)
  let t_clamp = 1e6 * sqrt(kt / (cc + cs)) / gx
  let t_sample = 1e6 * sqrt(kt / cs * cc / (cc + cs)) / gx
  let t_ctamp = 1e6 * n_ct * sqrt(ng) / refer
  let t_ctca = 1e6 * sqrt(kt / ca) * ng / refer
  let t_ctco = 1e6 * sqrt(kt / co) / refer
  echo "# input-referred terms at gain $g, uV rms (estimate)" >  $tf
  echo "pixel $&t_pix" >>  $tf
  echo "gainstage $&t_gs" >>  $tf
  echo "sfbuf $&t_sf" >>  $tf
  echo "clamp $&t_clamp" >>  $tf
  echo "sample $&t_sample" >>  $tf
  echo "ctia_amp $&t_ctamp" >>  $tf
  echo "ctia_ca $&t_ctca" >>  $tf
  echo "ctia_co $&t_ctco" >>  $tf
end
.endc
.end
