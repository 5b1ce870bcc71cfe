* lsdown: level shifter from a VDDA-level signal to the 1.2 V logic (VDDD). Y follows A.
* Thick-oxide (sg13_hv) inverter on VDDD takes the 3.3 V swing on its gates; a thin-oxide
* inverter on VDDD restores the edge. No thin-oxide gate sees more than VDDD, no static current
* (A at VDDA turns the hv PMOS off hard, Vsg = VDDD - VDDA < 0).
* Ports: A input (0..VDDA, the comparator's Q), Y output (0..VDDD, to the calibration logic),
* VDDD, VDDA (unused: no device needs it; kept for the common shifter port list), VSS.
.subckt lsdown A Y VDDD VDDA VSS
* hv PMOS on VDDD, n-well at VDDD: pulls up with Vsg = VDDD only. pmos_ss_cold L 0.4u at 1.08 V:
* 6.2 uA/um -> W 4u gives 25 uA into a few fF.
XMHP YB A VDDD VDDD sg13_hv_pmos w=4u l=0.4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* hv NMOS: Vgs = VDDA, strong at minimum size.
XMHN YB A VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* Thin-oxide inverter on VDDD as the kit's sg13g2_inv_1 (W 0.74u / 1.12u L 0.13u).
XMLN Y YB VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
XMLP Y YB VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u as=0.3248p ad=0.3248p ps=2.82u pd=2.82u
* estimated wire load until drawn
cw_yb YB VSS 2f
.ends lsdown
