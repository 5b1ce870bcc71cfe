* lsup: level shifter from the 1.2 V logic (VDDD) to a VDDA-level phase. Y follows A.
* Input inverter on VDDD (sg13_lv), hv NMOS pull-downs driven from A and its complement, hv PMOS
* cross-coupled pair, hv output inverter on VDDA. No static current in either state.
* Ports: A logic input (0..VDDD, from a sg13g2 standard cell), Y output (0..VDDA), VDDD, VDDA, VSS.
* Worst fight: VDDD 1.08 V against VDDA 3.6 V at sf (slow NMOS, fast PMOS).
.subckt lsup A Y VDDD VDDA VSS
* Complement of A on VDDD: thin-oxide inverter as the kit's sg13g2_inv_1 (W 0.74u / 1.12u L 0.13u);
* its gate sees VDDD only.
XMINN AB A VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
XMINP AB A VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u as=0.3248p ad=0.3248p ps=2.82u pd=2.82u
* Pull-downs: Vgs only VDDD. nmos_ss_cold L 0.45u at Vgs 1.08 V: 21.7 uA/um -> W 6u gives about
* 130 uA, eight times the pull-up below, so the pair flips at 1.08 V against 3.6 V.
XMN1 YB A VSS VSS sg13_hv_nmos w=6u l=0.45u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMN2 YI AB VSS VSS sg13_hv_nmos w=6u l=0.45u as=1.74p ad=1.74p ps=12.58u pd=12.58u
* Cross-coupled pull-ups: weak on purpose. pmos_ff_hot L 2u at Vsg 3.6 V: 32.6 uA/um -> W 0.5u
* gives at most 16 uA; it still charges the 10 fF node in a few ns.
XMP1 YB YI VDDA VDDA sg13_hv_pmos w=0.5u l=2u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP2 YI YB VDDA VDDA sg13_hv_pmos w=0.5u l=2u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* Output inverter on VDDA, W 2u / 4u: drives a switch gate and its wire (about 50 fF) in ns.
XMON Y YB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMOP Y YB VDDA VDDA sg13_hv_pmos w=4u l=0.4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* estimated wire load until drawn
cw_yi YI VSS 2f
cw_yb YB VSS 2f
.ends lsup
