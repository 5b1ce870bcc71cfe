* offset: dark offset at the bus output, gain 1, after CDS, untrimmed (row offset_dark,
* sigma over the mismatch samples). A dark row (no photodiode current, the previous column
* dark too); the CDS difference of the bus output: its reset level during the measured
* column's BRST (6.24 us) minus its level at the end of the transfer (6.39 us). The post script
* (kowgain.measure offset) prints vos_mv. The deck also prints where the offset comes from
* (col_drift_mv, s_pre_mv, bus_part_mv; below).
.param g5on=0 isig=0 prev_amp=0 tsig_end=4u
.include benches/row.inc
.include benches/pixel_on_col.inc
.save v(vout) v(col) v(xdut.xcol.xcds.s) v(vref)
.control
set num_threads=1
tran 4n 6.4u
meas tran vout_rst find v(vout) at=6.24u
meas tran vout_dark find v(vout) at=6.39u
* where a sample's dark offset comes from (printed, not judged): the column's drift between the
* clamp's release and SAMPLE (the pixel's dark droop), the sample node S before its transfer,
* and the bus amplifier's own part, VOUT less what S's charge gives (CS = CO)
meas tran col_clamp find v(col) at=2.45u
meas tran col_sample find v(col) at=5.95u
meas tran s_pre find v(xdut.xcol.xcds.s) at=6.31u
meas tran vref_pre find v(vref) at=6.31u
let col_drift_mv = 1000 * (col_clamp - col_sample)
let s_pre_mv = 1000 * (s_pre - vref_pre)
let bus_part_mv = 1000 * (vout_rst - vout_dark) - s_pre_mv
echo "col_drift_mv = $&col_drift_mv"
echo "s_pre_mv = $&s_pre_mv"
echo "bus_part_mv = $&bus_part_mv"
echo "# vout_reset vout_dark" > offset_samples.txt
echo "$&vout_rst $&vout_dark" >> offset_samples.txt
.endc
.end
