* cmpin: input network of the calibration comparator.
* OUT side: CO (8 MIM units) from the gain-stage output to node NA. Reference side: CR (8 equal
* units) from BOTR to node NB; BOTR sits on VSS while STEP_H is low and on TAP10 (0.8 V) while it is
* high, so NB takes the reference step when OUT takes the gain stage's step. CRST_H resets NA and
* NB to VREF. Both nodes carry CL (5 units) to VSS; NB alone carries CH, one minimum MIM (2.15 fF).
*   alpha_out = CO / CT,  alpha_ref = CO / (CT + CH),  CT = CO + CL + Cpar (each node)
*   alpha_out / alpha_ref = 1 + CH / CT = 1 + 2.15 fF / 1.4 pF = 1.0016 (half an LSB)
* so the reference side couples half an LSB LESS than the OUT side. The logic keeps a trial bit
* (more feedback, less gain) while the OUT step exceeds the reference, so it ends on the largest
* code whose gain is above the threshold: a threshold half an LSB below 5.00 centres the result
* on 5.00 (rounding). The plan's R6 put the reference half an LSB HIGH, which with this search
* ends 0.5 to 1.5 LSB high: the cal bench at tt chose code 15 (+0.26 %) over 16 (-0.06 %)
* (doc/design_review.rst, R6; doc/failures.md). CL is
* what makes CT large enough for one minimum MIM to be half an LSB; it costs 40 % of the step
* at the comparator (0.8 V -> about 0.48 V, 1 LSB about 1.5 mV there).
* SWAP_H low: NA -> INP, NB -> INM (INP > INM when the OUT step is the larger);
* SWAP_H high: NA -> INM, NB -> INP (the logic inverts the decision).
* Ports: OUT gain-stage output, TAP10 divider tap, INP INM comparator inputs, CRST_H reset,
* STEP_H reference step, SWAP_H input exchange (phases 0..VDDA), VREF 1.2 V, VDDA, VSS.
.subckt cmpin OUT TAP10 INP INM CRST_H STEP_H SWAP_H VREF VDDA VSS
* ---- phase complements on VDDA: W 1u / 2u hv inverters ----
XMISTN STEPB_H STEP_H VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMISTP STEPB_H STEP_H VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMISWN SWAPB_H SWAP_H VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMISWP SWAPB_H SWAP_H VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* ---- coupling caps: one unit, W 8.6u L 8.6u (112.3 fF with edge), PLUS on the floating node ----
* CO = 8 units = 0.90 pF: below the 1 pF the gain stage may see even at +10 % MIM.
XCO1 NA OUT cap_cmim w=8.6u l=8.6u
XCO2 NA OUT cap_cmim w=8.6u l=8.6u
XCO3 NA OUT cap_cmim w=8.6u l=8.6u
XCO4 NA OUT cap_cmim w=8.6u l=8.6u
XCO5 NA OUT cap_cmim w=8.6u l=8.6u
XCO6 NA OUT cap_cmim w=8.6u l=8.6u
XCO7 NA OUT cap_cmim w=8.6u l=8.6u
XCO8 NA OUT cap_cmim w=8.6u l=8.6u
* CR = 8 units, the same unit and shape as CO, so the ratio holds over process.
XCR1 NB BOTR cap_cmim w=8.6u l=8.6u
XCR2 NB BOTR cap_cmim w=8.6u l=8.6u
XCR3 NB BOTR cap_cmim w=8.6u l=8.6u
XCR4 NB BOTR cap_cmim w=8.6u l=8.6u
XCR5 NB BOTR cap_cmim w=8.6u l=8.6u
XCR6 NB BOTR cap_cmim w=8.6u l=8.6u
XCR7 NB BOTR cap_cmim w=8.6u l=8.6u
XCR8 NB BOTR cap_cmim w=8.6u l=8.6u
* CL = 5 units on each node to VSS: sets CT about 1.5 pF with the parasitics. Four units gave
* an excess of 0.171 % in the scratch run (cmpin_tran, tt); five give the half LSB.
XCLA1 NA VSS cap_cmim w=8.6u l=8.6u
XCLA2 NA VSS cap_cmim w=8.6u l=8.6u
XCLA3 NA VSS cap_cmim w=8.6u l=8.6u
XCLA4 NA VSS cap_cmim w=8.6u l=8.6u
XCLA5 NA VSS cap_cmim w=8.6u l=8.6u
XCLB1 NB VSS cap_cmim w=8.6u l=8.6u
XCLB2 NB VSS cap_cmim w=8.6u l=8.6u
XCLB3 NB VSS cap_cmim w=8.6u l=8.6u
XCLB4 NB VSS cap_cmim w=8.6u l=8.6u
XCLB5 NB VSS cap_cmim w=8.6u l=8.6u
* CH: the half-LSB cap, minimum MIM (1.14u x 1.15u, 1.31 um2 -> 1.97 fF + 0.18 fF edge), on the
* reference node.
XCH NB VSS cap_cmim w=1.14u l=1.15u
* ---- reset to VREF: NMOS W 1u L 0.45u (Vgs about 1.8 V at 3.0 V); small for small charge
* injection (about 1 fC, common to both nodes; what differs is cancelled by the swap) ----
XMRA NA CRST_H VREF VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMRB NB CRST_H VREF VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* ---- reference step: BOTR to VSS (STEP_H low) or to TAP10 (STEP_H high). NMOS W 4u L 0.45u,
* Vgs >= 2.2 V: about 1 kohm, 1 ns into CR; TAP10 (0.8 V) needs no PMOS ----
XMS0 BOTR STEPB_H VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMS1 BOTR STEP_H TAP10 VSS sg13_hv_nmos w=4u l=0.45u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* ---- swap: four transmission gates, NMOS W 1u L 0.45u + PMOS W 1u L 0.4u (nodes 1.2 to 2 V,
* where an NMOS alone is weak at 3.0 V); each node sees one gate on and one off in either state ----
XMWAPN INP SWAPB_H NA VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMWAPP INP SWAP_H NA VDDA sg13_hv_pmos w=1u l=0.4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMWBMN INM SWAPB_H NB VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMWBMP INM SWAP_H NB VDDA sg13_hv_pmos w=1u l=0.4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMXAMN INM SWAP_H NA VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMXAMP INM SWAPB_H NA VDDA sg13_hv_pmos w=1u l=0.4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMXBPN INP SWAP_H NB VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMXBPP INP SWAPB_H NB VDDA sg13_hv_pmos w=1u l=0.4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* ---- estimated wire load until drawn ----
* MIM bottom plates, 10 % of CO and of CR (CL and CH have theirs on VSS)
cw_out_bp OUT VSS 90f
cw_botr_bp BOTR VSS 90f
* wires of the floating nodes and of the comparator inputs, equal on both sides
cw_na NA VSS 5f
cw_nb NB VSS 5f
cw_inp INP VSS 3f
cw_inm INM VSS 3f
.ends cmpin
