* sfbuf: column source-follower buffer between the gain stage and the CDS coupling capacitor.
* hv PMOS follower in its own n-well (body tied to its source, gain about 0.97), 20 uA, on its
* own low-Vdsat bias VBPS (review R3).
* Ports: IN (gain-stage OUT, 0.5 to 1.3 V), OUT (to CC, about 1.5 to 2.3 V), VBPS, VDDA, VSS.
.subckt sfbuf IN OUT VBPS VDDA VSS
* Current source: gm/ID 14 at L 1u (pmos_tt: 0.168 uA/um) -> W 120u for 20 uA; Vdsat about
* 0.13 V, so it stays saturated with 0.7 V left at the top of the swing (3.0 V, ss, -20 C).
* Mirrors the bias block's 60u/1u diode at 10 uA (x2).
XMCS OUT VBPS VDDA VDDA sg13_hv_pmos w=120u l=1u as=34.8p ad=34.8p ps=240.58u pd=240.58u
* Follower: W 20u L 0.4u, gm/ID about 12 at 20 uA (gm ~0.24 mS: tau ~6 ns into CC in series
* with CS); body = source (own n-well) removes the body effect, so the gain is about 0.97.
XMSF VSS IN OUT OUT sg13_hv_pmos w=20u l=0.4u as=5.8p ad=5.8p ps=40.58u pd=40.58u
* estimated wire load: follower output to the CDS coupling capacitor
cw_out OUT VSS 20f
.ends sfbuf
