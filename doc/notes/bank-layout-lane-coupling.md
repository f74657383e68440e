# Bank layout: coupling between the bits' plate lanes

The first extraction gave plate0_p 41 fF of wiring capacitance against about 25 fF of junction on its off switch, 10 fF of it to the next bit's plate lane. The lanes were 0.5 µm of met2 at 0.5 µm spacing and all ran the full height of the array, though a lane carries only the plates' bias and no tank current.

The lanes are now 0.2 µm wide at the same pitch, with a pad only under each via, and each lane and band line ends at its bit's highest slice. plate0_p fell to 28.3 fF and the coupling between neighbouring bits to 4.3 to 13.3 fF (signoff extract signoff/bank.toml mazik_bank).
