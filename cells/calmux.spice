* calmux: the gain stage's input source. CB = COL in readout (CAL_H low); in calibration
* (CAL_H high) CB = TAP2 (0.16 V) until STEP_H rises, then VSS: the calibration input step.
* Ports: COL, TAP2, CB, CAL_H, STEP_H (VDDA phases), VDDA, VSS.
.subckt calmux COL TAP2 CB CAL_H STEP_H VDDA VSS
* COL TG: COL spans 1.0 to 2.2 V, so both halves conduct; 10u/20u (Ron about 1 kohm) into
* Cin up to 3.2 pF: 3 ns, well inside the pixel follower's own settling.
XMCN COL CALB CB VSS sg13_hv_nmos w=10u l=0.45u as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMCP COL CAL_H CB VDDA sg13_hv_pmos w=20u l=0.4u as=5.8p ad=5.8p ps=40.58u pd=40.58u
* TAP2 and VSS switches: near ground an NMOS alone conducts well (Vgs about 3 V); W 4u
* gives Ron about 400 ohm: 1.4 ns into the column's 3.5 pF at gain 5 (sixteen of them in
* parallel, 25 ohm, beside the divider's 681 ohm at TAP2).
XMTAP TAP2 SELTAP CB VSS sg13_hv_nmos w=4u l=0.45u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMGND VSS SELGND CB VSS sg13_hv_nmos w=4u l=0.45u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* Decode on VDDA with minimum hv gates: CALB = !CAL_H; SELTAP = CAL_H & !STEP_H;
* SELGND = CAL_H & STEP_H. Break-before-make is not needed: TAP2 and VSS differ by 0.16 V.
XI1 CAL_H CALB VDDA VSS calmux_inv
XI2 STEP_H STEPB VDDA VSS calmux_inv
XN1 CAL_H STEPB NTAPB VDDA VSS calmux_nand
XI3 NTAPB SELTAP VDDA VSS calmux_inv
XN2 CAL_H STEP_H NGNDB VDDA VSS calmux_nand
XI4 NGNDB SELGND VDDA VSS calmux_inv
* estimated wire load: CB, the column input line to the gain stage
cw_cb CB VSS 20f
.ends calmux

.subckt calmux_inv A Y VDDA VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMP Y A VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.348p ad=0.348p ps=2.98u pd=2.98u
.ends calmux_inv

.subckt calmux_nand A B Y VDDA VSS
XMNA Y A NM VSS sg13_hv_nmos w=1.2u l=0.45u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMNB NM B VSS VSS sg13_hv_nmos w=1.2u l=0.45u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMPA Y A VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMPB Y B VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.348p ad=0.348p ps=2.98u pd=2.98u
.ends calmux_nand
