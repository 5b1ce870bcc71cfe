* bias: mirrors and bias voltages from the bench's IBIAS (10 uA into IBIAS).
* No self-biased loop, so no start-up circuit is needed (architecture).
* Outputs: VBN, VBNC (column load), VBPS (sfbuf current source, review R3: its own bias),
* VOS (about 0.5 V, the gain stage's auto-bias level), and 10 uA sinks IBGS (gain stage),
* IBCT (bus amplifier), IBCMP (comparator): each block makes its own voltages from them.
* Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29 um).
.subckt bias IBIAS VBN VBNC VBPS VOS IBGS IBCT IBCMP VDDA VSS
* Master NMOS diode on IBIAS: the column sink's size (8u/4u), gm/ID about 6 at 10 uA (nmos_tt
* L4u: 1.17 uA/um), so colload mirrors 1:1. Every NMOS mirror below is the same unit.
XMN0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* VBN: the diode's gate voltage through 50 kohm of rppd (no DC current): with the mirrors'
* gate capacitance it filters the diode's noise off every mirror (a corner near 1 MHz).
XRVBN IBIAS VBN VSS rppd w=1u l=192u
* 10 uA sinks to the blocks (same unit as the master: 1:1)
XMN1 VBPS VBN VSS VSS sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMN2 IBGS VBN VSS VSS sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMN3 IBCT VBN VSS VSS sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMN4 IBCMP VBN VSS VSS sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* PMOS diode on VBPS: half the sfbuf current source (60u/1u at 10 uA, gm/ID 14 from pmos_tt
* L1u: 0.168 uA/um), so the follower gets 20 uA with Vdsat about 0.13 V.
XMP0 VBPS VBPS VDDA VDDA sg13_hv_pmos w=60u l=1u as=17.4p ad=17.4p ps=120.58u pd=120.58u
* Two 10 uA PMOS sources from the same diode: the cascode diode and the VOS resistor.
XMP1 VBNC VBPS VDDA VDDA sg13_hv_pmos w=60u l=1u as=17.4p ad=17.4p ps=120.58u pd=120.58u
XMP2 VOS VBPS VDDA VDDA sg13_hv_pmos w=60u l=1u as=17.4p ad=17.4p ps=120.58u pd=120.58u
* Cascode gate: a quarter-width diode (2u/4u) runs at twice the overdrive of the sink, so the
* colload cascode (8u/1u) leaves its sink about 0.3 V of Vds (low-voltage cascode).
XMCB VBNC VBNC VSS VSS sg13_hv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* VOS: 10 uA into 50 kohm of rppd (192 squares, w 1u): 0.5 V; the kit's rppd spreads about
* +-20 % over process, and OUT's start only needs to lie between about 0.4 and 0.6 V.
XRVOS VOS VSS VSS rppd w=1u l=192u
* VOS decoupling: 2 pF MIM holds VOS against the gain stage's plate switching at AZ release.
XCVOS VOS VSS cap_cmim w=36.5u l=36.5u
* estimated wire loads: bias lines running along the column
cw_vbn VBN VSS 50f
cw_ibias IBIAS VSS 20f
cw_vbnc VBNC VSS 50f
cw_vbps VBPS VSS 50f
cw_vos VOS VSS 50f
.ends bias
