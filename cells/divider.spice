* divider: calibration reference taps from VREF, 15 equal rppd units (review R5).
* TAP2 = VREF x 2/15 (0.16 V, the calibration input step), TAP10 = VREF x 10/15 (0.8 V, the
* reference for five times that step); TAP10/TAP2 = 5 by unit count alone, whatever VREF or the
* switch resistance.
* Units of 20 um x 30 um = 600 um2 (rppd mismatch 1.5 % um / sqrt(area): 0.06 % a unit, ratio
* sigma about 0.05 %), 1.5 squares, about 393 ohm each (260 ohm/sq, 35 ohm um a contact); to be
* drawn common centroid with a dummy at each end.
* Resistance, from the load of the sixteen-column group: in every trial all sixteen columns put
* their gain stage's input side on TAP2 (gain 5: 1600 units, about 3.5 pF a column, 56 pF in
* all), which STEP's fall at the trial's clock 0 discharges to VSS and the auto-zero's release at
* clock 1 kicks by about 10 mV; the comparator's reset is released 1.0 and 0.5 us after these.
* TAP2 sees 2 x 13 / 15 units, 681 ohm: 38 ns with 56 pF (about 46 ns at ss with the worst-case
* resistor and MIM), so the kick is down by e^-10 or more at the reset's release. TAP10 sees
* 10 x 5 / 15 units, 1.31 kohm, into sixteen cmpin reference sides (about 16 pF): 21 ns, against
* 1.0 us from STEP to the strobe (doc/failures.md F72).
* Off outside calibration: an NMOS switch at the VREF end, gate CAL_H (VDDA phase); the string
* draws about 0.2 mA from VREF only while CAL_H is high (VREF 1.2 V through 100 ohm sits about
* 20 mV lower then, which moves both taps alike).
* Ports: VREF, CAL_H, TAP2, TAP10, VSS.
.subckt divider VREF CAL_H TAP2 TAP10 VSS
* Switch: W 20u L 0.45u, Vgs about 1.8 V at VDDA 3.0 V, Ron about 60 ohm, 1 % of the string (in
* series with the whole string: does not touch the ratio).
XMSW VREF CAL_H NTOP VSS sg13_hv_nmos w=20u l=0.45u as=5.8p ad=5.8p ps=40.58u pd=40.58u
XR15 NTOP N14 VSS rppd w=20u l=30u
XR14 N14 N13 VSS rppd w=20u l=30u
XR13 N13 N12 VSS rppd w=20u l=30u
XR12 N12 N11 VSS rppd w=20u l=30u
XR11 N11 TAP10 VSS rppd w=20u l=30u
XR10 TAP10 N9 VSS rppd w=20u l=30u
XR9 N9 N8 VSS rppd w=20u l=30u
XR8 N8 N7 VSS rppd w=20u l=30u
XR7 N7 N6 VSS rppd w=20u l=30u
XR6 N6 N5 VSS rppd w=20u l=30u
XR5 N5 N4 VSS rppd w=20u l=30u
XR4 N4 N3 VSS rppd w=20u l=30u
XR3 N3 TAP2 VSS rppd w=20u l=30u
XR2 TAP2 N1 VSS rppd w=20u l=30u
XR1 N1 VSS VSS rppd w=20u l=30u
* The row's two end dummies (20u x 30u, both ends and body on VSS) are drawn in the layout only:
* they carry no current, LVS drops shorted dummies, and as simulated devices with all three
* terminals on one node the kit's r3_cmc model went singular on some mismatch draws
* (doc/failures.md, F15).
* estimated wire loads: the tap lines to calmux and cmpin
cw_tap2 TAP2 VSS 50f
cw_tap10 TAP10 VSS 50f
.ends divider
