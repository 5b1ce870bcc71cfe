* offset: dark offset at the bus output, gain 1, after CDS, untrimmed (row offset_dark,
* sigma over the mismatch samples). A dark row (no photodiode current, the previous column
* dark too); the CDS difference of the bus output: its reset level during the measured
* column's BRST (6.24 us) minus its level at the end of the transfer (6.39 us). The post script
* (kowgain.measure offset) prints vos_mv.
.param g5on=0 isig=0 prev_amp=0 tsig_end=4u
.include benches/row.inc
.include benches/pixel_on_col.inc
.save v(vout)
.control
set num_threads=1
tran 4n 6.4u
meas tran vout_rst find v(vout) at=6.24u
meas tran vout_dark find v(vout) at=6.39u
echo "# vout_reset vout_dark" > offset_samples.txt
echo "$&vout_rst $&vout_dark" >> offset_samples.txt
.endc
.end
