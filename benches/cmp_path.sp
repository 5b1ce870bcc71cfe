cmp_path: the calibration comparator path on its own: cmpin, comparator (preamp, StrongARM, SR latch), lsup and lsdown
* The shortest bench of the comparator, its SR latch and the level shifters, for the crossings
* of the specification's ranges (doc/crossings.md): sf and fs devices, VDDD 1.08 V against VDDA
* 3.6 V and 1.32 V against 3.0 V. Eight trials, each as a calibration trial makes it (rtl/
* kowgain_cal.sv, compressed to 1 us): CRST releases the comparator inputs from VREF, OUT steps
* up while the reference side steps from VSS to TAP10, then STROBE decides. The OUT step lies 2 %
* and 1 % above and below the nominal threshold (0.8 V / 1.0016: cmpin's reference side couples
* half an LSB less), trials 0-3 straight, 4-7 with SWAP (the decision inverts). The bench's
* threshold sits about 0.4 % below that at tt (TAP10 about 0.27 % low from the divider's 33 uA in
* VREF's 100 ohm, and the bench's OUT node): 0.4 % steps decided wrong in the first run at tt,
* so the bench resolves 1 % (about 3 LSB); the calibration's resolution is the cal bench's.
* Logic-side phases come from 1.2 V sources through 100 ohm with 5 ns edges into lsup; Q returns
* through lsdown to a logic input (5 fF). TAP10 comes from the divider cell on VREF (100 ohm);
* OUT from a bench source through 1 kohm (the gain stage drives it in the IP); IBCMP from a
* kit NMOS mirror of the bench's 10 uA.
* Prints: cmp_errors (wrong decisions of 8), q_high_v and q_low_v (lsdown output levels),
* t_lsup_ns (lsup delay of STROBE, 50 % to 50 %), t_dec_ns (strobe to CMP_L, trial 0).
.param tr=5n tt0=1u tper=1u thr={0.8/1.0016}
* decision per trial: 1 means CMP_L high expected
.param d0={thr*1.02} d1={thr*0.98} d2={thr*1.01} d3={thr*0.99}
.include cells/cmpin.spice
.include cells/comparator.spice
.include cells/lsup.spice
.include cells/lsdown.spice
.include cells/divider.spice

VDDA_SRC VDDA 0 {vdd}
VDDD_SRC VDDD 0 {vddd}
VREF_SRC VREF_S 0 1.2
RREF VREF_S VREF 100
* bias: 10 uA with 10 Mohm parallel into a kit NMOS mirror sinking IBCMP
IBIAS_SRC VDDA NBIAS 10u
RBIAS VDDA NBIAS 10Meg
XMBD NBIAS NBIAS 0 0 sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMBC IBCMP NBIAS 0 0 sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u

