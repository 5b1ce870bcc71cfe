* supply: mean VDDA plus VDDD current over one row, one active column with the bus amplifier,
* at gain 1 with a mid-scale signal (row supply). The bias reference (IBIAS) is drawn from VDDA
* and counts; the comparator and divider are off outside calibration. The mean runs from 1 us,
* after the bench's 0.5 us supply ramp and the IP's start-up, to the end of the row.
.param g5on=0 isig=7n prev_amp=0 tsig_end=4u
.include benches/row.inc
.include benches/pixel_on_col.inc
.save i(vdda_src) i(vddd_src)
.control
set num_threads=1
tran 4n 6.4u
meas tran ia avg i(vdda_src) from=1u to=6.4u
meas tran id avg i(vddd_src) from=1u to=6.4u
let idd = -1000 * (ia + id)
let idda = -1000 * ia
let iddd = -1000 * id
echo "idda_ma = $&idda"
echo "iddd_ma = $&iddd"
echo "idd_ma = $&idd"
.endc
.end
