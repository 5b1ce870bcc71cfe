stab_gs: gain-stage loop gain by the Tian method in auto-zero, gain 1 and gain 5
* Loop gain T (return ratio) at the break between the amplifier output OUT and the feedback
* node OUTF (joined in cells/column.spice), after Tian et al., "Striving for small-signal
* stability": run 1 injects a series voltage (VPRB), run 2 a shunt current (IPRB) at OUT;
*   Tv = -v(OUT)/v(OUTF)           (run 1)
*   Ti = i_amp/i_fb                (run 2: i_fb = current from OUT into OUTF, i_amp = 1 - i_fb)
*   T  = (Tv Ti - 1)/(Tv + Ti + 2)
* Phase margin = 180 + phase(T) where |T| = 1 (phase continuous from 100 Hz).
* Operating points: AZ mode is the circuit as it sits during AZ. For gain 1 and gain 5 the loop's
* DC point is the one after AZ (OUT = VOS, G at the amplifier's own Vgs): G is given a DC path by
* a 100 Gohm bench resistor RDC (a bench measurement element, not part of the IP; its corner with
* the 4-6 pF on G is about 0.4 Hz, far below the 100 Hz start) to OUTF through a bench DC source
* VSH set to V(G) - V(VOS) from the AZ operating point, so that OUT sits at VOS in gain mode.
* (1 Tohm left the op unsolved at ff_hot and ss_cold: the off AZ switch's leakage outweighed it.)
* Low-frequency figures (a0_db, beta_*, a0beta_g5_db) are read at 100 Hz, 20x below the
* amplifier's own pole (about 2 kHz).
* Loads (review C5: the real cells, as cells/column.spice wires them): OUT drives
*   - cells/sfbuf.spice, the column follower, biased on VBPS from a bench replica of the bias
*     block's 60u/1u PMOS diode at 10 uA, and loaded by its next stage: cells/cds.spice with
*     CLAMP and SAMPLE closed (X on VREF, CS behind the sample gate, as from AZ until the clamp's
*     release), COLSEL open, its BUS side on a bench 1.2 V through 100 ohm with the bus's
*     estimated 0.5 pF;
*   - cells/cmpin.spice at rest: CRST_H high (NA and NB on VREF), STEP_H and SWAP_H low, TAP10 on
*     the off divider's lower ten units (3.93 kohm to VSS, its 50 fF tap wire), INP and INM on an
*     estimated 60 fF each of the comparator's input gates (30u/1u hv NMOS, off outside CAL).
* CB from the column source through 100 ohm and a kit transmission gate standing in for calmux.
* VOS 0.5 V through 10 kohm. VREF 1.2 V through 100 ohm.

.include cells/gainstage.spice
.include cells/sfbuf.spice
.include cells/cds.spice
.include cells/cmpin.spice

VDDA vdda 0 {vdd}

* bias: 10 uA reference (10 Mohm parallel) into a kit NMOS mirror that sinks IBGS
IREF vdda nref 10u
RREF vdda nref 10meg
XMR1 nref nref 0 0 sg13_hv_nmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMR2 ibgs nref 0 0 sg13_hv_nmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u

* VOS 0.5 V with the bias block's ~10 kohm source impedance
VVOS vos_s 0 0.5
RVOS vos_s vos 10k

* column at its reset level, through 100 ohm and a calmux-like transmission gate
VCOL col_s 0 1.8
RCOL col_s col 100
XTGN col vdda cb 0 sg13_hv_nmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XTGP col 0 cb vdda sg13_hv_pmos w=4u l=0.4u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* controls at VDDA level through 100 ohm (levels altered in .control); trim at mid-code 16
VAZ az_s 0 {vdd}
RAZ az_s az 100
VG5 g5_s 0 0
RG5 g5_s g5 100
VT4 t4_s 0 {vdd}
RT4 t4_s t4 100
VT3 t3_s 0 0
RT3 t3_s t3 100
VT2 t2_s 0 0
RT2 t2_s t2 100
VT1 t1_s 0 0
RT1 t1_s t1 100
VT0 t0_s 0 0
RT0 t0_s t0 100

XGS cb out outf az g5 t0 t1 t2 t3 t4 vos ibgs vdda 0 gainstage

* Tian probe: series voltage OUT -> OUTF and shunt current into OUT
VPRB outf out DC 0 AC 1
IPRB 0 out DC 0 AC 0

* gain-mode DC path for G (bench only, see header)
RDC xgs.g gdc 1e11
VSH gdc outf 0

* reference 1.2 V through 100 ohm (cds clamp, cmpin reset)
VVREF vref_s 0 1.2
RVREF vref_s vref 100

* load 1: the column follower (cells/sfbuf.spice) on VBPS from a bench replica of the bias
* block's diode (60u/1u at 10 uA, so the follower gets its 20 uA)
ISF nsfr 0 10u
RSF nsfr 0 10meg
XMSR nsfr nsfr vdda vdda sg13_hv_pmos w=60u l=1u as=17.4p ad=17.4p ps=120.58u pd=120.58u
XSF out sfo nsfr vdda 0 sfbuf
* its next stage: the CDS cell with CLAMP and SAMPLE closed, COLSEL open; BUS held at 1.2 V
VCLP clp_s 0 {vdd}
RCLP clp_s clp 100
VSMP smp_s 0 {vdd}
RSMP smp_s smp 100
RCSL 0 csl 100
VBUS bus_s 0 1.2
RBUS bus_s bus 100
cw_bus bus 0 0.5p
XCDS sfo bus clp smp csl vref vdda 0 cds

* load 2: the comparator input network (cells/cmpin.spice) at rest, CRST_H high
VCRS crs_s 0 {vdd}
RCRS crs_s crs 100
RSTP 0 stp 100
RSWP 0 swp 100
RTAP tap10 0 3.93k
cw_tap tap10 0 50f
XCIN out tap10 cinp cinm crs stp swp vref vdda 0 cmpin
cw_cinp cinp 0 60f
cw_cinm cinm 0 60f

.save out outf xgs.g vos vdda i(vprb)

.control
set num_threads=1

* ---- auto-zero (AZ high, G5 low): DC point of the AZ phase ----
op
let vsh = v(xgs.g) - v(vos)
set vddv = "$&v(vdda)"
set vshv = "$&vsh"
echo "vout_az_v = $&v(out)"

ac dec 20 100 1g
alter vprb acmag=0
alter iprb acmag=1
ac dec 20 100 1g
let tv = -ac1.v(out)/ac1.v(outf)
let ifb = -i(vprb)
let ti = (1 - ifb)/ifb
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let ugf_az = 0
meas ac ugf_az when tdb=0 fall=1
if ugf_az > 0
  meas ac ph_az find tph at=ugf_az
  let pm_az_deg = 180 + ph_az
  let ugf_az_mhz = ugf_az/1e6
  echo "pm_az_deg = $&pm_az_deg"
  echo "ugf_az_mhz = $&ugf_az_mhz"
else
  echo "stab_gs: no unity-gain crossing in AZ mode"
end

* ---- gain 1 (AZ low, G5 low), DC point after AZ: OUT at VOS ----
alter vaz dc=0
alter vsh dc=$vshv
op
echo "vout_g1_v = $&v(out)"
alter vprb acmag=1
alter iprb acmag=0
ac dec 20 100 1g
alter vprb acmag=0
alter iprb acmag=1
ac dec 20 100 1g
let tv = -ac3.v(out)/ac3.v(outf)
let ifb = -i(vprb)
let ti = (1 - ifb)/ifb
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let beta_g1 = mag(ac3.v(xgs.g)/ac3.v(outf))[0]
let ugf_g1 = 0
meas ac ugf_g1 when tdb=0 fall=1
if ugf_g1 > 0
  meas ac ph_g1 find tph at=ugf_g1
  let pm_g1_deg = 180 + ph_g1
  let ugf_g1_mhz = ugf_g1/1e6
  echo "pm_g1_deg = $&pm_g1_deg"
  echo "ugf_g1_mhz = $&ugf_g1_mhz"
else
  echo "stab_gs: no unity-gain crossing in gain-1 mode"
end
echo "beta_g1 = $&beta_g1"

* ---- gain 5 (AZ low, G5 high), DC point after AZ ----
alter vg5 dc=$vddv
op
echo "vout_g5_v = $&v(out)"
alter vprb acmag=1
alter iprb acmag=0
ac dec 20 100 1g
alter vprb acmag=0
alter iprb acmag=1
ac dec 20 100 1g
let tv = -ac5.v(out)/ac5.v(outf)
let ifb = -i(vprb)
let ti = (1 - ifb)/ifb
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let beta_g5 = mag(ac5.v(xgs.g)/ac5.v(outf))[0]
let a0_db = db(ac5.v(out)/ac5.v(xgs.g))[0]
let a0beta_g5_db = tdb[0]
let ugf_g5 = 0
meas ac ugf_g5 when tdb=0 fall=1
if ugf_g5 > 0
  meas ac ph_g5 find tph at=ugf_g5
  let pm_g5_deg = 180 + ph_g5
  let ugf_g5_mhz = ugf_g5/1e6
  echo "pm_g5_deg = $&pm_g5_deg"
  echo "ugf_g5_mhz = $&ugf_g5_mhz"
else
  echo "stab_gs: no unity-gain crossing in gain-5 mode"
end
echo "beta_g5 = $&beta_g5"
echo "a0_db = $&a0_db"
echo "a0beta_g5_db = $&a0beta_g5_db"

* ---- worst phase margin over the three modes (printed only when all three were found) ----
if ac2.ugf_az > 0
  if ac4.ugf_g1 > 0
    if ac6.ugf_g5 > 0
      let pm_deg = ac2.pm_az_deg
      if ac4.pm_g1_deg < pm_deg
        let pm_deg = ac4.pm_g1_deg
      end
      if ac6.pm_g5_deg < pm_deg
        let pm_deg = ac6.pm_g5_deg
      end
      echo "pm_deg = $&pm_deg"
    end
  end
end
.endc
.end
