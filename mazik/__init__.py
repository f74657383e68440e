"""Mazik: measurements, fits, model and run helpers for the 2.4 GHz PLL."""
