* comparator: calibration comparator. hv NMOS resistor-loaded preamp (gain about 10), StrongARM
* latch clocked by STROBE_H, NOR SR latch that holds Q from one strobe to the next.
* Q (VDDA level) goes high when INP > INM at the rising edge of STROBE_H.
* CAL_H low: the preamp tail and its mirror are off (no static current), IBCMP is left open (the
* bias block's sink pulls it down and draws nothing), and Q is forced low.
* Ports: INP INM inputs (common mode 1.2 to 2.0 V), STROBE_H latch clock (high = decide),
* CAL_H enable, Q output, IBCMP 10 uA sunk by the bias block, VDDA, VSS.
* All devices sg13_hv; every phase swings 0 to VDDA.
.subckt comparator INP INM STROBE_H CAL_H Q IBCMP VDDA VSS

* ---- enable: CALB_H = not CAL_H (VDDA inverter) ----
XMINVCN CALB_H CAL_H VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMINVCP CALB_H CAL_H VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ---- bias: IBCMP receiver and tail mirror (about 45 uA from VDDA while CAL_H is high,
* 10 uA of it the bias block's own; under 2 nA with CAL_H low, scratch runs tt to ff_hot) ----
* Receiver diode: gm/ID 8 at L 1u (pmos_tt: 0.745 uA/um) -> W 14u for 10 uA; low gm/ID for a
* mirror that tracks; IBCMP sits near VDDA - 1 V, well above the 0.4 V compliance.
XMPD PG PG VDDA VDDA sg13_hv_pmos w=14u l=1u as=4.06p ad=4.06p ps=28.58u pd=28.58u
* Enable switch in series with the diode: on when CALB_H is low; Vds about 10 mV at 10 uA.
XMPSW IBCMP CALB_H PG VDDA sg13_hv_pmos w=4u l=0.4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* Off: pulls PG to VDDA so the mirror output is cut when CAL_H is low.
XMPOFF PG CAL_H VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* Mirror output: same device as XMPD -> 10 uA into the NMOS diode.
XMPM NBN PG VDDA VDDA sg13_hv_pmos w=14u l=1u as=4.06p ad=4.06p ps=28.58u pd=28.58u
* NMOS diode: gm/ID 8 at L 1u (nmos_tt: 2.64 uA/um) -> W 4u for 10 uA.
XMND NBN NBN VSS VSS sg13_hv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* Off: holds NBN at VSS when CAL_H is low.
XMNOFF NBN CALB_H VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ---- preamp: NMOS pair, rppd loads, 20 uA tail ----
* Tail: 2 x XMND (W 8u L 1u) -> 20 uA; Vdsat about 0.25 V, so the pair's common source may fall
* to about 0.35 V (input common mode 1.2 V) before the tail leaves saturation.
XMNT TAIL NBN VSS VSS sg13_hv_nmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* Input pair: offset sets the size. Kit mismatch 7 mV um / sqrt(WL) per device: W 30u L 1u
* (30 um2) -> 1.8 mV sigma for the pair. At 10 uA each: 0.33 uA/um, gm/ID about 17 (nmos_tt L 1u,
* near weak inversion) -> gm about 0.17 mS. Scratch: 1.06 mV sigma over MOS mismatch seeds 1-8
* (tt, both ramp directions, including the latch), gain 11.1 at tt (9.7 ff_hot, 12.3 ss_cold).
XMIN1 OPAM INP TAIL VSS sg13_hv_nmos w=30u l=1u as=8.7p ad=8.7p ps=60.58u pd=60.58u
XMIN2 OPAP INM TAIL VSS sg13_hv_nmos w=30u l=1u as=8.7p ad=8.7p ps=60.58u pd=60.58u
* Loads: gain = gm R = 10 -> R about 60 kohm; rppd w 1u l 250u (about 65 kohm, 250 squares).
* Output common mode VDDA - 0.65 V. Resistor mismatch (1.5 % um / sqrt(250 um2)) adds < 0.1 mV.
XRL1 VDDA OPAM VSS rppd w=1u l=250u
XRL2 VDDA OPAP VSS rppd w=1u l=250u
* OPAP - OPAM = gain x (INP - INM).

* ---- StrongARM latch, clocked by STROBE_H ----
* Tail: W 4u L 0.45u, fast discharge of the common node.
XMST ST STROBE_H VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* Input pair: W 4u L 0.6u (2.4 um2): 6.4 mV sigma, divided by the preamp gain -> about 0.6 mV.
* XMLI1 on OPAP: when INP > INM, X1 and then LM fall first.
XMLI1 X1 OPAP ST VSS sg13_hv_nmos w=4u l=0.6u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMLI2 X2 OPAM ST VSS sg13_hv_nmos w=4u l=0.6u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* Cross-coupled NMOS: W 2u L 0.45u.
XMLN1 LM LP X1 VSS sg13_hv_nmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMLN2 LP LM X2 VSS sg13_hv_nmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* Cross-coupled PMOS: W 2u L 0.4u.
XMLP1 LM LP VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMLP2 LP LM VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* Precharge to VDDA while STROBE_H is low: outputs and the internal nodes, W 1u L 0.4u.
XMPR1 LM STROBE_H VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMPR2 LP STROBE_H VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMPR3 X1 STROBE_H VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMPR4 X2 STROBE_H VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ---- latch output buffers: equal, state-independent loads on LM and LP ----
* SR gates hung on LM and LP directly would load them by a gate capacitance that depends on the
* latch state (2 mV of decision-dependent offset in a first run). W 1u / 2u.
XMBMN SETH LM VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMBMP SETH LM VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMBPN RSTH LP VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMBPP RSTH LP VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ---- SR latch: NOR pair, set by SETH (INP > INM), reset by RSTH ----
* QI = NOR(RSTH, QIB, CALB_H): CAL_H low forces QI = 0, which is also the latch's defined start.
* QIB = NOR(SETH, QI). NMOS W 1u L 0.45u; PMOS stacks W 3u (three) and 2u (two) L 0.4u.
XMS1P1 S1A RSTH VDDA VDDA sg13_hv_pmos w=3u l=0.4u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMS1P2 S1B QIB S1A VDDA sg13_hv_pmos w=3u l=0.4u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMS1P3 QI CALB_H S1B VDDA sg13_hv_pmos w=3u l=0.4u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMS1N1 QI RSTH VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMS1N2 QI QIB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMS1N3 QI CALB_H VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMS2P1 S2A SETH VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMS2P2 QIB QI S2A VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMS2N1 QIB SETH VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMS2N2 QIB QI VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ---- output: two inverters, Q = QI; Q low whenever CAL_H is low ----
XMO1N QN QI VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMO1P QN QI VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* Output inverter: W 1u / 2u, drives the lsdown input (a few fF).
XMOUTN Q QN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMOUTP Q QN VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* estimated wire load until drawn: preamp outputs (equal), latch outputs (equal), Q
cw_opam OPAM VSS 5f
cw_opap OPAP VSS 5f
cw_lm LM VSS 3f
cw_lp LP VSS 3f
cw_q Q VSS 5f
.ends comparator
