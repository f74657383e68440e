"""Mazik: run helpers, tables, measurements and the oscillator and loop benches of the 2.4 GHz PLL."""
