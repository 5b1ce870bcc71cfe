* chain: whole Kowgain chain on transistors, pixel reset to bus output, at gain 1 and gain 5
* (rows function_tt, function). The measured column is transferred right after an over-range
* previous column (review R8), and the photodiode droop between reset and SAMPLE is printed
* (review R2). conv_err_pct = worst over both gains of |dVOUT / (0.75 x gain x dCOL) - 1|,
* where dCOL is the column step between the reset level (2.9 us) and the signal level (5.9 us)
* and dVOUT = VREF - VOUT at the end of the measured column's transfer (6.39 us).
.param g5on=0 isig=12.3n prev_amp=1.5 tsig_end=4u
.include benches/row.inc
.include benches/pixel_on_col.inc
.save v(col) v(pd) v(vout) v(vref) v(xdut.xcol.out) v(xdut.bus)
.control
set num_threads=1
let worst = 0
foreach g 1 5
  if $g = 5
    alterparam g5on=1
    alterparam isig=2.46n
    reset
  end
  tran 2n 6.4u
  meas tran col_rst find v(col) at=2.9u
  meas tran col_sig find v(col) at=5.9u
  meas tran vout_end find v(vout) at=6.39u
  meas tran vref_end find v(vref) at=6.39u
  meas tran pd_rst find v(pd) at=2.05u
  meas tran pd_pre find v(pd) at=2.95u
  meas tran pd_post find v(pd) at=4.05u
  meas tran pd_smp find v(pd) at=6u
  meas tran out_az find v(xdut.xcol.out) at=2.9u
  meas tran out_sig find v(xdut.xcol.out) at=5.9u
  let dcol = col_rst - col_sig
  let dvout = vref_end - vout_end
  let conv = dvout / dcol
  let err = 100 * abs(conv / (0.75 * $g) - 1)
  let droop = 1000 * ((pd_rst - pd_pre) + (pd_post - pd_smp))
  let gout = (out_sig - out_az) / dcol
  echo "dcol_v_g$g = $&dcol"
  echo "dvout_v_g$g = $&dvout"
  echo "conv_g$g = $&conv"
  echo "err_pct_g$g = $&err"
  echo "gain_stage_g$g = $&gout"
  echo "out_start_v_g$g = $&out_az"
  echo "pd_droop_mv_g$g = $&droop"
  if err > worst
    let worst = err
  end
end
echo "conv_err_pct = $&worst"
.endc
.end
