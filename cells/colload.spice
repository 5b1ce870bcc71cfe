* colload: cascoded hv NMOS current sink of the column line, 10 uA.
* Ports: COL column line, VBN sink gate (from bias, mirror of its 10 uA diode of the same
* size), VBNC cascode gate (from bias), VSS.
.subckt colload COL VBN VBNC VSS
* Sink: L 4u for low mismatch and high rout; gm/ID about 6 (nmos_tt L4u: 1.17 uA/um) -> W 8u for
* 10 uA; low gm/ID keeps the load's noise current (gm) small against the pixel follower (R4).
XMSNK NS VBN VSS VSS sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* Cascode: L 1u, W 8u (gm/ID ~12, Vdsat ~0.17 V) so COL can fall to about 0.9 V before the
* sink leaves saturation (COL bottoms near 1.0 V at 3.0 V, ss, -20 C).
XMCAS COL VBNC NS VSS sg13_hv_nmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* estimated wire load: the column line, 1 mm of Metal2 at about 0.2 fF/um
cw_col COL VSS 200f
.ends colload
