* pixel3t: 3T pixel for the Kowgain bench (the pixel stays in the bench; its photodiode is a
* bench capacitance and current on PD).
* Ports: COL column line, RSTPIX_N reset (low = reset, VDDA phase), SELPIX_N select (low =
* selected, VDDA phase), PD photodiode node, VDDA, VSS.
* Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29 um) for one finger.
.subckt pixel3t COL RSTPIX_N SELPIX_N PD VDDA VSS
* Hard reset by a PMOS to VDDA: an NMOS reset would stop a Vth short of VDDA (architecture).
* Minimum-ish size: it only charges 10 fF; small W keeps its kick and leakage on PD small.
XMRST PD RSTPIX_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* Source follower, hv NMOS: gm/ID about 12 at 10 uA (L 0.5u table: ~2.5 uA/um -> W 4u);
* its gate (~5 fF with overlap) adds to PD's 10 fF; gm ~ 0.12 mS keeps COL settling < 100 ns.
XMSF DSF PD COL VSS sg13_hv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* Select by a PMOS in the drain, so COL keeps the headroom of the follower's source (arch.).
* W 8u: |Vds| under 50 mV at 10 uA, so the follower stays saturated at 3.0 V.
XMSEL DSF SELPIX_N VDDA VDDA sg13_hv_pmos w=8u l=0.4u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* estimated wire load: pixel-internal drain node
cw_dsf DSF VSS 2f
.ends pixel3t
