"""Kowgain column readout IP: design tables and measurements used by the benches."""
