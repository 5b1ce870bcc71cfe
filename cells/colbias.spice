* colbias: the column's own bias, sampled from the shared bias lines once a row (design review
* D2). The bias block's lines VBN and VBPS carry the same noise waveform into every column of a
* row, which CDS keeps (row-correlated noise). Here each column holds them on its own capacitors
* over the CDS window: from the gain stage's auto-zero end (AZG's fall, 2.2 us, before the clamp
* opens at 2.4 us) until past SAMPLE's fall (6.0 us). Over both CDS samples the held level is a
* constant, so the bias block's noise and the hold's own kT/C are an offset that CDS removes. The
* hold opens before the clamp does, so its channel charge and the column's move that it causes
* settle inside the clamped reset level.
* Outside the window the hold tracks (review E1): TRK = AZG or not SAMPLE, so the sixteen columns'
* holds come up with the bias lines from power-up (SAMPLE low) instead of being connected only at
* the first auto-zero, and each row's auto-zero finds them where the lines are. The track's turn-on
* after SAMPLE's fall is slowed (about 20 to 40 ns) so the hold's step lands once the CDS sample
* switch is open; its turn-off at AZG's fall is as quick as before.
* Also the gain stage's 10 uA sink, on the held VBN (its noise is then the column's own).
* Ports: VBN, VBPS (shared lines from the bias block), AZG (the gain stage's auto-zero, 0 / VDDA),
* SAMPLE (the CDS sample phase, 0 / VDDA), VBNH (held sink gate: colload and the sink here), VBPSH
* (held gate of the follower's current source), IBGS (10 uA out of the gain stage's PMOS diode),
* VDDA, VSS.
* Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29 um).
* In an array of N columns the shared lines charge N hold capacitors (5 pF a column here); the
* bias block drives them (cells/bias.spice).
.subckt colbias VBN VBPS AZG SAMPLE VBNH VBPSH IBGS VDDA VSS
* TRK = NAND(AZB, SAMPLE), minimum hv gates. AZG's complement AZB:
XIAN AZB AZG VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XIAP AZB AZG VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.348p ad=0.348p ps=2.98u pd=2.98u
* pull-down in series (hold): 1u each, TRK falls within a few ns of AZG's fall
XTNA TRK AZB NT VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XTNS NT SAMPLE VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* pull-ups in parallel (track): AZB's is a plain device (track with the auto-zero at once);
* SAMPLE's is weak, 0.6u/10u (about 5 uA at Vsg 3 V, square law), on TRK's 0.1 pF MIM (8u
* square): TRK reaches the switches' thresholds (about 1.5 V) some 30 ns after SAMPLE's fall, by
* hand estimate (not simulated alone; the lines scratch of cells/bias.spice and the benches run the
* cell as drawn here)
XTPA TRK AZB VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XTPS TRK SAMPLE VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XCTRK TRK VSS cap_cmim w=8u l=8u
* TRK's complement: minimum hv inverter, drives only the PMOS switch and the NMOS dummy
XIN TRKB TRK VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XIP TRKB TRK VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.348p ad=0.348p ps=2.98u pd=2.98u
* VBN hold: NMOS switch (VBN about 0.9 V: Vgs about 2.3 V on, Ron about 3 kohm, 6 ns with 2 pF);
* a half-width dummy on the held side, driven by TRKB, takes up the half of the channel charge
* that the switch leaves there when it opens
XSN VBN TRK VBNH VSS sg13_hv_nmos w=1.2u l=0.45u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XDN VBNH TRKB VBNH VSS sg13_hv_nmos w=0.6u l=0.45u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* VBN hold capacitor: 2 pF MIM (36.5u square) to VSS, the NMOS gates' reference; about 20 times
* the two 8u/4u sink gates on it, so that the opening's residual charge moves VBNH well under
* 1 mV
XCN VBNH VSS cap_cmim w=36.5u l=36.5u
* VBPS hold: PMOS switch (VBPS about VDDA - 1 V: Vsg about 2.3 V on), dummy as above
XSP VBPS TRKB VBPSH VDDA sg13_hv_pmos w=2.4u l=0.4u as=0.696p ad=0.696p ps=5.38u pd=5.38u
XDP VBPSH TRK VBPSH VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.348p ad=0.348p ps=2.98u pd=2.98u
* VBPS hold capacitor: 3 pF MIM (44.7u square) to VDDA, the PMOS gates' reference. The follower's
* current source has its drain on the signal: its gate-drain capacitance (about 20 fF) couples the
* output's move onto the held gate, a linear loss of the follower's gain of about 1.1 % at 2 pF,
* 0.6 % at 4 pF (scratch sfbuf deck, build/scratch/hold, tt); with 3 pF the chain's conversion
* gain is 0.8 % lower: conv_g1 0.7496 at tt and 0.7555 at ff_hot (`signoff sim
* signoff/kowgain.toml chain --corner tt|ff_hot` on c13fb8a) against 0.7554 and 0.7620 with the
* former shared VBPS (scratch copies of the chain on 9040533, build/scratch)
XCP VBPSH VDDA cap_cmim w=44.7u l=44.7u
* the gain stage's bias sink: the bias block's mirror unit (8u/4u, gm/ID about 6 at 10 uA) on the
* held VBN, so it mirrors the master diode 1:1
XMNG IBGS VBNH VSS VSS sg13_hv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* IBGS filter: 1 pF MIM (25.8u square) to VDDA across the gain stage's PMOS diode (1/gm about
* 10 kohm): a corner near 16 MHz takes the top of the sink's noise off the gain stage; small, since
* the sink's 10 uA slews it at power-up
XCG IBGS VDDA cap_cmim w=25.8u l=25.8u
* estimated wire loads: the held lines and IBGS inside the column
cw_vbnh VBNH VSS 20f
cw_vbpsh VBPSH VSS 20f
cw_ibgs IBGS VSS 20f
cw_trkb TRKB VSS 5f
cw_trk TRK VSS 5f
cw_azb AZB VSS 3f
cw_nt NT VSS 2f
* estimated: bottom plates on VDDA of the VBPSH and IBGS capacitors, 10 % of 3 pF and 1 pF
cw_cbot VDDA VSS 0.4p
.ends colbias
