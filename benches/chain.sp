* chain: whole Kowgain chain on transistors, pixel reset to bus output, at gain 1 and gain 5
* (rows function_tt, function). The measured column is transferred right after an over-range
* previous column (review R8), and the photodiode droop between reset and SAMPLE is printed
* (review R2). conv_err_pct = worst over both gains of |dVOUT / (0.75 x gain x dCOL) - 1|,
* where dCOL is the column step between the reset level (2.9 us) and the signal level (5.9 us)
* and dVOUT = VREF - VOUT at the end of the measured column's transfer (6.39 us).
* Column memory (design review C2): at each gain two more rows with the measured column dark
* (no photodiode current), one after the over-range previous column (prev_amp 1.5 V, as above)
* and one after a dark previous column (prev_amp 0); memory_mv = worst over both gains of the
* |difference| of VREF - VOUT at 6.39 us between the two, in mV. The dark rows use a 4 ns step
* (the two rows of a pair alike), the function rows 2 ns.
* The transfer (design review D1): in each gain's function row the measured column's COLSEL is held
* 600 ns (6.315-6.915 us) instead of 80; VOUT up to the read instant and up to COLSEL's fall in the
* slot's own timing (6.395 us) does not depend on what follows, so it is the real row's.
* transfer_short_mv = worst over both gains of |VOUT at the read instant - VOUT after 600 ns of
* COLSEL (6.91 us)|; transfer_window_ns = the least over both gains of the time from the last
* time point at which VOUT is more than 0.3 mV from that settled value until COLSEL's fall in the
* slot (6.395 us), pessimistic by up to one time step (2 ns); read_instant_us is the instant.
* The dark level (review D4): dark_level_mv = VREF - VOUT at the read instant of the dark row
* after a dark previous column, the worse of both gains, with its sign. Its two parts (review E3,
* the review of the sampled column bias), in that row at each gain: the column's,
* dark_col_mv_gG = (CS/CO) x (S - VREF) at 6.31 us, after SAMPLE and just before the measured
* column's COLSEL rises (S is the column's sample node xdut.xcol.xcds.s: the charge that the
* transfer dumps on CO); the bus amplifier's, dark_bus_mv_gG = dark_level at that gain minus the
* column's part. dark_col_mv and dark_bus_mv are the worse of the two gains, each with its sign;
* cs_over_co is the ratio used, read from the two capacitors' kit instances at the run's corner.
.param g5on=0 isig=12.3n prev_amp=1.5 tsig_end=4u
.include benches/row.inc
.include benches/pixel_on_col.inc
.save v(col) v(pd) v(vout) v(vref) v(xdut.xcol.out) v(xdut.bus) v(xdut.xcol.xcds.s)
.control
set num_threads=1
let worst = 0
let memw = 0
let shortw = 0
let winw = 1e6
let darkw = 0
let dcolw = 0
let dbusw = 0
foreach g 1 5
  alterparam g5on = 0
  alterparam isig = 12.3n
  if $g = 5
    alterparam g5on = 1
    alterparam isig = 2.46n
  end
  alterparam prev_amp = 1.5
  * the measured column's COLSEL held 600 ns (see the header)
  alterparam tsel1m = 715n
  reset
  tran 2n 6.93u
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
  * the transfer: VOUT at the read instant against VOUT after 600 ns of COLSEL
  meas tran vout_held find v(vout) at=6.91u
  let short = 1000 * abs(vout_end - vout_held)
  let outside = (abs(v(vout) - vout_held) gt 0.3e-3) * (time lt 6.395e-6) * time
  let t_in = vecmax(outside)
  let win = 1e9 * (6.395e-6 - t_in)
  echo "transfer_short_mv_g$g = $&short"
  echo "transfer_window_ns_g$g = $&win"
  if short > shortw
    let shortw = short
  end
  if win < winw
    let winw = win
  end
  alterparam tsel1m = 195n
  * memory: dark measured column after the over-range one, then after a dark one
  alterparam isig = 0
  reset
  tran 4n 6.4u
  meas tran vo_a find v(vout) at=6.39u
  meas tran vr_a find v(vref) at=6.39u
  let dao = vr_a - vo_a
  set daov = "$&dao"
  alterparam prev_amp = 0
  reset
  tran 4n 6.4u
  meas tran vo_b find v(vout) at=6.39u
  meas tran vr_b find v(vref) at=6.39u
  meas tran s_b find v(xdut.xcol.xcds.s) at=6.31u
  meas tran vrs_b find v(vref) at=6.31u
  let dad = vr_b - vo_b
  let mem = 1000 * abs($daov - dad)
  let dao_mv = 1000 * $daov
  let dad_mv = 1000 * dad
  echo "dark_after_over_mv_g$g = $&dao_mv"
  echo "dark_after_dark_mv_g$g = $&dad_mv"
  echo "memory_mv_g$g = $&mem"
  * the dark level's two parts (review E3): the column's charge on CS, and the rest. CS is
  * cells/cds.spice's XCS in the measured column, CO cells/ctia.spice's XCO, each read from its
  * kit cap_cmim instance (its core capacitor C1) at this run's corner
  let cs_over_co = @c.xdut.xcol.xcds.xcs.c1[capacitance] / @c.xdut.xctia.xco.c1[capacitance]
  let dcol_mv = 1000 * cs_over_co * (s_b - vrs_b)
  let dbus_mv = dad_mv - dcol_mv
  echo "dark_col_mv_g$g = $&dcol_mv"
  echo "dark_bus_mv_g$g = $&dbus_mv"
  if abs(dcol_mv) > abs(dcolw)
    let dcolw = dcol_mv
  end
  if abs(dbus_mv) > abs(dbusw)
    let dbusw = dbus_mv
  end
  if mem > memw
    let memw = mem
  end
  if abs(dad_mv) > abs(darkw)
    let darkw = dad_mv
  end
end
echo "conv_err_pct = $&worst"
echo "memory_mv = $&memw"
echo "transfer_short_mv = $&shortw"
let winw_ns = winw
echo "transfer_window_ns = $&winw_ns"
echo "read_instant_us = 6.39"
echo "dark_level_mv = $&darkw"
echo "dark_col_mv = $&dcolw"
echo "dark_bus_mv = $&dbusw"
echo "cs_over_co = $&cs_over_co"
.endc
.end
