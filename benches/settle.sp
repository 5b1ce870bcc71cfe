* settle: full-scale column step at gain 5 until the sample capacitor S stays within 0.1 % of
* its final value (row settle_g5). The photodiode current makes a near-step of the column
* (0.16 V within 20 ns at 3.0 us); S is written on a 1 ns grid and the post script
* (kowgain.measure settle) finds the time from 3.0 us after which S stays in the band.
.param g5on=1 isig=122n prev_amp=0 tsig_end=3.02u
.include benches/row.inc
.save v(col) v(xdut.xcol.xcds.s)
.control
set num_threads=1
tran 1n 6u
meas tran col_rst find v(col) at=2.95u
meas tran col_sig find v(col) at=5.9u
let dcol = col_rst - col_sig
echo "dcol_v = $&dcol"
linearize v(xdut.xcol.xcds.s)
let sw = v(xdut.xcol.xcds.s)
wrdata settle_wave.txt sw
echo "3e-6" > settle_t0.txt
.endc
.end
