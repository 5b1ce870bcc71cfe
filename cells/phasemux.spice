* phasemux: the gain stage's AZ and G5 phases. In readout (CAL_H low) they come from the bench
* (AZ, G5); in calibration (CAL_H high) from the logic through the level shifters (AZ_H, G5_H).
* Static hv CMOS on VDDA: Y = CAL_H ? X_H : X, as NAND-NAND, so outputs swing rail to rail.
* Ports: AZ, G5 (bench phases), AZ_H, G5_H (shifted logic), CAL_H, AZG, G5G (to gainstage),
* VDDA, VSS.
.subckt phasemux AZ G5 AZ_H G5_H CAL_H AZG G5G VDDA VSS
XI0 CAL_H CALB VDDA VSS phasemux_inv
XAZ AZ AZ_H CAL_H CALB AZG VDDA VSS phasemux_mux
XG5 G5 G5_H CAL_H CALB G5G VDDA VSS phasemux_mux
.ends phasemux

* one bit: Y = !( !(A & SB) & !(B & S) ), with S = CAL_H
.subckt phasemux_mux A B S SB Y VDDA VSS
XN1 A SB NA VDDA VSS phasemux_nand
XN2 B S NB VDDA VSS phasemux_nand
XN3 NA NB Y VDDA VSS phasemux_nand
* estimated wire load: the phase line to the gain stage's switches
cw_y Y VSS 20f
.ends phasemux_mux

.subckt phasemux_inv A Y VDDA VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMP Y A VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.348p ad=0.348p ps=2.98u pd=2.98u
.ends phasemux_inv

* NAND sized to drive the gain stage's switch gates and inverters in a few ns
.subckt phasemux_nand A B Y VDDA VSS
XMNA Y A NM VSS sg13_hv_nmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMNB NM B VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMPA Y A VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMPB Y B VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends phasemux_nand
