* pixel_on_col.inc: the pixel (cells/pixel3t.spice) on COL, with the bench's photodiode: 10 fF and
* the signal current isig from 3.0 us to tsig_end (parameters set by the deck). Used after
* benches/row.inc by chain, inl, offset and supply.
.include cells/pixel3t.spice
XPIX COL RSTPIX_N SELPIX_N PD VDDA 0 pixel3t
CPD PD 0 10f
IPD PD 0 pwl(0 0 3u 0 {3u+tr} {isig} {tsig_end} {isig} {tsig_end+tr} 0)
