* bias: mirrors and bias voltages from the bench's IBIAS (10 uA into IBIAS).
* No self-biased loop, so no start-up circuit is needed (architecture).
* Outputs: VBN, VBNC (column load), VBPS (sfbuf current source, review R3: its own bias),
* VOS (about 0.5 V, the gain stage's auto-bias level), and 10 uA sinks IBCT (bus amplifier),
* IBCMP (comparator): each block makes its own voltages from them. Each column samples VBN and
* VBPS on its own hold capacitors and sinks its gain stage's 10 uA itself (cells/colbias.spice):
* the noise of these lines is common to every column of a row (design review D2).
* Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29 um).
.subckt bias IBIAS VBN VBNC VBPS VOS IBCT IBCMP VDDA VSS
* Master NMOS diode on IBIAS: the column sink's size (8u/4u), gm/ID about 6 at 10 uA (nmos_tt
* L4u: 1.17 uA/um), so colload mirrors 1:1. Every NMOS mirror below is the same unit.
XMN0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* VBN: the diode's gate voltage through 5 kohm of rppd onto a 2 pF MIM (36.5u square). The noise
* that the mirrors see is about kT/C of what holds VBN, whatever the resistor: with only the
* mirror gates (under 1 pF) behind 50 kohm the bias block gave 152 uV of the gain-1 noise at tt
* (noise bench, schematic). The capacitor is held at 2 pF by the start-up: IBIAS alone (10 uA)
* charges it, and with 10 pF VBN, VBPS and VOS had not settled when the bench's first row
* starts its auto-zero 2.2 us after the supply ramp (VOS -0.08 V, OUT starting at 0.05 V at ss,
* 3.6 V, -20 C: doc/failures.md F19, F34).
XRVBN IBIAS VBN VSS rppd w=1u l=19.2u
XCVBN VBN VSS cap_cmim w=36.5u l=36.5u
* 10 uA sinks to the blocks (same unit as the master: 1:1)
XMN1 VBPSD VBN VSS VSS sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMN3 IBCT VBN VSS VSS sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* IBCT ends on the bus amplifier's PMOS diode: 1 pF MIM to VDDA (25.8u square), with the diode's
* 1/gm (about 12 kohm) a corner near 13 MHz, takes the top of the sink's and the diode's noise off
* the amplifier; small, since the sink's 10 uA slews it at power-up (the gain stage's sink and its
* filter are in each column: cells/colbias.spice)
XCIBCT IBCT VDDA cap_cmim w=25.8u l=25.8u
XMN4 IBCMP VBN VSS VSS sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* PMOS diode on VBPS: half the sfbuf current source (60u/1u at 10 uA, gm/ID 14 from pmos_tt
* L1u: 0.168 uA/um), so the follower gets 20 uA with Vdsat about 0.13 V.
XMP0 VBPSD VBPSD VDDA VDDA sg13_hv_pmos w=60u l=1u as=17.4p ad=17.4p ps=120.58u pd=120.58u
* VBPS filter: 5 kohm rppd from the diode and 2 pF MIM (36.5u square) to VDDA (the PMOS gates'
* reference), as on VBN: the diode's noise would otherwise modulate the follower's current
XRVBPS VBPSD VBPS VSS rppd w=1u l=19.2u
XCVBPS VBPS VDDA cap_cmim w=36.5u l=36.5u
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
* estimated: the VBPS filter MIM's bottom plate on VDDA, 10 % of 2 pF
cw_cvbps VDDA VSS 0.2p
cw_vbpsd VBPSD VSS 10f
* estimated: the IBCT filter MIM's bottom plate on VDDA, 10 % of 1 pF
cw_cib VDDA VSS 0.1p
cw_vos VOS VSS 50f
.ends bias
