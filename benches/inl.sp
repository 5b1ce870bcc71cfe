* inl: endpoint INL of the bus output over a 0.8 V column swing at gain 1 (row inl_g1).
* Nine rows, each a whole readout with the photodiode current stepped so that the column
* falls 0 to at least 0.8 V at this corner: a first readout at the nominal top current
* (8 x 1.54 nA) measures the column's fall, and the step is scaled so that the top row falls
* 0.82 V (the pixel's conversion moves with the corner: 0.790 V at ss_hot with a fixed step,
* design review C4); for each row: dCOL (reset level at 2.9 us minus signal level at 5.9 us), the
* bus amplifier's reset level (VOUT at 6.24 us, during the measured column's BRST) and its
* signal (VOUT at 6.39 us). The post script (kowgain.measure inl) fits the endpoints to the
* CDS difference and prints inl_pct; it refuses a swing under 0.8 V (no inl_pct, the row fails). Review R3: the Vds of the sfbuf current source at the top
* of the swing (VDDA - SFO at the largest signal), and its margin over the 0.15 V design Vdsat.
.param g5on=0 isig=0 prev_amp=0 tsig_end=4u
.include benches/row.inc
.include benches/pixel_on_col.inc
.save v(col) v(vout) v(vdda) v(xdut.xcol.sfo)
.control
set num_threads=1
* the row counter lives in the const plot (made before the first tran), so every tran sees it
let k = 0
* the step for this corner: the top row's fall at the nominal step, scaled to 0.82 V. This row
* only measures the column's fall (COL at 2.9 and 5.9 us), so it stops at SAMPLE's fall (6.0 us):
* the bus slots after it take about a quarter of a row's time points and feed no figure
alterparam isig = 12.32n
reset
tran 4n 6u
meas tran col_rst find v(col) at=2.9u
meas tran col_sig find v(col) at=5.9u
let dcol_nom = col_rst - col_sig
let istep = 1.54e-9 * 0.82 / dcol_nom
set istepv = "$&istep"
echo "dcol_nominal_step_v = $&dcol_nom"
let istep_na = 1e9 * istep
echo "isig_step_na = $&istep_na"
echo "# dcol vout_reset vout_signal" > inl_points.txt
foreach i 0 1 2 3 4 5 6 7 8
  alterparam isig = {$i * $istepv}
  reset
  tran 4n 6.4u
  meas tran col_rst find v(col) at=2.9u
  meas tran col_sig find v(col) at=5.9u
  meas tran vout_rst find v(vout) at=6.24u
  meas tran vout_sig find v(vout) at=6.39u
  meas tran sfo_top find v(xdut.xcol.sfo) at=5.9u
  meas tran vdda_top find v(vdda) at=5.9u
  let dcol = col_rst - col_sig
  echo "$&dcol $&vout_rst $&vout_sig" >> inl_points.txt
  let k = k + 1
end
let vds_top = vdda_top - sfo_top
let margin = vds_top - 0.15
echo "inl_points = $&k"
echo "dcol_max_v = $&dcol"
echo "sfbuf_cs_vds_top_v = $&vds_top"
echo "sfbuf_cs_margin_v = $&margin"
.endc
.end
