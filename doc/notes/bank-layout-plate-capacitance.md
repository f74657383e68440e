# Bank layout: plate capacitance

On the extracted bank the span between the fast corner's lowest band and the slow corner's highest band was 20 to 27 MHz narrower than on the schematic. Per unit the extraction gave 7.6 fF across the switch, 3.5 to 3.7 fF from each plate to vss, 2.7 fF to the other bits' plates and 1.9 fF to the band lines (signoff extract signoff/bank.toml mazik_bank). All of it adds to the off switch's junction of about 25 fF, so an off unit switched less than drawn.

An extraction of one slice cut out of the bank showed where it came from. Nearly all of the coupling across the switch lay over the fingers, 5.8 fF between the interleaved met1 strips, which ran the whole 5 µm finger, and 1.8 fF between the li strips. Of each plate's 3.4 fF to vss, about 1.9 fF came from the MIM's bottom plate, which faced the switch, and 0.5 fF from its met3 strap. The bottom plates and straps on met3 also sat one level above the lanes of the other bits.

The unit is now turned round. The bottom plate joins the spine through a via3 array under it, and the top plate reaches the switch on a met4 strap, so the bottom plate's capacitance to the substrate loads the tank, where the fixed MIM trims it. The lanes take their plate through a single via stack, the band lines run on met3 over the switches, and the substrate taps sit midway between the switches. Each met1 strip over the switch stops 1 µm short of its finger's far end. Per unit the extraction now gives 6.2 fF across the switch, 2.5 to 2.6 fF to vss, 1.9 fF to the other plates and 1.3 to 1.4 fF to the band lines, 17.1 fF in all against 20.6 fF. The tank nodes each carry about 21 fF more to vss. The bank bench on the extracted bank at typical (`signoff sim signoff/bank.toml bank`) gives a differential capacitance at the window's low end of 493.3 fF at code 0 and 1023.4 fF at code 15, against 499.7 fF and 1010.0 fF for the earlier drawing, so the switched range grew by 20 fF to 530 fF. The schematic's is 546 fF (the same bench by hand on the schematic, `benches/bank.py`).

The vco bench on the extracted bank (`signoff sim signoff/mazik.toml vco --samples 0`) gives the following, before the fixed MIM is trimmed for the tank's added capacitance to vss.

| Corner | Lowest band (GHz) | Highest band (GHz) | CPU time |
|---|---|---|---|
| fast, earlier drawing | 2.2801 | 2.6082 | 281 s |
| fast, this drawing | 2.2733 | 2.6118 | 315 s |
| slow, earlier drawing | 2.0743 | 2.4390 | 273 s |
| slow, this drawing | 2.0689 | 2.4433 | 255 s |

The span from the fast corner's lowest band to the slow corner's highest band grows from 158.9 MHz to 170.0 MHz, against about 186 MHz on the schematic in earlier runs of the same bench, which were not repeated here. The highest band at slow stays below the specification's 2.46 GHz until the fixed MIM is trimmed.

The coupling across the switch stays above the 3 fF aimed at. The met1 strips' length was tried at four settings beside the earlier one on the one-slice extraction.

| Attempt | Across the switch | Added resistance a side |
|---|---|---|
| met1 strips over the whole finger, as before | 7.6 fF | none |
| met1 strips stopping 0.5 µm short of the far end | 6.8 fF | 0.03 Ω |
| met1 strips stopping 1 µm short (drawn) | 6.1 fF | 0.2 Ω |
| met1 strips stopping 1.5 µm short | 5.3 fF | 0.7 Ω |
| met1 strips over half of each finger | 3.8 fF | 3.4 Ω |

The resistances are estimates from li at 12.8 Ω/sq and met1 at 0.125 Ω/sq with the current entering evenly along each region, weighted by the regions' shares of a side's current. li alone over the fingers, with the collectors outside the diffusion, would add about 27 Ω a side against the switch's 16 Ω on resistance (an operating point of the switch alone at typical, 1.8 V on the gate), and was not drawn. A 1 µm gap between the switch's two strips in place of 0.35 µm saved 0.3 fF and was not kept. A sketch that collects each net on met2 bars across the fingers, with short met1 pieces in four zones under them, gave 4.4 fF on the same one-slice extraction, because the bars couple in their turn. It also needs the band lines moved off the switch, and it was not drawn.
