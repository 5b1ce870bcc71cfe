* ctia: the charge-dump bus amplifier (CTIA) of Kowgain, on VDDA (sg13_hv devices)
*
* A Miller two-stage op-amp with a PMOS input pair at VREF, an auto-zero capacitor CA in series
* with its inverting input, and a feedback capacitor CO from VOUT to BUS. One column's CS dumps
* its charge onto BUS; VOUT = VREF - (CS/CO) x dS.
*
* Phases (VDDA level, from the parent or the bench):
*   BAZ  high: VOUT on VREF; after an early phase of about 20 ns (made inside from BAZ), the
*              amplifier output leaves VOUT and closes onto its inverting input INM only; CA (INM
*              to BUS) stores the offset while BUS sits on VREF (design review S1).
*   BRST high: BUS on VREF (with VOUT on VREF, CO is shorted through VREF: the hard reset of
*              review R8).
*   In one 200 ns column slot (benches/row.inc): BRST and BAZ rise together at the slot's start,
*   BRST falls 100 ns and BAZ 110 ns into it, COLSEL 115-195 ns. The 110 ns reset and auto-zero
*   let the amplifier come back from an over-range column (design review C2: with 50 ns, a dark
*   column after an over-range one read 7.3 mV off at tt). BRST falls first so that BUS is
*   released while the amplifier still holds INM: the bus reset's kT/C and channel charge are
*   then mostly taken up on CA by the loop instead of landing on CO (see the switches below).
*
* Ports:
*   BUS   horizontal bus, the inverting side (CO and CA meet here)
*   VOUT  output, 1.2 V (reset) down to about 0.6 V; loaded by the next stage's sampling input
*   LBO   loop break, output side: the second stage's drain (Miller capacitor side)
*   LBI   loop break, input side: the node that the output switch and the auto-zero switch see
*         LBO and LBI are one net in the parent (cells/kowgain.spice joins them); they are split
*         only so that benches/stab_ctia.sp can insert a Tian probe between them.
*   BRST, BAZ  VDDA-level phases (0 to VDDA)
*   VREF  1.2 V reference (non-inverting input and reset level)
*   IBCT  bias input: the bias block's NMOS mirror sinks 10 uA here (node sits near VDDA - 0.85 V)
*   VDDA, VSS
*
* Current: 10 uA bias diode + 240 uA tail + 180 uA second stage by design; 455.5 uA at tt from
* the operating point (`signoff sim signoff/kowgain.toml stab_ctia --corner tt`: idd_ua, schematic).
* The delay's 10 uA unit draws only while it charges Cd.
* Sizes from the tt gm/ID tables (build/gmid/*_tt.csv, W = 10 um, |Vds| = 1 V). The wide devices
* are drawn in fingers (ng): single-finger gates of 130-210 um put about 25 uV of gate-resistance
* noise each on CA (scratch .noise of the first cut, build/busamp, tt). Junction areas of the
* fingered devices follow the kit's own multi-finger formulas (shared source and drain strips).
*
* Noise (design review C1): the voltage held on CA at the end of the auto-zero is the loop's
* integrated noise, and both it and the transfer-phase noise at VOUT go as about
* 2 kT gamma (1 + gm3/gm1) / Cc: hence Cc 4.8 pF (first cut 3.46 pF) with gm1 raised to keep the
* loop's speed (1.30 mS, first cut 0.85 mS), a mirror at lower gm/ID (gm3/gm1 about 0.75, first
* cut 0.9), and the tail raised to 240 uA so that the slew (tail / Cc) stays above 40 V/us.

.subckt ctia BUS VOUT LBO LBI BRST BAZ VREF IBCT VDDA VSS

* ---- bias: PMOS diode receives the 10 uA from IBCT; unit 14u/1u, mirrored x24 and x18 ----
* gm/ID 8.1 at L 1u (pmos tt): 0.745 uA/um -> W 14u for 10 uA; strong inversion for mirror accuracy
XMB   IBCT IBCT VDDA VDDA sg13_hv_pmos w=14u l=1u as=4.06p ad=4.06p ps=28.58u pd=28.58u
* tail: 24 units -> 240 uA (slew 240 uA / 4.8 pF = 50 V/us by design); Vsd about 1.3 V at VREF
XM5   tail IBCT VDDA VDDA sg13_hv_pmos w=336u l=1u ng=16 as=70.14p ad=63.84p ps=384.7u pd=342.1u

* ---- first stage: PMOS pair at VREF, bodies on the common source (own n-well) ----
* 120 uA each, W 180u at L 0.6u: about 0.67 uA/um, gm/ID about 10.8 (pmos tt); gm1 1.30 mS at tt,
* 1.13 mS at ss_hot (R4: >= 0.7 mS); GBW = gm1/(2 pi Cc) about 43 MHz by design. 12 fingers of 15u.
XM1   mir  INM  tail tail sg13_hv_pmos w=180u l=0.6u ng=12 as=38.7p ad=34.2p ps=215.2u pd=184.6u
XM2   x1   VREF tail tail sg13_hv_pmos w=180u l=0.6u ng=12 as=38.7p ad=34.2p ps=215.2u pd=184.6u
* NMOS mirror load: gm/ID 8 at L 1u (nmos tt): 2.64 uA/um -> W 45u for 120 uA; gm3 about 0.96 mS,
* so gm3/gm1 about 0.75: the mirror's share of the input-referred noise (gamma gm3 / gm1^2) drops
XM3   mir  mir  VSS  VSS  sg13_hv_nmos w=45u l=1u ng=4 as=11.93p ad=8.55p ps=69.62u pd=46.52u
XM4   x1   mir  VSS  VSS  sg13_hv_nmos w=45u l=1u ng=4 as=11.93p ad=8.55p ps=69.62u pd=46.52u

* ---- second stage: NMOS common source, PMOS current source ----
* same density as XM3/XM4 (1.5 x W for 1.5 x the current) so x1 sits at the mirror's Vgs with no
* systematic offset: gm/ID 8 at L 1u: W 67.5u for 180 uA, gm2 about 1.45 mS
XM6   LBO  x1   VSS  VSS  sg13_hv_nmos w=67.5u l=1u ng=6 as=16.2p ad=12.83p ps=92.88u pd=69.78u
* 18 bias units -> 180 uA; Vsd 2.1 V at VOUT 1.2 V
XM7   LBO  IBCT VDDA VDDA sg13_hv_pmos w=252u l=1u ng=12 as=54.18p ad=47.88p ps=299.2u pd=256.6u

* ---- Miller compensation: Cc 4.8 pF with nulling resistor Rz ----
* 56.6u x 56.6u MIM: 4.8 pF, set by noise and slew (header). Top plate on the Rz side
XCC   cz   LBO  cap_cmim w=56.6u l=56.6u
* Rz about 1.3 kohm: (1 + CL/Cc)/gm2 puts the LHP zero near the second pole at the auto-zero load;
* 0.9 kohm (l 3.5u) cut the Rz noise but left 55 deg at ff_hot (stab_ctia, scratch copy)
XRZ   x1   cz   VSS rppd w=1u l=4.9u
* estimated wire load until drawn: Cc bottom plate, 10 % of 4.8 pF
cw_cc LBO  VSS  0.48p

* ---- auto-zero capacitor CA (R4: >= 4 pF), INM to BUS ----
* 52u x 52u MIM: 4.06 pF. Top plate on INM (floating, high impedance). Its bottom plate stays on
* BUS: on INM its parasitic multiplied the voltage held on CA by (1 + C_INM/CA) x NG, more than
* the 0.41 pF adds to NG on BUS (a trial with it on INM, noise bench at ff_hot: the CA term
* rose from 210 to 225 uV referred at gain 1)
XCA   INM  BUS  cap_cmim w=52u l=52u
* estimated wire load until drawn: CA bottom plate on BUS, 10 % of 4.06 pF
cw_ca BUS  VSS  0.41p

* ---- feedback capacitor CO, BUS to VOUT ----
* CO = CS x (dS / dOUT) / 0.75, so VOUT moves 0.75 x the gain-stage step: with the measured
* dS/dOUT of 0.741 (sfbuf 0.99 x CC/(CC + CS + Cx)) and charge transfer, 2.00 pF (36.45u
* square), retuned from 1.90 pF on the chain bench and then on the inl bench's endpoint slope
* at tt (doc/failures.md).
XCO   BUS  VOUT cap_cmim w=36.45u l=36.45u
* estimated wire load until drawn: CO bottom plate on VOUT, 10 % of 2.0 pF
cw_co VOUT VSS  0.2p

* ---- switches (NMOS only: every switched node sits between 0.6 and 1.25 V) ----
* Reset sequence (BRST and BAZ rise together; dly is BAZ delayed by about 20 ns on its rising edge):
*   early (BAZ high, dly low): output switch still closed, so VOUT's reset switch drags VOUT and the
*     amplifier output from the last column's level back to VREF; x1 is shorted to the mirror
*     node so the second stage sits at its quiescent current and Cc takes its auto-zero charge
*     through switches instead of slewing; the auto-zero switch is still open, so INM (which
*     kept VREF + Vos through the transfer) is not disturbed.
*   auto-zero (BAZ high, dly high): output switch open, auto-zero switch closed, x1 released;
*     the amplifier settles INM to VREF + Vos on CA while BUS and VOUT sit on VREF (so CA stores
*     Vos: design review S1); about 90 ns in the 200 ns slot.
*   bus release (BRST low, BAZ still high, the last 10 ns): the BUS reset opens while the loop
*     still holds INM; the BUS node's sampled charge (its kT/C, about kT x 7 pF, and the switch's
*     channel charge) then divides onto CA and reaches VOUT with a weight of about 0.14 / pF
*     instead of 1/CO = 0.5 / pF.
*   transfer (BAZ low): auto-zero switch opens first, then the VOUT reset opens and the output
*     switch closes.
* auto-zero: LBI to INM, gate az_h. 10u/0.45u: about 300 ohm at tt, so its pole with CA (about
* 130 MHz) stays well above the 33 MHz unity-gain frequency in auto-zero
XSAZ  LBI  az_h INM  VSS  sg13_hv_nmos w=10u l=0.45u as=2.9p ad=2.9p ps=20.58u pd=20.58u
* half-size dummy on INM driven by the complement (sout_h): takes back the switch's channel charge
XSAZD INM  sout_h INM VSS sg13_hv_nmos w=5u l=0.45u as=1.45p ad=1.45p ps=10.58u pd=10.58u
* output switch: LBI to VOUT, gate sout_h. 30u/0.45u, about 100 ohm: its pole with VOUT's 2.3 pF
* load sits near 700 MHz. With the VOUT reset switch it moves the amplifier output 0.6 V back to
* VREF in the early phase: about 7 pF there, plus about 3.5 pF more because x1 (held only through
* the mirror diodes, about 650 ohm) lets the second stage sink harder while the output rises;
* with the bench's 100 ohm VREF source, 300 ohm x 11 pF: a 3.5 ns time constant
XSOUT LBI  sout_h VOUT VSS sg13_hv_nmos w=30u l=0.45u as=8.7p ad=8.7p ps=60.58u pd=60.58u
* hard reset of VOUT, gate rsto_h (BAZ or az_h): 30u/0.45u, about 100 ohm; it opens just after
* the auto-zero switch, about when the output switch closes; with INM and BUS then both floating,
* its channel charge and any VOUT step move no charge onto CA or the BUS node
XSRO  VOUT rsto_h VREF VSS  sg13_hv_nmos w=30u l=0.45u as=8.7p ad=8.7p ps=60.58u pd=60.58u
* hard reset of BUS: 12u/0.45u, about 270 ohm: BUS carries about 7 pF in reset (CA and CO to
* driven nodes, bus, idle columns), so 2 ns; it opens 10 ns before the auto-zero ends (above)
XSRB  BUS  BRST VREF VSS  sg13_hv_nmos w=12u l=0.45u as=3.48p ad=3.48p ps=24.58u pd=24.58u
* early-phase short of the first stage's output to the mirror node: 10u/0.45u, about 300 ohm, so
* the output's 0.6 V move does not kick x1 (through Cc) far from the mirror's Vgs
XSX1  x1   early_h mir VSS  sg13_hv_nmos w=10u l=0.45u as=2.9p ad=2.9p ps=20.58u pd=20.58u

* ---- phase logic on VDDA (small hv gates; they only drive switch gates) ----
* bazn_h = NOT BAZ
XIAP  bazn_h BAZ VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XIAN  bazn_h BAZ VSS  VSS  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* rsto_h = NAND(bazn_h, azn_h) = BAZ or az_h (VOUT reset switch gate): high while BAZ is, and it
* falls only after the auto-zero switch has opened, so the VOUT reset's release cannot move BUS
* (through CO) while CA is still being charged. Released with BAZ itself instead, the two
* switches' order was left to gate delays: offset_dark's bus part rose from 0.23 to 0.48 mV
* sigma at ff_hot (offset, 20 samples, schematic)
XROP1 rsto_h bazn_h VDDA VDDA sg13_hv_pmos w=4u l=0.4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XROP2 rsto_h azn_h  VDDA VDDA sg13_hv_pmos w=4u l=0.4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XRON1 rsto_h bazn_h rnand VSS sg13_hv_nmos w=4u l=0.45u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XRON2 rnand  azn_h  VSS  VSS  sg13_hv_nmos w=4u l=0.45u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* rising-edge delay of BAZ, about 20 ns: a 10 uA bias unit charges Cd (about 135 fF with the
* gates and junctions on dly) to the gates' threshold (about 1.5 V); BAZ falling discharges it at once
XDP1  dsrc   IBCT   VDDA VDDA sg13_hv_pmos w=14u l=1u as=4.06p ad=4.06p ps=28.58u pd=28.58u
XDP2  dly    bazn_h dsrc VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XDN   dly    bazn_h VSS  VSS  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* Cd: 9u x 9u MIM, 123 fF; top plate on dly, bottom plate on VSS
XCD   dly    VSS    cap_cmim w=9u l=9u
* azn_h = NAND(BAZ, dly)
XNP1  azn_h  BAZ  VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XNP2  azn_h  dly  VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XNN1  azn_h  BAZ  nand VSS  sg13_hv_nmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XNN2  nand   dly  VSS  VSS  sg13_hv_nmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* az_h = NOT azn_h (auto-zero switch); sout_h = NOT az_h (output switch and dummy): the output
* switch closes one gate after the auto-zero switch opens (break before make at BAZ's fall)
XAZP  az_h   azn_h VDDA VDDA sg13_hv_pmos w=4u l=0.4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XAZN  az_h   azn_h VSS  VSS  sg13_hv_nmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XSOP  sout_h az_h  VDDA VDDA sg13_hv_pmos w=4u l=0.4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XSON  sout_h az_h  VSS  VSS  sg13_hv_nmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* early_h = NOR(bazn_h, dly) = BAZ and not dly (x1 short)
XEP1  enor   bazn_h VDDA VDDA sg13_hv_pmos w=4u l=0.4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XEP2  early_h dly  enor VDDA sg13_hv_pmos w=4u l=0.4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XEN1  early_h bazn_h VSS VSS  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XEN2  early_h dly  VSS  VSS  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u

.ends ctia
