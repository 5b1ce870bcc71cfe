* pixel3t: 3T pixel for the Kowgain bench (the pixel stays in the bench; its photodiode is a
* bench capacitance and current on PD).
* Ports: COL column line, RSTPIX_N reset (low = reset, VDDA phase), SELPIX_N select (low =
* selected, VDDA phase), PD photodiode node, VDDA, VSS.
* Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29 um) for one finger.
* Reset level below VDDA (review D5): the reset PMOS's drain is the follower's drain DSF, a
* switched pixel drain behind the select PMOS, so PD resets to VDDA less the select's drop at
* the column current. A hard reset to VDDA left PD 26 mV above VDDA after the reset gate's rise
* (its kick), and the reset PMOS, then at Vsg +26 mV, leaked PD back 4.1 mV before SAMPLE at
* ff_hot. Here PD ends 83 to 134 mV below VDDA after the kick and the reset PMOS is off by that
* much. The pixel resets only while its row is selected (every bench resets a selected row).
* Scratch copies of the offset bench (nominal, schematic pixel, extracted gain stage, dark row):
*   corner                      tt     ss_cold  ss_hot  ff_hot
*   VDDA - PD in reset (mV)     111    120      159     110
*   VDDA - PD at 2.45 us (mV)   86     99       134     83
*   PD drift 2.45-5.95 us (mV)  0.007  0.003    0.020   0.144  (hard reset: 0.021 tt, 4.09 ff_hot)
*   COL at the clamp (V)        2.111  1.768    1.753   2.452  (hard reset: 2.209 tt, 2.550 ff_hot)
.subckt pixel3t COL RSTPIX_N SELPIX_N PD VDDA VSS
* Hard PMOS reset (an NMOS reset would stop a Vth short of its drain, architecture), to DSF.
* Minimum-ish size: it only charges 10 fF; small W keeps its kick and leakage on PD small.
XMRST PD RSTPIX_N DSF VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* Source follower, hv NMOS: gm/ID about 12 at 10 uA (L 0.5u table: ~2.5 uA/um -> W 4u);
* its gate (~5 fF with overlap) adds to PD's 10 fF; gm ~ 0.12 mS keeps COL settling < 100 ns.
* Its drain sits ~25 mV below its gate after the reset: saturated with a Vth of margin.
XMSF DSF PD COL VSS sg13_hv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* Select by a PMOS in the drain, so COL keeps the headroom of the follower's source (arch.).
* W 1u L 1u, in triode at Vsg = VDDA: about 11 kohm (tt), so the 10 uA column load drops 0.11 V
* at tt and ff_hot, 0.12 to 0.16 V at ss: the reset level's margin below VDDA, which stays
* several times the reset's kick (21 to 28 mV) and costs COL no more than 0.16 V of its bottom
* (W 1u L 2u doubled the drop, 0.24 V at ff_hot and 0.33 V at ss_hot, for a drift of 0.026 mV
* instead of 0.144 at ff_hot: both far under the offset row's 0.5 mV).
XMSEL DSF SELPIX_N VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* estimated wire load: pixel-internal drain node
cw_dsf DSF VSS 2f
.ends pixel3t
