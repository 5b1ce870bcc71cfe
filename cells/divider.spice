* divider: calibration reference taps from VREF, 15 equal rppd units (review R5).
* TAP2 = VREF x 2/15 (0.16 V, the calibration input step), TAP10 = VREF x 10/15 (0.8 V, the
* reference for five times that step); TAP10/TAP2 = 5 by unit count alone, whatever VREF or the
* switch resistance. Units of 8 um x 75 um = 600 um2 (rppd mismatch 1.5 % um / sqrt(area):
* 0.06 % a unit, ratio sigma about 0.05 %), about 2.44 kohm each; to be drawn common centroid
* with a dummy at each end.
* Off outside calibration: an NMOS switch at the VREF end, gate CAL_H (VDDA phase).
* Ports: VREF, CAL_H, TAP2, TAP10, VSS.
.subckt divider VREF CAL_H TAP2 TAP10 VSS
* Switch: W 20u L 0.45u, Vgs 2 V, Ron about 60 ohm (in series with the whole string: does not
* touch the ratio); the string draws 33 uA from VREF only while CAL_H is high.
XMSW VREF CAL_H NTOP VSS sg13_hv_nmos w=20u l=0.45u as=5.8p ad=5.8p ps=40.58u pd=40.58u
XR15 NTOP N14 VSS rppd w=8u l=75u
XR14 N14 N13 VSS rppd w=8u l=75u
XR13 N13 N12 VSS rppd w=8u l=75u
XR12 N12 N11 VSS rppd w=8u l=75u
XR11 N11 TAP10 VSS rppd w=8u l=75u
XR10 TAP10 N9 VSS rppd w=8u l=75u
XR9 N9 N8 VSS rppd w=8u l=75u
XR8 N8 N7 VSS rppd w=8u l=75u
XR7 N7 N6 VSS rppd w=8u l=75u
XR6 N6 N5 VSS rppd w=8u l=75u
XR5 N5 N4 VSS rppd w=8u l=75u
XR4 N4 N3 VSS rppd w=8u l=75u
XR3 N3 TAP2 VSS rppd w=8u l=75u
XR2 TAP2 N1 VSS rppd w=8u l=75u
XR1 N1 VSS VSS rppd w=8u l=75u
* The row's two end dummies (8u x 75u, both ends and body on VSS) are drawn in the layout only:
* they carry no current, LVS drops shorted dummies, and as simulated devices with all three
* terminals on one node the kit's r3_cmc model went singular on some mismatch draws
* (doc/failures.md, F15).
* estimated wire loads: the tap lines to calmux and cmpin
cw_tap2 TAP2 VSS 50f
cw_tap10 TAP10 VSS 50f
.ends divider
