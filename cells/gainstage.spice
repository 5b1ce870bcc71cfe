* gainstage: auto-zeroed, switched-MIM in-column gain stage of Kowgain (gain 1 or 5, 5-bit trim)
*
* Ports
*   CB      input: the column line after calmux (source impedance about a transmission gate)
*   OUT     amplifier output (drain of the NMOS and PMOS cascodes)
*   OUTF    output-side node of the feedback network (AZ switch, Cf, X and trim plates).
*           cells/column.spice joins OUT and OUTF into one net; they are split only so that
*           benches/stab_gs.sp can insert a Tian probe (voltage and current injection) between them.
*   AZ      auto-zero phase, 0 / VDDA: G shorted to OUTF, feedback far plates on VOS
*   G5      gain select, 0 / VDDA: high = gain 5 (X moves to the input side)
*   T0..T4  trim bits, 0 / VDDA, T4 the MSB: high puts the unit's far plate on the feedback node
*   VOS     output start level, about 0.5 V from the bias block
*   IBGS    bias input: the bias block's NMOS mirror sinks 10 uA from it (sits near VDDA - 0.8 V)
*   VDDA VSS  3.0 - 3.6 V analog supply and ground
*
* Amplifier: cascoded common source, hv NMOS input M1, NMOS cascode M2, PMOS cascode M3 and
* PMOS source M4, 20 uA. OUT swings 0.5 V (VOS) to about 1.3 V, so the NMOS stack is the
* tight side: VCN holds the input drain near 0.2 V. VBP, VCP, VCN are made here from IBGS.
* Current from VDDA: about 42 uA at tt (10 uA IBGS, 2 x 5 uA bias branches, 20 uA signal).
*
* Feedback (one MIM unit u = 1.15 um x 1.15 um = 2.17 fF; each element one cap_cmim sized to
* n units of value; PLUS, the top plate, on the high-impedance node G):
*   Cin 960 u (CB side), X 640 u, Cf fixed 304 u, trim 1, 2, 4, 8, 16 u (mid-code 16).
*   gain 1 (G5 low):  Cin = 960 u, Cf = 304 + 16 + 640 = 960 u            -> 1.000
*   gain 5 (G5 high): Cin = 960 + 640 = 1600 u, Cf = 320 u, beta 1/6       -> 5.000
*   (at low frequency M1's Cgd, multiplied by gm1 ro1 at the cascode node, adds about 1.6 pF on
*   G: stab_gs reads beta 0.11 at gain 5 and A0 beta 59 dB at tt, a 0.1 % static gain error)
* Auto-bias (review R3): while AZ is high, G sits on OUTF (amplifier at its own Vgs) and the
* far-plate node FB of Cf (with X at gain 1 and the selected trim units) sits on VOS; when AZ
* falls FB moves to OUTF, so OUT starts at VOS whatever the threshold is.
* Switch nodes: FB = Cf far plate (VOS during AZ, else OUTF); XF = X far plate (FB at gain 1,
* CB at gain 5); TF0..TF4 = trim unit far plates (FB when the bit is high, else VSS).
* Complements come from inverters on VDDA inside this cell.
* Sizes from the project's gm/ID tables (build/gmid, W = 10 um, |Vds| = 1 V, tt unless noted).

.subckt gainstage CB OUT OUTF AZ G5 T0 T1 T2 T3 T4 VOS IBGS VDDA VSS

* ---- bias: VBP from IBGS, VCN and VCP from two 5 uA branches --------------------------------
* PMOS diode receiving IBGS: gm/ID 10 at L 2u (0.205 uA/um) -> W 50u for 10 uA; Vsg about 0.8 V
XMPD  IBGS IBGS VDDA VDDA sg13_hv_pmos w=50u l=2u as=14.5p ad=14.5p ps=100.58u pd=100.58u
* branch A source: half of MPD, 5 uA into the VCN stack
XMPA  VCN IBGS VDDA VDDA sg13_hv_pmos w=25u l=2u as=7.25p ad=7.25p ps=50.58u pd=50.58u
* VCN stack: MNC2 a 1/4 replica of the cascode M2 (same current density, gm/ID 18 at L 2u);
* MNC1 below it, gate at VCN, narrow (2u/2u, set by op sweep) so that it drops 0.22 V at tt:
* VCN = Vgs2 + 0.22 V holds the input drain NN at 0.22 V and tracks M2's threshold and body effect.
XMNC2 VCN VCN NNC VSS sg13_hv_nmos w=37u l=2u as=10.73p ad=10.73p ps=74.58u pd=74.58u
XMNC1 NNC VCN VSS VSS sg13_hv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* branch B: a copy of the VCN stack sinks 5 uA from the VCP stack
XMNB1 NNB VCN VSS VSS sg13_hv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMNB2 VCP VCN NNB VSS sg13_hv_nmos w=37u l=2u as=10.73p ad=10.73p ps=74.58u pd=74.58u
* VCP stack: MPC2 a 1/4 replica of the cascode M3 (gm/ID 14 at L 1u: 0.168 uA/um); MPC1 above
* it, gate at VCP, 3u/2u (set by op sweep), drops 0.31 V at tt, so the source M4 keeps Vsd 0.31 V.
XMPC1 NPC VCP VDDA VDDA sg13_hv_pmos w=3u l=2u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMPC2 VCP VCP NPC VDDA sg13_hv_pmos w=30u l=1u as=8.7p ad=8.7p ps=60.58u pd=60.58u

