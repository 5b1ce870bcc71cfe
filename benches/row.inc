* row.inc: one row of Kowgain readout around the IP, shared by the transistor benches.
* The deck places what drives COL: the pixel (benches/pixel_on_col.inc) or, in settle, a bench
* step source.
* Supplies at the corner ({vdd}, {vddd}); IBIAS 10 uA with 10 Mohm parallel; VREF 1.2 V through
* 100 ohm. Every source ramps up from 0 in the first 0.5 us (tramp), so the operating point at
* t = 0 is all zero and the transient brings the circuit up: the whole circuit's DC operating
* point failed on 2 of 80 mismatch samples (doc/failures.md, F17); the IP is ready about 1 us
* after the ramp (startup), well inside the 2 us pixel reset. Every phase swings to the
* corner's VDDA, through 100 ohm with 5 ns edges (architecture, review R2). Timing (architecture "Readout timing"): reset to 2.0 us, AZ to 2.2, CLAMP to 2.4,
* signal 3.0-4.0, SAMPLE to 6.0; the previous column's transfer 6.0-6.2, the measured column's
* 6.2-6.4. The bus slot (200 ns a column) starts with the bus amplifier's reset: BAZ high 110 ns
* (the cell's own early phase, then its auto-zero), BRST high the first 100 ns of it (the bus
* released 10 ns before the auto-zero ends, see cells/ctia.spice), then COLSEL 80 ns (from 115 to
* 195 ns into the slot). VOUT sits on VREF while BAZ is high (the benches read its reset level at
* 6.24 us).
* Parameters (set by the deck before this include): g5on (0 or 1), prev_amp (the previous
* column's input step in V at 3.0 us); decks with the pixel also use isig (PD current in A from
* 3.0 us to tsig_end, normally 4.0 us).
.include benches/row_drive.inc
* the IP, its logic side at rest, and its output load
.include benches/ip_at_rest.inc
