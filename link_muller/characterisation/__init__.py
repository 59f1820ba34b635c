"""Characterisation: Magic extraction and our own ngspice benches."""
