* bias: mirrors and bias voltages from the bench's IBIAS (10 uA into IBIAS), for a group of
* sixteen columns (architecture, "The sixteen-column group").
* No self-biased loop, so no start-up circuit is needed (architecture).
* Outputs: VBN, VBNC (column load), VBPS (sfbuf current source, review R3: its own bias),
* VOS (about 0.5 V, the gain stage's auto-bias level), and 10 uA sinks IBCT (bus amplifier),
* IBCMP (comparator): each block makes its own voltages from them.
* Row noise (design review D2): whatever noise these lines carry is the same in every column of a
* row. Each column samples VBN and VBPS on its own hold capacitors and holds them over both CDS
* samples (cells/colbias.spice, which also sinks the gain stage's 10 uA), so their noise only sets
* a per-row constant that CDS removes. What still reaches the output unsampled is the bus
* amplifier's bias IBCT (in each column's transfer): so the quiet line here is VBNR, the
* degenerated master's, which the IBCT, VBPS and comparator sinks mirror; the columns' VBN comes
* from a second diode fed from an inner PMOS line VBPF that no column loads.
* Group loads (review E1, E2): sixteen columns hang 16 x 2 pF of holds on VBN and 16 x 3 pF on VBPS
* (they track whenever the CDS window is not open, power-up included), and at each auto-zero
* sixteen feedback plates (Cf + X, 2.08 pF, charged to each column's last OUT) dump onto VOS. So:
* VBN and VBPS are diodes at 30 uA that nothing else hangs on (the column mirrors' gates are on the
* inner line VBPF, so a step on VBPS no longer starves VBN's feed), and VOS is a flipped voltage
* follower that sinks the plates' charge (its sink's gate slews up to the rail).
* Sized on build/group_scratch/lines.sp (this block under sixteen colbias holds and sixteen
* far-plate dumps of 2.08 pF, startup's timing; ngspice at tt and ss_cold): VBNH and VBPSH within
* 1 mV of their final level 2.8 us (tt) and 3.0 us (ss_cold) after the supply ramp starts, and
* equal within 10 uV at every row's AZ fall; VOS after sixteen plates at 1.5 V peaks at 1.43 V
* (tt) and 1.44 V (ss_cold) and is back within 0.1 mV 0.97 us and 1.18 us after AZ's rise (AZ lasts
* 2.2 us), equal within 10 uV at every AZ fall. Not run there: ss_hot, ff_hot.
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
* charges it at power-up (doc/failures.md F19, F34, F54).
XRVBN IBIAS VBNR VSS rppd w=1u l=19.2u
XCVBN VBNR VSS cap_cmim w=25.8u l=25.8u
* Sinks on VBNR, each the master's unit over 280 squares, 3 % under the master's: each unit
* carries about 10.25 uA, what the former plain mirrors gave at their drains, which the blocks
* were designed with (doc/failures.md F55).
* VBPS's diode current: three units (24u/4u over 93.3 squares) for 30 uA, so that VBPS's diode
* (below) slews the columns' 16 x 3 pF of holds down from VDDA in about 1.6 us at power-up
* (48 pF x 1 V / 30 uA) and settles them with 1/gm about 2.4 kohm (0.12 us)
XMN1 VBPS VBNR NS1 VSS sg13_hv_nmos w=24u l=4u as=6.96p ad=6.96p ps=48.58u pd=48.58u
XRS1 NS1 VSS VSS rppd w=1u l=93.3u
* the inner PMOS line's diode current (one unit, 10 uA)
XMN2 VBPI VBNR NS2 VSS sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XRS2 NS2 VSS VSS rppd w=1u l=280u
XMN3 IBCT VBNR NS3 VSS sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XRS3 NS3 VSS VSS rppd w=1u l=280u
* IBCT ends on the bus amplifier's PMOS diode: 1 pF MIM to VDDA (25.8u square) across it takes the
* top of the sink's and the diode's noise off the amplifier; small, since the sink's 10 uA slews
* it at power-up
XCIBCT IBCT VDDA cap_cmim w=25.8u l=25.8u
XMN4 IBCMP VBNR NS4 VSS sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XRS4 NS4 VSS VSS rppd w=1u l=280u
* VBPS: PMOS diode, half the sfbuf current source's density (180u/1u at 30 uA, gm/ID 14 from
* pmos_tt L1u: 0.168 uA/um), so the follower (120u/1u) gets 20 uA with Vdsat about 0.13 V. The
* columns hold it; nothing in this block hangs on it, so it needs no filter.
XMP0 VBPS VBPS VDDA VDDA sg13_hv_pmos w=180u l=1u as=52.2p ad=52.2p ps=360.58u pd=360.58u
* VBPI: the inner PMOS diode (60u/1u at 10 uA, the same density), gate of the block's own mirrors.
* Filter: 5 kohm rppd and 1 pF MIM (25.8u square) to VDDA (the PMOS gates' reference): the cascode
* gate VBNC is made from it unsampled.
XMP4 VBPI VBPI VDDA VDDA sg13_hv_pmos w=60u l=1u as=17.4p ad=17.4p ps=120.58u pd=120.58u
XRVBPS VBPI VBPF VSS rppd w=1u l=19.2u
XCVBPS VBPF VDDA cap_cmim w=25.8u l=25.8u
* PMOS sources on VBPF: the cascode diode (10 uA), VOS's replica (5 uA) and follower (20 uA), VBN's
* diode (30 uA).
XMP1 VBNC VBPF VDDA VDDA sg13_hv_pmos w=60u l=1u as=17.4p ad=17.4p ps=120.58u pd=120.58u
XMP2 VOSG VBPF VDDA VDDA sg13_hv_pmos w=30u l=1u as=8.7p ad=8.7p ps=60.58u pd=60.58u
XMP5 VOSA VBPF VDDA VDDA sg13_hv_pmos w=120u l=1u as=34.8p ad=34.8p ps=240.58u pd=240.58u
XMP3 VBND VBPF VDDA VDDA sg13_hv_pmos w=180u l=1u as=52.2p ad=52.2p ps=360.58u pd=360.58u
* VBN, the columns' sink gate: a diode of three column-sink units (24.9u/4u at the 31 uA that XMP3
* gives), so colload and the columns' gain-stage sinks mirror it 1:3 at the former 10.35 uA
* density; 30 uA slews the columns' 16 x 2 pF of holds up to 0.9 V in about 1 us and 1/gm (about
* 5 kohm) settles them. 33 kohm (128 squares) in series lifts XMP3's drain about 1 V, so its Vsd
* (about 1.4 V at tt) stays near the diode XMP4's; a diode's voltage does not depend on a resistor
* in series with its current. The columns hold VBN over the CDS samples, so it needs no filter.
XRD3 VBND VBN VSS rppd w=1u l=128u
XMN5 VBN VBN VSS VSS sg13_hv_nmos w=24.9u l=4u as=7.221p ad=7.221p ps=50.38u pd=50.38u
* Cascode gate: a quarter-width diode (2u/4u) runs at twice the overdrive of the sink, so the
* colload cascode (8u/1u) leaves its sink about 0.3 V of Vds (low-voltage cascode).
XMCB VBNC VBNC VSS VSS sg13_hv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* VOS: a flipped voltage follower (FVF) at 0.5 V. Replica: XMOR (5u/1u, 1 uA/um, gm/ID about 12)
* as a diode on 100 kohm of rppd (385 squares) at 5 uA: VOSR = 0.5 V, VOSG = 0.5 V + Vgs. The
* kit's rppd spreads about +-20 % over process; OUT's start only needs to lie between about 0.4
* and 0.6 V.
XMOR VOSG VOSG VOSR VSS sg13_hv_nmos w=5u l=1u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XRVOS VOSR VSS VSS rppd w=1u l=385u
* Follower XMOF, the replica's twin at four times its current (XMP5, 20 uA, on four times its
* width, so 1 uA/um as the replica) and the same source level, so its source VOSI sits on VOSR.
* XMOS sinks what the plates bring: its gate VOSA is the follower's drain, where the loop's gain is
* (gm ro about 100); VOSA sits at XMOS's Vgs (0.75 to 0.9 V at 2.5 uA/um, L 1u; build/gmid),
* leaving the follower 0.25 V or more of Vds. A charge that lifts VOSI cuts the follower off, and
* XMP5's current lifts VOSA towards VDDA: XMOS (8u/1u) then sinks the 3 kohm line's 0.3 mA.
* Quiescent current 20 uA (the follower's; XMOS carries it too). It sources only XMP5's current,
* and that sets the power-up: the group bench (benches/startup.sp, tt) showed sixteen plates that
* come in from open-loop OUTs near 0 V pulling VOS to -0.42 V at AZ's rise, and VOS climbing back
* at 5 uA / 35 pF = 0.13 V/us, within 1 mV only 5.7 us later (8.7 us into the run). At 20 uA it
* climbs at about 0.57 V/us. A dark or bright row's plates come in above VOS, where XMOS sinks.
XMOF VOSA VOSG VOSI VSS sg13_hv_nmos w=20u l=1u as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMOS VOSI VOSA VSS VSS sg13_hv_nmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* VOSA's compensation: 1.2 pF MIM (28u square) to VSS sets the loop's dominant pole there; scaled
* with the follower's current, so the loop's crossover and its slew (about 17 V/us) stay as at 5 uA
XCOA VOSA VSS cap_cmim w=28u l=28u
* VOS line: 3 kohm of rppd (11.5 squares) from the follower's low-impedance node VOSI, so the loop
* sees the columns' plates (33 pF during AZ, nothing outside it) as a resistor at its crossover;
* with the 2 pF below and the plates the line settles with about 0.1 us
XRISO VOSI VOS VSS rppd w=1u l=11.5u
* VOS decoupling: 2 pF MIM holds VOS between the plates' switching
XCVOS VOS VSS cap_cmim w=36.5u l=36.5u
* estimated wire loads: bias lines running along the sixteen columns (320 um of bus at a 20 um
* pitch), the block's inner nodes
cw_vbn VBN VSS 64f
cw_ibias IBIAS VSS 20f
cw_vbnr VBNR VSS 20f
cw_vbnd VBND VSS 10f
cw_vbnc VBNC VSS 64f
cw_vbps VBPS VSS 64f
cw_vbpi VBPI VSS 10f
cw_vbpf VBPF VSS 10f
* estimated: the VBPF filter MIM's bottom plate on VDDA, 10 % of 1 pF
cw_cvbpf VDDA VSS 0.1p
* estimated: the IBCT filter MIM's bottom plate on VDDA, 10 % of 1 pF
cw_cib VDDA VSS 0.1p
cw_vos VOS VSS 64f
cw_vosi VOSI VSS 10f
cw_vosa VOSA VSS 5f
cw_vosg VOSG VSS 5f
cw_vosr VOSR VSS 5f
.ends bias
