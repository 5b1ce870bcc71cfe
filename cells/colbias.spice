* colbias: the column's own bias, sampled from the shared bias lines once a row (design review
* D2). The bias block's lines VBN and VBPS carry the same noise waveform into every column of a
* row, which CDS keeps (row-correlated noise). Here each column tracks them while TRK is high
* (the gain stage's auto-zero, AZG) and holds them on its own capacitors from AZ's fall (2.2 us,
* before the clamp opens at 2.4 us) until the next auto-zero (past SAMPLE at 6.0 us): over both
* CDS samples the held level is a constant, so the bias block's noise and the hold's own kT/C
* are an offset that CDS removes. The hold opens before the clamp does, so its channel charge
* and the column's move that it causes settle inside the clamped reset level.
* Also the gain stage's 10 uA sink, on the held VBN (its noise is then the column's own).
* Ports: VBN, VBPS (shared lines from the bias block), TRK (track while high: AZG, 0 / VDDA),
* VBNH (held sink gate: colload and the sink here), VBPSH (held gate of the follower's current
* source), IBGS (10 uA out of the gain stage's PMOS diode), VDDA, VSS.
* Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29 um).
* In an array of N columns the shared lines charge N hold capacitors at power-up (5 pF a column
* here); the bench holds one column.
.subckt colbias VBN VBPS TRK VBNH VBPSH IBGS VDDA VSS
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
* estimated: bottom plates on VDDA of the VBPSH and IBGS capacitors, 10 % of 3 pF and 1 pF
cw_cbot VDDA VSS 0.4p
.ends colbias