* logic-side phases (VDDD level) through 100 ohm: CAL on from 0.2 us; per trial k at
* t = tt0 + k tper: CRST high until +0.3 us, STEP high +0.4 to +0.9 us, STROBE +0.7 to +0.8 us
VCAL CAL_S 0 pwl(0 0 0.2u 0 {0.2u+tr} {vddd})
RCAL CAL_S CAL_L 100
VCRST CRST_S 0 pulse({vddd} 0 {tt0+0.3u} {tr} {tr} {tper-0.3u-tr} {tper})
RCRST CRST_S CRST_L 100
VSTEP STEP_S 0 pulse(0 {vddd} {tt0+0.4u} {tr} {tr} {0.5u-tr} {tper})
RSTEP STEP_S STEP_L 100
VSTB STB_S 0 pulse(0 {vddd} {tt0+0.7u} {tr} {tr} {0.1u-tr} {tper})
RSTB STB_S STROBE_L 100
VSWAP SWAP_S 0 pwl(0 0 {tt0+4*tper} 0 {tt0+4*tper+tr} {vddd})
RSWAP SWAP_S SWAP_L 100
* OUT: from 0.5 V (VOS) up by the trial's step during STEP, through 1 kohm
VOUT OUT_S 0 pwl(0 0.5
+ {tt0+0.4u} 0.5 {tt0+0.4u+tr} {0.5+d0} {tt0+0.9u} {0.5+d0} {tt0+0.9u+tr} 0.5
+ {tt0+1.4u} 0.5 {tt0+1.4u+tr} {0.5+d1} {tt0+1.9u} {0.5+d1} {tt0+1.9u+tr} 0.5
+ {tt0+2.4u} 0.5 {tt0+2.4u+tr} {0.5+d2} {tt0+2.9u} {0.5+d2} {tt0+2.9u+tr} 0.5
+ {tt0+3.4u} 0.5 {tt0+3.4u+tr} {0.5+d3} {tt0+3.9u} {0.5+d3} {tt0+3.9u+tr} 0.5
+ {tt0+4.4u} 0.5 {tt0+4.4u+tr} {0.5+d0} {tt0+4.9u} {0.5+d0} {tt0+4.9u+tr} 0.5
+ {tt0+5.4u} 0.5 {tt0+5.4u+tr} {0.5+d1} {tt0+5.9u} {0.5+d1} {tt0+5.9u+tr} 0.5
+ {tt0+6.4u} 0.5 {tt0+6.4u+tr} {0.5+d2} {tt0+6.9u} {0.5+d2} {tt0+6.9u+tr} 0.5
+ {tt0+7.4u} 0.5 {tt0+7.4u+tr} {0.5+d3} {tt0+7.9u} {0.5+d3} {tt0+7.9u+tr} 0.5)
ROUT OUT_S OUT 1k

XLCAL CAL_L CAL_H VDDD VDDA 0 lsup
XLCR CRST_L CRST_H VDDD VDDA 0 lsup
XLSTP STEP_L STEP_H VDDD VDDA 0 lsup
XLSTB STROBE_L STROBE_H VDDD VDDA 0 lsup
XLSW SWAP_L SWAP_H VDDD VDDA 0 lsup
XDIV VREF CAL_H TAP2 TAP10 0 divider
XCIN OUT TAP10 INP INM CRST_H STEP_H SWAP_H VREF VDDA 0 cmpin
XCMP INP INM STROBE_H CAL_H Q IBCMP VDDA 0 comparator
XLQ Q CMP_L VDDD VDDA 0 lsdown
* the logic input that takes CMP_L (estimated 5 fF)
CCMPL CMP_L 0 5f
* TAP2 is the gain stage's calibration input in the IP: here an estimated 0.2 pF of wire and switch
CTAP2 TAP2 0 0.2p

.save v(cmp_l) v(strobe_l) v(strobe_h) v(out) v(inp) v(inm) v(vddd) v(vdda)
.control
set num_threads=1
tran 2n 9.2u
let vdh = v(vddd)[0] / 2
let vah = v(vdda)[0] / 2
* expected CMP_L after each strobe: trials 0-3 straight (1 0 1 0), 4-7 swapped (0 1 0 1)
let errors = 0
let qhi = 0
let qlo = 10
foreach k 0 1 2 3 4 5 6 7
  let tk = 1e-6 + $k * 1e-6 + 0.88e-6
  meas tran qk find v(cmp_l) at=$&tk
  let want = 1
  if $k = 1
    let want = 0
  end
  if $k = 3
    let want = 0
  end
  if $k = 4
    let want = 0
  end
  if $k = 6
    let want = 0
  end
  let got = 0
  if qk > vdh
    let got = 1
  end
  if got = 1
    if qk > qhi
      let qhi = qk
    end
  else
    if qk < qlo
      let qlo = qk
    end
  end
  if got <> want
    let errors = errors + 1
  end
  echo "q_trial$k = $&got"
end
meas tran t_stb_l when v(strobe_l)=$&vdh rise=1
meas tran t_stb_h when v(strobe_h)=$&vah rise=1
meas tran t_q when v(cmp_l)=$&vdh rise=1 from=1.7u
let t_lsup = 1e9 * (t_stb_h - t_stb_l)
let t_dec = 1e9 * (t_q - t_stb_l)
echo "cmp_errors = $&errors"
echo "q_high_v = $&qhi"
echo "q_low_v = $&qlo"
echo "t_lsup_ns = $&t_lsup"
echo "t_dec_ns = $&t_dec"
.endc
.end