* ---- amplifier, 20 uA -----------------------------------------------------------------------
* M1 input: gm/ID 18 at L 1u (0.27 uA/um) -> W 74u; gm about 0.36 mS, gm/gds 129, Cgg 0.15 pF
XM1 NN G VSS VSS sg13_hv_nmos w=74u l=1u as=21.46p ad=21.46p ps=148.58u pd=148.58u
* M2 NMOS cascode: gm/ID 18 at L 2u (0.123 uA/um) -> W 148u. At OUT = VOS = 0.5 V the NMOS pair
* has Vds 0.22 / 0.28 V only and sets A0 (gm1 ro1 about 53 there); L 2u doubles gm2 ro2: A0 at
* OUT 0.5 V went from 73 to 78 dB at tt (scratch DC sweep, build/work/gainstage/a0.sp)
XM2 OUT VCN NN VSS sg13_hv_nmos w=148u l=2u as=42.92p ad=42.92p ps=296.58u pd=296.58u
* M3 PMOS cascode: gm/ID 14 at L 1u (0.168 uA/um) -> W 120u; gm/gds 946
XM3 OUT VCP NP VDDA sg13_hv_pmos w=120u l=1u as=34.8p ad=34.8p ps=240.58u pd=240.58u
* M4 PMOS source, 2 x MPD: gm/ID 10 at L 2u -> W 100u for 20 uA; gm/gds 1714, PMOS side >> NMOS
XM4 NP IBGS VDDA VDDA sg13_hv_pmos w=100u l=2u as=29p ad=29p ps=200.58u pd=200.58u

* ---- phase complements, inverters on VDDA (static, minimum hv sizes) ------------------------
XIAZN  AZ_B AZ VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XIAZP  AZ_B AZ VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XIG5N  G5_B G5 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XIG5P  G5_B G5 VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XIT0N  T0_B T0 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XIT0P  T0_B T0 VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XIT1N  T1_B T1 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XIT1P  T1_B T1 VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XIT2N  T2_B T2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XIT2P  T2_B T2 VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XIT3N  T3_B T3 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XIT3P  T3_B T3 VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XIT4N  T4_B T4 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XIT4P  T4_B T4 VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ---- switches (all nodes they touch stay below 1.4 V, so NMOS alone, except the CB side) -----
* auto-zero: G to OUTF; minimum size, its charge (about 0.7 fC) sits on 2-3 pF of G
XSAZ  G AZ OUTF VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* FB to VOS during AZ (VOS has about 10 kohm source impedance; no current after settling)
XSFV  FB AZ VOS VSS sg13_hv_nmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* FB to OUTF after AZ: in the loop, wide so Ron x Cf (about 0.3 kohm x 2 pF) stays far above the UGF
XSFO  FB AZ_B OUTF VSS sg13_hv_nmos w=10u l=0.45u as=2.9p ad=2.9p ps=20.58u pd=20.58u
* X far plate to FB at gain 1 (in the loop, wide like XSFO)
XSXF  XF G5_B FB VSS sg13_hv_nmos w=10u l=0.45u as=2.9p ad=2.9p ps=20.58u pd=20.58u
* X far plate to CB at gain 5: transmission gate, CB reaches 2.5 V at ff and 3.6 V
XSXCN XF G5 CB VSS sg13_hv_nmos w=4u l=0.45u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XSXCP XF G5_B CB VDDA sg13_hv_pmos w=8u l=0.4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* trim units: far plate to FB when the bit is high, to VSS when low (never floating)
XST0  TF0 T0 FB VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XSL0  TF0 T0_B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XST1  TF1 T1 FB VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XSL1  TF1 T1_B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XST2  TF2 T2 FB VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XSL2  TF2 T2_B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XST3  TF3 T3 FB VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XSL3  TF3 T3_B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XST4  TF4 T4 FB VSS sg13_hv_nmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XSL4  TF4 T4_B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ---- MIM array (square plates sized to n units of 2.168 fF, 1.5 fF/um2 + 40 aF/um) -----------
* Cin 960 u = 2.081 pF
XCIN G CB  cap_cmim w=37.194u l=37.194u
* X 640 u = 1.387 pF
XCX  G XF  cap_cmim w=30.359u l=30.359u
* Cf fixed 304 u = 0.659 pF
XCF  G FB  cap_cmim w=20.907u l=20.907u
* trim 1, 2, 4, 8, 16 u
XCT0 G TF0 cap_cmim w=1.15u l=1.15u
XCT1 G TF1 cap_cmim w=1.648u l=1.648u
XCT2 G TF2 cap_cmim w=2.352u l=2.352u
XCT3 G TF3 cap_cmim w=3.347u l=3.347u
XCT4 G TF4 cap_cmim w=4.756u l=4.756u

* ---- estimated parasitics -----------------------------------------------------------------
* MIM bottom plates, 10 % of each cap to VSS: estimated wire load until drawn
cw_cin  CB  VSS 208f
cw_cx   XF  VSS 139f
cw_cf   FB  VSS 66f
cw_ct0  TF0 VSS 0.22f
cw_ct1  TF1 VSS 0.43f
cw_ct2  TF2 VSS 0.87f
cw_ct3  TF3 VSS 1.7f
cw_ct4  TF4 VSS 3.5f
* G (top plates and the input gate) and OUT (to sfbuf and cmpin): estimated wire load until drawn
cw_g    G   VSS 20f
cw_out  OUT VSS 30f
.ends gainstage
