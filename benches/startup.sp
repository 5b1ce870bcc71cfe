* startup: from the supply ramp until both auto-zeroed amplifiers sit within 1 mV of their
* bias, worst starting state (row startup). The gain stage sits in auto-zero (AZ high: its output
* at its own Vgs) and the bus amplifier in auto-zero with its hard reset (BAZ, BRST high): the
* states the logic and the readout hold them in after power-up. VDDA, VDDD, VREF and IBIAS ramp
* from 0 in 1 us. Two starts: (start = 0) the phases follow VDDA, so the amplifiers come up from
* 0 V in their auto-zero loops; (start = 1) the phases rise only at 3 us, so both amplifiers
* first run open-loop to a rail (the gain stage's output to the top rail) and must recover.
* (Forcing the outputs to 3.6 V by .ic while VDDA is still 0 V forward-biases the junctions into
* VDDA and stops the solver at ss_hot and ff_hot: no physical state, doc/failures.md F14.)
* t_ready_us: the later of the two amplifiers, worst of the two starts, measured from t = 0 as the
* last time the output is more than 1 mV from its value at 20 us.
.param start=0 tr=5n
.include cells/pixel3t.spice
* KLU: the default sparse solver was about 10x slower at -20 C (doc/failures.md, F16)
.option klu
VDDA_SRC VDDA_S 0 pwl(0 0 1u {vdd})
RDDA VDDA_S VDDA 0.5
VDDD_SRC VDDD_S 0 pwl(0 0 1u {vddd})
RDDD VDDD_S VDDD 0.5
IBIAS_SRC VDDA IBIAS pwl(0 0 1u 10u)
RBIAS VDDA IBIAS 10Meg
VREF_SRC VREF_S 0 pwl(0 0 1u 1.2)
RREF VREF_S VREF 100
CPD PD 0 10f
VSEL SELPIX_S 0 0
RSEL SELPIX_S SELPIX_N 100
VHI HI_S 0 pwl(0 0 1u {vdd*(1-start)} 3u {vdd*(1-start)} {3u+tr} {vdd})
RRST 0 RSTPIX_N 100
RAZ HI_S AZ 100
RG5 0 G5 100
RCLAMP HI_S CLAMP 100
RSAMPLE HI_S SAMPLE 100
RBRST HI_S BRST 100
RBAZ HI_S BAZ 100
RCSEL 0 COLSEL 100
RPSEL 0 PREV_COLSEL 100
VPREV PREV_S 0 pwl(0 0 1u 1.5)
RPREV PREV_S PREV_IN 1k
XPIX COL RSTPIX_N SELPIX_N PD VDDA 0 pixel3t
* the IP, its logic side at rest, and its output load
.include benches/ip_at_rest.inc
.save v(xdut.xcol.out) v(xdut.ctao)
.control
set num_threads=1
* each output's distance outside a +-1 mV band around its value at 20 us; its last zero
* crossing is the time it entered the band for good (it starts outside, at a rail)
tran 10n 20u
meas tran gs_end find v(xdut.xcol.out) at=20u
meas tran ct_end find v(xdut.ctao) at=20u
set gsendv = "$&gs_end"
set ctendv = "$&ct_end"
let gs_err = abs(v(xdut.xcol.out) - gs_end) - 1m
let ct_err = abs(v(xdut.ctao) - ct_end) - 1m
meas tran gs_a when gs_err=0 cross=last
meas tran ct_a when ct_err=0 cross=last
set gsav = "$&gs_a"
set ctav = "$&ct_a"
alterparam start=1
reset
tran 10n 20u
let gs_err = abs(v(xdut.xcol.out) - $gsendv) - 1m
let ct_err = abs(v(xdut.ctao) - $ctendv) - 1m
meas tran gs_b when gs_err=0 cross=last
meas tran ct_b when ct_err=0 cross=last
let t_gs = 1e6 * max($gsav, gs_b)
let t_ct = 1e6 * max($ctav, ct_b)
let t_ready = max(t_gs, t_ct)
echo "t_gainstage_us = $&t_gs"
echo "t_ctia_us = $&t_ct"
echo "t_ready_us = $&t_ready"
.endc
.end
