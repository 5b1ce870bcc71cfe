* row.inc: one row of Kowgain readout around the IP, shared by the transistor benches.
* The deck places what drives COL: the pixel (benches/pixel_on_col.inc) or, in settle, a bench
* step source.
* Supplies at the corner ({vdd}, {vddd}); IBIAS 10 uA with 10 Mohm parallel; VREF 1.2 V through
* 100 ohm. Every source ramps up from 0 in the first 0.5 us (tramp), so the operating point at
* t = 0 is all zero and the transient brings the circuit up: the whole circuit's DC operating
* point failed on 2 of 80 mismatch samples (doc/failures.md, F17); the IP is ready about 1 us
* after the ramp (startup), well inside the 2 us pixel reset. Every phase swings to the
* corner's VDDA, through 100 ohm with 5 ns edges (architecture, review R2). Timing (architecture "Readout timing"): reset to 2.0 us, AZ to 2.2, CLAMP to 2.4,
* signal 3.0-4.0, SAMPLE to 6.0; the previous column's transfer 6.0-6.2, the measured column's
* 6.2-6.4. The bus slot (200 ns a column) starts with the bus amplifier's reset: BAZ high 110 ns
* (the cell's own early phase, then its auto-zero), BRST high the first 100 ns of it (the bus
* released 10 ns before the auto-zero ends, see cells/ctia.spice), then COLSEL 80 ns (from 115 to
* 195 ns into the slot). VOUT sits on VREF while BAZ is high (the benches read its reset level at
* 6.24 us).
* Parameters (set by the deck before this include): g5on (0 or 1), prev_amp (the previous
* column's input step in V at 3.0 us); decks with the pixel also use isig (PD current in A from
* 3.0 us to tsig_end, normally 4.0 us).
.param tr=5n tramp=0.5u
* KLU: the default sparse solver's pivoting made each cold (-20 C) iteration about 10x dearer
* (doc/failures.md, F16); transient decks only (KLU breaks .noise)
.option klu
VDDA_SRC VDDA_S 0 pwl(0 0 {tramp} {vdd})
RDDA VDDA_S VDDA 0.5
VDDD_SRC VDDD_S 0 pwl(0 0 {tramp} {vddd})
RDDD VDDD_S VDDD 0.5
* bias reference: 10 uA, 10 Mohm parallel
IBIAS_SRC VDDA IBIAS pwl(0 0 {tramp} 10u)
RBIAS VDDA IBIAS 10Meg
* reference voltage: 1.2 V through 100 ohm
VREF_SRC VREF_S 0 pwl(0 0 {tramp} 1.2)
RREF VREF_S VREF 100
* phases (VDDA level), each through 100 ohm
VSEL SELPIX_S 0 0
RSEL SELPIX_S SELPIX_N 100
VRST RSTPIX_S 0 pwl(0 0 2u 0 {2u+tr} {vdd})
RRST RSTPIX_S RSTPIX_N 100
VAZ AZ_S 0 pwl(0 0 {tramp} {vdd} 2.2u {vdd} {2.2u+tr} 0)
RAZ AZ_S AZ 100
VG5 G5_S 0 pwl(0 0 {tramp} {g5on*vdd})
RG5 G5_S G5 100
VCLAMP CLAMP_S 0 pwl(0 0 {tramp} {vdd} 2.4u {vdd} {2.4u+tr} 0)
RCLAMP CLAMP_S CLAMP 100
VSAMPLE SAMPLE_S 0 pwl(0 0 {tramp} {vdd} 6u {vdd} {6u+tr} 0)
RSAMPLE SAMPLE_S SAMPLE 100
* bus slot: BRST falls 100 ns and BAZ 110 ns into each slot; COLSEL 115-195 ns
.param tbrst=100n tbaz=110n tsel0=115n tsel1=195n
VBRST BRST_S 0 pwl(0 0 {tramp} {vdd} {6u+tbrst} {vdd} {6u+tbrst+tr} 0 6.2u 0 {6.2u+tr} {vdd} {6.2u+tbrst} {vdd} {6.2u+tbrst+tr} 0)
RBRST BRST_S BRST 100
VBAZ BAZ_S 0 pwl(0 0 {tramp} {vdd} {6u+tbaz} {vdd} {6u+tbaz+tr} 0 6.2u 0 {6.2u+tr} {vdd} {6.2u+tbaz} {vdd} {6.2u+tbaz+tr} 0)
RBAZ BAZ_S BAZ 100
VPSEL PSEL_S 0 pwl(0 0 {6u+tsel0} 0 {6u+tsel0+tr} {vdd} {6u+tsel1} {vdd} {6u+tsel1+tr} 0)
RPSEL PSEL_S PREV_COLSEL 100
VCSEL CSEL_S 0 pwl(0 0 {6.2u+tsel0} 0 {6.2u+tsel0+tr} {vdd} {6.2u+tsel1} {vdd} {6.2u+tsel1+tr} 0)
RCSEL CSEL_S COLSEL 100
* the previous column's follower output (about 1.5 V), stepped by prev_amp with the signal
VPREV PREV_S 0 pwl(0 0 {tramp} 1.5 3u 1.5 {3u+tr} {1.5+prev_amp})
RPREV PREV_S PREV_IN 1k
* the IP, its logic side at rest, and its output load
.include benches/ip_at_rest.inc
