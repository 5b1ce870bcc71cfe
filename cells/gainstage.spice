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
* Feedback (MIM unit u = 1.15 um x 1.15 um = 2.17 fF; Cin, X and Cf drawn as main units of 16 u,
* the trim as units u, see the MIM array below; PLUS, the top plate, on the high-impedance node G):
*   Cin 960 u (CB side), X 640 u, Cf fixed 304 u, trim 1, 2, 4, 8, 16 u (mid-code 16).
*   gain 1 (G5 low):  Cin = 960 u, Cf = 304 + 16 + 640 = 960 u            -> 1.000
*   gain 5 (G5 high): Cin = 960 + 640 = 1600 u, Cf = 320 u, beta 1/6       -> 5.000
*   (at low frequency M1's Cgd, multiplied by gm1 ro1 at the cascode node, adds about 1.6 pF on
*   G: stab_gs reads beta 0.11 at gain 5 and A0 beta 59 dB at tt on the schematic with its
*   former wire-load estimates, 61.3 dB on the extracted layout, `signoff run
*   signoff/gainstage.toml`, tt: a 0.1 % static gain error)
* Trim: all five bits from the same unit u with the same wiring, so that their extracted weights
* stay binary (doc/design_review.rst B11): G to TF0..TF4 2.43, 4.82, 9.56, 19.05, 38.07 fF on the
* extracted layout (`signoff extract signoff/gainstage.toml gainstage`, MIM at tt plus Magic's
* wiring: about 0.21 fF a unit on its 2.17 fF). With bit 4 as one main unit they were 2.97, 4.80,
* 9.54, 18.98, 35.64 fF, and the carry from code 15 to 16 raised the gain. gain_read at gain 5,
* tt, nominal, extracted (`signoff sim signoff/drift/kowgain_drift.toml gain_read --corner tt
* --samples 0 --at trim=N`): each of the 31 steps lowers the gain by 0.305 to 0.358 %, 0.99 to
* 1.10 times the schematic's step at that code (with `--schematic`; its code-4 run stopped on a
* timestep too small); 5.246 at code 0, 4.966 at 16, 4.729 at 31. The
* 16 u of mid-code weigh 2.4 fF more than a main unit, so mid-code sits 0.68 % low (cal bench,
* tt, nominal, extracted: err_precal_pct -0.68, trim code 14, gain5 4.9987; at ff_hot over 8
* samples, `signoff sim signoff/kowgain.toml cal --corner ff_hot --samples 8`: gain5 4.9931 to
* 5.0127, err_precal_pct -0.82 to -0.67).
* Auto-bias (review R3): while AZ is high, G sits on OUTF (amplifier at its own Vgs) and the
* far-plate node FB of Cf (with X at gain 1 and the selected trim units) sits on VOS; when AZ
* falls FB moves to OUTF, so OUT starts at VOS whatever the threshold is.
* Switch nodes: FB = Cf far plate (VOS during AZ, else OUTF); XF = X far plate (FB at gain 1,
* CB at gain 5); TF0..TF4 = trim unit far plates (FB when the bit is high, else VSS).
* Complements come from inverters on VDDA inside this cell.
* Sizes from the project's gm/ID tables (build/gmid, W = 10 um, |Vds| = 1 V, tt unless noted).
* Drawn: layout/gainstage.py (build/gds/gainstage.gds); this netlist follows its units and
* fingers (junction areas as drawn), and the wire loads come with the extraction
* (signoff/gainstage.toml). M1, M2 and M3 have a dummy finger at each end (gate, drain and
* source on the device's source net, not listed here).

.subckt gainstage CB OUT OUTF AZ G5 T0 T1 T2 T3 T4 VOS IBGS VDDA VSS

* ---- bias: VBP from IBGS, VCN and VCP from two 5 uA branches --------------------------------
* PMOS diode receiving IBGS: gm/ID 10 at L 2u (0.205 uA/um) -> W 50u for 10 uA; Vsg about 0.8 V
* drawn as 5 fingers of 10u
XMPD  IBGS IBGS VDDA VDDA sg13_hv_pmos w=50u l=2u as=11p ad=11p ps=62.2u pd=62.2u
* branch A source: half of MPD, 5 uA into the VCN stack
* drawn as 5 fingers of 5u
XMPA  VCN IBGS VDDA VDDA sg13_hv_pmos w=25u l=2u as=5.5p ad=5.5p ps=32.2u pd=32.2u
* VCN stack: MNC2 a 1/4 replica of the cascode M2 (same current density, gm/ID 18 at L 2u);
* MNC1 below it, gate at VCN, narrow (2u/2u, set by op sweep) so that it drops 0.22 V at tt:
* VCN = Vgs2 + 0.22 V holds the input drain NN at 0.22 V and tracks M2's threshold and body effect.
* MNC2 and MNB2 drawn as 4 fingers of 9.25u
XMNC2 VCN VCN NNC VSS sg13_hv_nmos w=37u l=2u as=9.805p ad=7.03p ps=57.62u pd=38.52u
XMNC1 NNC VCN VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* branch B: a copy of the VCN stack sinks 5 uA from the VCP stack
XMNB1 NNB VCN VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB2 VCP VCN NNB VSS sg13_hv_nmos w=37u l=2u as=9.805p ad=7.03p ps=57.62u pd=38.52u
* VCP stack: MPC2 a 1/4 replica of the cascode M3 (gm/ID 14 at L 1u: 0.168 uA/um); MPC1 above
* it, gate at VCP, 3u/2u (set by op sweep), drops 0.31 V at tt, so the source M4 keeps Vsd 0.31 V.
XMPC1 NPC VCP VDDA VDDA sg13_hv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* MPC2 drawn as 3 fingers of 10u
XMPC2 VCP VCP NPC VDDA sg13_hv_pmos w=30u l=1u as=7.2p ad=7.2p ps=41.44u pd=41.44u

* ---- amplifier, 20 uA -----------------------------------------------------------------------
* M1 input: gm/ID 18 at L 1u (0.27 uA/um) -> W 74u; gm about 0.36 mS, gm/gds 129, Cgg 0.15 pF
* drawn as 8 fingers of 9.25u, a dummy at each end
XM1 NN G VSS VSS sg13_hv_nmos w=74u l=1u as=17.57p ad=14.06p ps=96.3u pd=77.04u
* M2 NMOS cascode: gm/ID 18 at L 2u (0.123 uA/um) -> W 148u. At OUT = VOS = 0.5 V the NMOS pair
* has Vds 0.22 / 0.28 V only and sets A0 (gm1 ro1 about 53 there); L 2u doubles gm2 ro2: A0 at
* OUT 0.5 V went from 73 to 78 dB at tt (scratch DC sweep, build/work/gainstage/a0.sp)
* drawn as 16 fingers of 9.25u, a dummy at each end
XM2 OUT VCN NN VSS sg13_hv_nmos w=148u l=2u as=31.64p ad=28.12p ps=173.3u pd=154.1u
* M3 PMOS cascode: gm/ID 14 at L 1u (0.168 uA/um) -> W 120u; gm/gds 946
* drawn as 12 fingers of 10u, a dummy at each end
XM3 OUT VCP NP VDDA sg13_hv_pmos w=120u l=1u as=26.6p ad=22.8p ps=145.3u pd=124.6u
* M4 PMOS source, 2 x MPD: gm/ID 10 at L 2u -> W 100u for 20 uA; gm/gds 1714, PMOS side >> NMOS
* drawn as 10 fingers of 10u
XM4 NP IBGS VDDA VDDA sg13_hv_pmos w=100u l=2u as=22p ad=19p ps=124.4u pd=103.8u

* ---- phase complements, inverters on VDDA (static, minimum hv sizes) ------------------------
XIAZN  AZ_B AZ VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIAZP  AZ_B AZ VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIG5N  G5_B G5 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIG5P  G5_B G5 VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIT0N  T0_B T0 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT0P  T0_B T0 VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIT1N  T1_B T1 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT1P  T1_B T1 VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIT2N  T2_B T2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT2P  T2_B T2 VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIT3N  T3_B T3 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT3P  T3_B T3 VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIT4N  T4_B T4 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT4P  T4_B T4 VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- switches (all nodes they touch stay below 1.4 V, so NMOS alone, except the CB side) -----
* auto-zero: G to OUTF; minimum size, its charge (about 0.7 fC) sits on 2-3 pF of G
XSAZ  G AZ OUTF VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* FB to VOS during AZ (VOS has about 10 kohm source impedance; no current after settling)
XSFV  FB AZ VOS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* FB to OUTF after AZ: in the loop, wide so Ron x Cf (about 0.3 kohm x 2 pF) stays far above the UGF
* (drawn as 2 fingers of 5u; XSXF likewise)
XSFO  FB AZ_B OUTF VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=1.9p ps=21.36u pd=10.76u
* X far plate to FB at gain 1 (in the loop, wide like XSFO)
XSXF  XF G5_B FB VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=1.9p ps=21.36u pd=10.76u
* X far plate to CB at gain 5: transmission gate, CB reaches 2.5 V at ff and 3.6 V
XSXCN XF G5 CB VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* (PMOS drawn as 2 fingers of 4u)
XSXCP XF G5_B CB VDDA sg13_hv_pmos w=8u l=0.4u as=2.72p ad=1.52p ps=17.36u pd=8.76u
* trim units: far plate to FB when the bit is high, to VSS when low (never floating)
XST0  TF0 T0 FB VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSL0  TF0 T0_B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XST1  TF1 T1 FB VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSL1  TF1 T1_B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XST2  TF2 T2 FB VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSL2  TF2 T2_B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XST3  TF3 T3 FB VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSL3  TF3 T3_B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XST4  TF4 T4 FB VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSL4  TF4 T4_B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- MIM array, repeated as drawn by layout/gainstage.py, inside a ring of dummy units (both
* plates on VSS, not listed: no element between two nodes of one net). Main unit of 16 u
* (4.755 um square, 1.5 fF/um2 + 40 aF/um = 34.68 fF): 12 x 10 in common centroid, Cin, X, Cf
* and one held off. Above them the trim array of units u (1.15 um square, 2.168 fF): two rows of
* 16 with the 31 trim units, a spare and a dummy at each row end, every unit with the same
* Via4 and stub to its bit's line. Bottom-plate capacitance to substrate comes with the extraction.
* Cin 60 main units = 960 u (2.081 pF)
XCIN01 G CB cap_cmim w=4.755u l=4.755u
XCIN02 G CB cap_cmim w=4.755u l=4.755u
XCIN03 G CB cap_cmim w=4.755u l=4.755u
XCIN04 G CB cap_cmim w=4.755u l=4.755u
XCIN05 G CB cap_cmim w=4.755u l=4.755u
XCIN06 G CB cap_cmim w=4.755u l=4.755u
XCIN07 G CB cap_cmim w=4.755u l=4.755u
XCIN08 G CB cap_cmim w=4.755u l=4.755u
XCIN09 G CB cap_cmim w=4.755u l=4.755u
XCIN10 G CB cap_cmim w=4.755u l=4.755u
XCIN11 G CB cap_cmim w=4.755u l=4.755u
XCIN12 G CB cap_cmim w=4.755u l=4.755u
XCIN13 G CB cap_cmim w=4.755u l=4.755u
XCIN14 G CB cap_cmim w=4.755u l=4.755u
XCIN15 G CB cap_cmim w=4.755u l=4.755u
XCIN16 G CB cap_cmim w=4.755u l=4.755u
XCIN17 G CB cap_cmim w=4.755u l=4.755u
XCIN18 G CB cap_cmim w=4.755u l=4.755u
XCIN19 G CB cap_cmim w=4.755u l=4.755u
XCIN20 G CB cap_cmim w=4.755u l=4.755u
XCIN21 G CB cap_cmim w=4.755u l=4.755u
XCIN22 G CB cap_cmim w=4.755u l=4.755u
XCIN23 G CB cap_cmim w=4.755u l=4.755u
XCIN24 G CB cap_cmim w=4.755u l=4.755u
XCIN25 G CB cap_cmim w=4.755u l=4.755u
XCIN26 G CB cap_cmim w=4.755u l=4.755u
XCIN27 G CB cap_cmim w=4.755u l=4.755u
XCIN28 G CB cap_cmim w=4.755u l=4.755u
XCIN29 G CB cap_cmim w=4.755u l=4.755u
XCIN30 G CB cap_cmim w=4.755u l=4.755u
XCIN31 G CB cap_cmim w=4.755u l=4.755u
XCIN32 G CB cap_cmim w=4.755u l=4.755u
XCIN33 G CB cap_cmim w=4.755u l=4.755u
XCIN34 G CB cap_cmim w=4.755u l=4.755u
XCIN35 G CB cap_cmim w=4.755u l=4.755u
XCIN36 G CB cap_cmim w=4.755u l=4.755u
XCIN37 G CB cap_cmim w=4.755u l=4.755u
XCIN38 G CB cap_cmim w=4.755u l=4.755u
XCIN39 G CB cap_cmim w=4.755u l=4.755u
XCIN40 G CB cap_cmim w=4.755u l=4.755u
XCIN41 G CB cap_cmim w=4.755u l=4.755u
XCIN42 G CB cap_cmim w=4.755u l=4.755u
XCIN43 G CB cap_cmim w=4.755u l=4.755u
XCIN44 G CB cap_cmim w=4.755u l=4.755u
XCIN45 G CB cap_cmim w=4.755u l=4.755u
XCIN46 G CB cap_cmim w=4.755u l=4.755u
XCIN47 G CB cap_cmim w=4.755u l=4.755u
XCIN48 G CB cap_cmim w=4.755u l=4.755u
XCIN49 G CB cap_cmim w=4.755u l=4.755u
XCIN50 G CB cap_cmim w=4.755u l=4.755u
XCIN51 G CB cap_cmim w=4.755u l=4.755u
XCIN52 G CB cap_cmim w=4.755u l=4.755u
XCIN53 G CB cap_cmim w=4.755u l=4.755u
XCIN54 G CB cap_cmim w=4.755u l=4.755u
XCIN55 G CB cap_cmim w=4.755u l=4.755u
XCIN56 G CB cap_cmim w=4.755u l=4.755u
XCIN57 G CB cap_cmim w=4.755u l=4.755u
XCIN58 G CB cap_cmim w=4.755u l=4.755u
XCIN59 G CB cap_cmim w=4.755u l=4.755u
XCIN60 G CB cap_cmim w=4.755u l=4.755u
* X 40 main units = 640 u (1.387 pF)
XCX01 G XF cap_cmim w=4.755u l=4.755u
XCX02 G XF cap_cmim w=4.755u l=4.755u
XCX03 G XF cap_cmim w=4.755u l=4.755u
XCX04 G XF cap_cmim w=4.755u l=4.755u
XCX05 G XF cap_cmim w=4.755u l=4.755u
XCX06 G XF cap_cmim w=4.755u l=4.755u
XCX07 G XF cap_cmim w=4.755u l=4.755u
XCX08 G XF cap_cmim w=4.755u l=4.755u
XCX09 G XF cap_cmim w=4.755u l=4.755u
XCX10 G XF cap_cmim w=4.755u l=4.755u
XCX11 G XF cap_cmim w=4.755u l=4.755u
XCX12 G XF cap_cmim w=4.755u l=4.755u
XCX13 G XF cap_cmim w=4.755u l=4.755u
XCX14 G XF cap_cmim w=4.755u l=4.755u
XCX15 G XF cap_cmim w=4.755u l=4.755u
XCX16 G XF cap_cmim w=4.755u l=4.755u
XCX17 G XF cap_cmim w=4.755u l=4.755u
XCX18 G XF cap_cmim w=4.755u l=4.755u
XCX19 G XF cap_cmim w=4.755u l=4.755u
XCX20 G XF cap_cmim w=4.755u l=4.755u
XCX21 G XF cap_cmim w=4.755u l=4.755u
XCX22 G XF cap_cmim w=4.755u l=4.755u
XCX23 G XF cap_cmim w=4.755u l=4.755u
XCX24 G XF cap_cmim w=4.755u l=4.755u
XCX25 G XF cap_cmim w=4.755u l=4.755u
XCX26 G XF cap_cmim w=4.755u l=4.755u
XCX27 G XF cap_cmim w=4.755u l=4.755u
XCX28 G XF cap_cmim w=4.755u l=4.755u
XCX29 G XF cap_cmim w=4.755u l=4.755u
XCX30 G XF cap_cmim w=4.755u l=4.755u
XCX31 G XF cap_cmim w=4.755u l=4.755u
XCX32 G XF cap_cmim w=4.755u l=4.755u
XCX33 G XF cap_cmim w=4.755u l=4.755u
XCX34 G XF cap_cmim w=4.755u l=4.755u
XCX35 G XF cap_cmim w=4.755u l=4.755u
XCX36 G XF cap_cmim w=4.755u l=4.755u
XCX37 G XF cap_cmim w=4.755u l=4.755u
XCX38 G XF cap_cmim w=4.755u l=4.755u
XCX39 G XF cap_cmim w=4.755u l=4.755u
XCX40 G XF cap_cmim w=4.755u l=4.755u
* Cf fixed 19 main units = 304 u (0.659 pF)
XCF01 G FB cap_cmim w=4.755u l=4.755u
XCF02 G FB cap_cmim w=4.755u l=4.755u
XCF03 G FB cap_cmim w=4.755u l=4.755u
XCF04 G FB cap_cmim w=4.755u l=4.755u
XCF05 G FB cap_cmim w=4.755u l=4.755u
XCF06 G FB cap_cmim w=4.755u l=4.755u
XCF07 G FB cap_cmim w=4.755u l=4.755u
XCF08 G FB cap_cmim w=4.755u l=4.755u
XCF09 G FB cap_cmim w=4.755u l=4.755u
XCF10 G FB cap_cmim w=4.755u l=4.755u
XCF11 G FB cap_cmim w=4.755u l=4.755u
XCF12 G FB cap_cmim w=4.755u l=4.755u
XCF13 G FB cap_cmim w=4.755u l=4.755u
XCF14 G FB cap_cmim w=4.755u l=4.755u
XCF15 G FB cap_cmim w=4.755u l=4.755u
XCF16 G FB cap_cmim w=4.755u l=4.755u
XCF17 G FB cap_cmim w=4.755u l=4.755u
XCF18 G FB cap_cmim w=4.755u l=4.755u
XCF19 G FB cap_cmim w=4.755u l=4.755u
* trim: 31 units u in the trim array, every bit from the same unit with the same wiring
* (bit 4 16 u, bit 3 8, bit 2 4, bit 1 2, bit 0 1)
XCT4a G TF4 cap_cmim w=1.15u l=1.15u
XCT4b G TF4 cap_cmim w=1.15u l=1.15u
XCT4c G TF4 cap_cmim w=1.15u l=1.15u
XCT4d G TF4 cap_cmim w=1.15u l=1.15u
XCT4e G TF4 cap_cmim w=1.15u l=1.15u
XCT4f G TF4 cap_cmim w=1.15u l=1.15u
XCT4g G TF4 cap_cmim w=1.15u l=1.15u
XCT4h G TF4 cap_cmim w=1.15u l=1.15u
XCT4i G TF4 cap_cmim w=1.15u l=1.15u
XCT4j G TF4 cap_cmim w=1.15u l=1.15u
XCT4k G TF4 cap_cmim w=1.15u l=1.15u
XCT4l G TF4 cap_cmim w=1.15u l=1.15u
XCT4m G TF4 cap_cmim w=1.15u l=1.15u
XCT4n G TF4 cap_cmim w=1.15u l=1.15u
XCT4o G TF4 cap_cmim w=1.15u l=1.15u
XCT4p G TF4 cap_cmim w=1.15u l=1.15u
XCT3a G TF3 cap_cmim w=1.15u l=1.15u
XCT3b G TF3 cap_cmim w=1.15u l=1.15u
XCT3c G TF3 cap_cmim w=1.15u l=1.15u
XCT3d G TF3 cap_cmim w=1.15u l=1.15u
XCT3e G TF3 cap_cmim w=1.15u l=1.15u
XCT3f G TF3 cap_cmim w=1.15u l=1.15u
XCT3g G TF3 cap_cmim w=1.15u l=1.15u
XCT3h G TF3 cap_cmim w=1.15u l=1.15u
XCT2a G TF2 cap_cmim w=1.15u l=1.15u
XCT2b G TF2 cap_cmim w=1.15u l=1.15u
XCT2c G TF2 cap_cmim w=1.15u l=1.15u
XCT2d G TF2 cap_cmim w=1.15u l=1.15u
XCT1a G TF1 cap_cmim w=1.15u l=1.15u
XCT1b G TF1 cap_cmim w=1.15u l=1.15u
XCT0 G TF0 cap_cmim w=1.15u l=1.15u
* held off, bottom plate on VSS: the main unit beside the centre that bit 4 had, kept under the
* G sheet so that the common-centroid pattern and the sheet stay whole; its 34.7 fF on G lowers
* beta at gain 5 by 0.4 % (stab_gs beta_g5 0.1090 before, 0.1085 after, tt, extracted)
XCOFF G VSS cap_cmim w=4.755u l=4.755u
* trim array dummies under the G strips, bottom plate on VSS: one at each row end, so that every
* trim unit has a neighbour on both sides, and the spare (the 32nd place, paired with bit 0)
XCTD1 G VSS cap_cmim w=1.15u l=1.15u
XCTD2 G VSS cap_cmim w=1.15u l=1.15u
XCTD3 G VSS cap_cmim w=1.15u l=1.15u
XCTD4 G VSS cap_cmim w=1.15u l=1.15u
XCTD5 G VSS cap_cmim w=1.15u l=1.15u
.ends gainstage
