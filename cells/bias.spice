* bias: mirrors and bias voltages from the bench's IBIAS (10 uA into IBIAS).
* No self-biased loop, so no start-up circuit is needed (architecture).
* Outputs: VBN, VBNC (column load), VBPS (sfbuf current source, review R3: its own bias),
* VOS (about 0.5 V, the gain stage's auto-bias level), and 10 uA sinks IBCT (bus amplifier),
* IBCMP (comparator): each block makes its own voltages from them.
* Row noise (design review D2): whatever noise these lines carry is the same in every column of a
* row. Each column samples VBN and VBPS on its own hold capacitors while its gain stage
* auto-zeroes and holds them over both CDS samples (cells/colbias.spice, which also sinks the gain
* stage's 10 uA), so their noise only sets a per-row constant that CDS removes. What still reaches
* the output unsampled is the bus amplifier's bias IBCT (in each column's transfer): so the quiet
* line here is VBNR, the degenerated master's, which the IBCT, VBPS and comparator sinks mirror;
* the columns' VBN comes from a second diode fed from VBPS.
* Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29 um).
.subckt bias IBIAS VBN VBNC VBPS VOS IBCT IBCMP VDDA VSS
* Master NMOS diode on IBIAS, degenerated: the column sink's unit (8u/4u, gm/ID about 6 at 10 uA,
* nmos_tt L4u: 1.17 uA/um, gm about 60 uS) over 75 kohm of rppd (288 squares, w 1u): gm R about
* 4.5, so each degenerated sink's noise current is about 4kT (gamma gm / (1 + gm R)^2 + 1/R),
* half the rms of the plain unit's 4kT gamma gm (the IBCT sink was the largest term of the row
* part: 27.5 uV of the gain-1 noise at tt, scratch noise bench, build/scratch). 0.75 V across R:
* IBIAS sits near 1.7 V (2.3 V at ss, -20 C, wcs), the sinks keep 0.7 V of Vds at 3.0 V.
XMN0 IBIAS IBIAS NS0 VSS sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XRS0 NS0 VSS VSS rppd w=1u l=288u
* VBNR: the master's gate through 5 kohm of rppd onto a 1 pF MIM (25.8u square): with the
* degenerated diode's 1/gm_eff (about 90 kohm) a corner near 1.7 MHz, under the bus amplifier's
* own IBCT corner (diode 1/gm 12 kohm with 1 pF and its mirrors' gates). IBIAS alone (10 uA)
* charges it at power-up, and VBPS, then VBN follow it: with 2 pF here and on VBPS, VOS was still
* 18 mV short when the first row's auto-zero ended (2.2 us; 5 mV with 1 pF each; scratch chain at
* tt, build/scratch); with 10 pF on the former VBN the first row started unsettled at ss, 3.6 V,
* -20 C (doc/failures.md F19, F34).
XRVBN IBIAS VBNR VSS rppd w=1u l=19.2u
XCVBN VBNR VSS cap_cmim w=25.8u l=25.8u
* 10 uA sinks on VBNR (VBPS's diode current, the bus amplifier's and the comparator's), each the
* master's unit over 280 squares, 3 % under the master's: each carries about 10.25 uA, what the
* former plain mirrors gave at their drains (1.5-2.6 % over the master), which the blocks were
* designed with: with 10.0 uA into the bus amplifier the column memory rose from 0.499 to
* 0.516 mV at tt (scratch op and chain, build/scratch)
XMN1 VBPSD VBNR NS1 VSS sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XRS1 NS1 VSS VSS rppd w=1u l=280u
XMN3 IBCT VBNR NS3 VSS sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XRS3 NS3 VSS VSS rppd w=1u l=280u
* IBCT ends on the bus amplifier's PMOS diode: 1 pF MIM to VDDA (25.8u square) across it takes the
* top of the sink's and the diode's noise off the amplifier; small, since the sink's 10 uA slews
* it at power-up
XCIBCT IBCT VDDA cap_cmim w=25.8u l=25.8u
XMN4 IBCMP VBNR NS4 VSS sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XRS4 NS4 VSS VSS rppd w=1u l=280u
* PMOS diode on VBPS: half the sfbuf current source (60u/1u at 10 uA, gm/ID 14 from pmos_tt
* L1u: 0.168 uA/um), so the follower gets 20 uA with Vdsat about 0.13 V.
XMP0 VBPSD VBPSD VDDA VDDA sg13_hv_pmos w=60u l=1u as=17.4p ad=17.4p ps=120.58u pd=120.58u
* VBPS filter: 5 kohm rppd from the diode and 1 pF MIM (25.8u square) to VDDA (the PMOS gates'
* reference): the columns hold VBPS, but the cascode gate VBNC (below) is made from it unsampled
XRVBPS VBPSD VBPS VSS rppd w=1u l=19.2u
XCVBPS VBPS VDDA cap_cmim w=25.8u l=25.8u
* Three 10 uA PMOS sources from the same diode: the cascode diode, the VOS resistor, VBN's diode.
XMP1 VBNC VBPS VDDA VDDA sg13_hv_pmos w=60u l=1u as=17.4p ad=17.4p ps=120.58u pd=120.58u
XMP2 VOS VBPS VDDA VDDA sg13_hv_pmos w=60u l=1u as=17.4p ad=17.4p ps=120.58u pd=120.58u
XMP3 VBND VBPS VDDA VDDA sg13_hv_pmos w=60u l=1u as=17.4p ad=17.4p ps=120.58u pd=120.58u
* VBN, the columns' sink gate: a diode of the column sink's unit, so colload and the columns'
* gain-stage sinks mirror it. 100 kohm (385 squares) in series lifts XMP3's drain about 1 V, so
* its Vsd (about 1.4 V at tt) stays nearer the diode XMP0's; a diode's voltage does not depend on
* a resistor in series with its current. W 8.3u for the 10.35 uA that XMP3 then gives: VBN
* within 2 mV of the former master diode's at tt, ss_cold, ss_hot and ff_hot (0.912 V at tt;
* scratch op, build/scratch), so the columns' sinks keep their 10 uA. VBN needs no filter: each
* column holds it over the CDS samples.
XRD3 VBND VBN VSS rppd w=1u l=385u
XMN5 VBN VBN VSS VSS sg13_hv_nmos w=8.3u l=4u as=2.407p ad=2.407p ps=17.18u pd=17.18u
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
cw_vbnr VBNR VSS 20f
cw_vbnd VBND VSS 10f
cw_vbnc VBNC VSS 50f
cw_vbps VBPS VSS 50f
* estimated: the VBPS filter MIM's bottom plate on VDDA, 10 % of 1 pF
cw_cvbps VDDA VSS 0.1p
cw_vbpsd VBPSD VSS 10f
* estimated: the IBCT filter MIM's bottom plate on VDDA, 10 % of 1 pF
cw_cib VDDA VSS 0.1p
cw_vos VOS VSS 50f
.ends bias
