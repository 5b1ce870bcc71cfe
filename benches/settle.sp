* settle: full-scale column step at gain 5 until the sample capacitor S stays within 0.1 % of
* its final value (row settle_g5). The column steps 0.16 V down at 3.0 us with a 5 ns edge from
* a bench source through 10 kohm (the pixel follower's output impedance), against the column
* load: the pixel itself is left out because its hot leakage (about 15 pA on PD at ff_hot) moves
* the column 0.8 mV/us, which reads as S never settling (doc/failures.md, F13); the chain bench
* keeps the pixel. S is written on a 1 ns grid and the post script (kowgain.measure settle)
* finds the time from 3.0 us after which S stays in the band.
.param g5on=1 prev_amp=0
.include benches/row.inc
* the column's reset level (about VDDA - 1.1 V) and its full-scale step at gain 5
VCOLSTEP COL_S 0 pwl(0 0 {tramp} {vdd-1.1} 3u {vdd-1.1} {3u+tr} {vdd-1.26})
RCOLSTEP COL_S COL 10k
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
