* offset: dark offset at the bus output, gain 1, after CDS, untrimmed (row offset_dark,
* sigma over the mismatch samples). A dark row (no photodiode current, the previous column
* dark too); the CDS difference of the bus output: its reset level during the measured
* column's BRST (6.24 us) minus its level at the end of the transfer (6.39 us). The post script
* (kowgain.measure offset) prints vos_mv and splits it (review D5): pixel_mv = 0.75 x
* col_drift_mv, the column line's fall from 2.45 us (50 ns after CLAMP falls, 2.40 us) to
* 5.95 us (50 ns before SAMPLE falls, 6.00 us) through the chain's nominal conversion at gain 1
* (VOUT = VREF - 0.75 x gain x dCOL, the architecture's figure); rest_mv = vos_mv - pixel_mv. In a dark row (the calibration
* mux on COL static) COL moves through the pixel's follower (its PD's drift, and its drain DSF
* behind the select device) and the column load's held current, so pixel_mv holds the load's
* droop too, and rest_mv the gain stage, the follower buffer, the CDS switches and the bus
* amplifier. The deck also prints where the offset comes from (col_drift_mv, pd_drift_mv,
* s_pre_mv, bus_part_mv; below).
.param g5on=0 isig=0 prev_amp=0 tsig_end=4u
.include benches/row.inc
.include benches/pixel_on_col.inc
.save v(vout) v(col) v(pd) v(xdut.xcol.xcds.s) v(vref)
.control
set num_threads=1
* the run stops at 6.391 us, just after the last read (6.39 us): the measured column's COLSEL
* fall (6.395 us) and what follows feed no figure. The 4 ns step limit stays (doc/failures.md
* F63: a 20 ns limit moved vos_mv 0.29 mV at tt)
tran 4n 6.391u
meas tran vout_rst find v(vout) at=6.24u
meas tran vout_dark find v(vout) at=6.39u
* where a sample's dark offset comes from (printed, not judged): the column's fall from 2.45 to
* 5.95 us, the photodiode's over the same time (the pixel's dark droop), the sample node S
* against VREF before its transfer (6.31 us), and the bus amplifier's own part, the CDS
* difference of VOUT less what S's charge gives (CS = CO)
meas tran col_clamp find v(col) at=2.45u
meas tran pd_clamp find v(pd) at=2.45u
meas tran s_pre find v(xdut.xcol.xcds.s) at=6.31u
meas tran vref_pre find v(vref) at=6.31u
* the column's and the photodiode's moves, each read on the node less its level at 2.45 us: a
* meas result keeps 7 significant digits (1 uV of a 2 V level) and echo prints 6 (10 uV), too
* coarse for moves of 10 to 200 uV taken as the difference of two levels
let col_rel = v(col) - col_clamp
let pd_rel = v(pd) - pd_clamp
meas tran col_rel_clamp find col_rel at=2.45u
meas tran col_rel_sample find col_rel at=5.95u
meas tran pd_rel_clamp find pd_rel at=2.45u
meas tran pd_rel_sample find pd_rel at=5.95u
let col_drift_mv = 1000 * (col_rel_clamp - col_rel_sample)
let pd_drift_mv = 1000 * (pd_rel_clamp - pd_rel_sample)
let s_pre_mv = 1000 * (s_pre - vref_pre)
let bus_part_mv = 1000 * (vout_rst - vout_dark) - s_pre_mv
echo "col_drift_mv = $&col_drift_mv"
echo "pd_drift_mv = $&pd_drift_mv"
echo "s_pre_mv = $&s_pre_mv"
echo "bus_part_mv = $&bus_part_mv"
* the post script's input: the bus output's two samples (V, echo's 6 digits, as the row has
* always read them) and the column's fall col_drift_mv (mV, positive for a falling column)
echo "# vout_reset vout_dark (V) col_drift_mv (mV)" > offset_samples.txt
echo "$&vout_rst $&vout_dark $&col_drift_mv" >> offset_samples.txt
.endc
.end
