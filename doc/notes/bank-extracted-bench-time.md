# Bench time on the extracted bank

Magic extracts each finger of the varactors and the bank switches as its own device, so the first extraction of the bank held 172 transistors where the schematic has 38. On it the loop bench took about 800 s of CPU at typical (search 70 s, tune 68 s, transient 637 s) against about 405 s on the schematic, and the oscillator bench about 3.5 times as long, which would have passed half of the loop bench's 30-minute time-out on a machine twice as slow.

The cause is the count of model instances, not the extracted capacitance. `make extract` now runs Magic's extraction (`layout/extract.toml`) and then `layout/fingers.py`, which merges the fingers that share gate, body, length, finger width and channel nets into one device with nf, summing w and the junction areas and perimeters. Both configurations simulate that netlist. The loop bench at typical then took 405 s (search 19 s, tune 38 s, transient 333 s) with the same lock error to 0.4 ps. The merged varactor is the schematic's description, whose loss near the window's bottom is higher (doc/notes/bank-varactor-fingers.md), so the bank's least Q at slow fell from 58.5 to 55.1 on that drawing.
