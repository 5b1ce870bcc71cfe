* cds: capacitor-coupled correlated double sampling of one column, and its bus switch.
* IN -CC- X; CLAMP: TG X to VREF; SAMPLE: TG X to S; CS from S to VSS; COLSEL: TG S to BUS.
* CC 6 pF, CS 2 pF (review R4: kT/C on them is referred to the input by the gain).
* References: Z. Zhou et al., "A CMOS active pixel image sensor with amplification and reduced
* fixed pattern noise", sec. II (the a.c.-coupled sampling capacitor clamped to Vref, dumped on
* the bus); S.-H. Jo et al., "Dual sampling-based CMOS active pixel sensor with a novel
* correlated double sampling circuit", sec. 2.1 (the coupling-capacitor CDS with its clamp). The same cell serves the 15 idle columns on the bus.
* Ports: IN (sfbuf output), BUS, CLAMP, SAMPLE, COLSEL (VDDA phases, high = closed), VREF,
* VDDA, VSS. Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29 um).
.subckt cds IN BUS CLAMP SAMPLE COLSEL VREF VDDA VSS
* CC: 6 pF MIM, 63.2 x 63.2 um at 1.5 fF/um2; top plate (PLUS) on X, the high-impedance node.
XCC X IN cap_cmim w=63.2u l=63.2u
* estimated wire load: CC bottom plate, 10 % of CC to VSS, on IN (the follower drives it)
cw_ccb IN VSS 600f
* CS: 2 pF MIM, 36.5 x 36.5 um; top plate on S.
XCS S VSS cap_cmim w=36.5u l=36.5u
* Clamp TG, X to VREF (1.2 V): small (1u/2u) so its charge injection, which CDS does not
* cancel, stays a few mV x matching; Ron ~10 kohm x 8 pF settles in 2.4 us of clamp.
XCLAMP X VREF CLAMP VDDA VSS cds_tg wn=1u wp=2u
* Sample TG, X to S: same size as the clamp, so the two injections are alike.
XSAMP X S SAMPLE VDDA VSS cds_tg wn=1u wp=2u
* Bus TG, S to BUS: 4u/8u (Ron ~2.5 kohm, 5 ns with CS), the gate the bus amplifier was sized for.
XSEL S BUS COLSEL VDDA VSS cds_tg wn=4u wp=8u
* estimated wire loads: X and S nets inside the column
cw_x X VSS 10f
cw_s S VSS 10f
.ends cds

* cds_tg: hv transmission gate with its own complement inverter on VDDA.
.subckt cds_tg A B EN VDDA VSS wn=1u wp=2u
XMN A EN B VSS sg13_hv_nmos w={wn} l=0.45u as={wn*0.29e-6} ad={wn*0.29e-6} ps={2*(wn+0.29e-6)} pd={2*(wn+0.29e-6)}
XMP A ENB B VDDA sg13_hv_pmos w={wp} l=0.4u as={wp*0.29e-6} ad={wp*0.29e-6} ps={2*(wp+0.29e-6)} pd={2*(wp+0.29e-6)}
* complement: minimum hv inverter, drives only the PMOS gate
XIN ENB EN VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XIP ENB EN VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.348p ad=0.348p ps=2.98u pd=2.98u
.ends cds_tg
