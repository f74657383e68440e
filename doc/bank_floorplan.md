# Oscillator bank floorplan

`mazik_bank` is drawn by `layout/bank.py` (`make layout` writes `build/layout/bank.gds`). The cell is 46.25 µm wide and 288.2 µm tall (13,330 µm²). The tank axis is the vertical line x = 0. Everything of the tank_p side is drawn once, in the cell `mazik_bank_side` at x < 0, and reflected about the axis for the tank_n side, so the two sides are mirror images layer by layer. The parts that join both sides sit on the axis in `mazik_bank_axis`, and the port labels are in the top cell.

## Arrangement

From top to bottom the cell holds four regions.

| Region | Height | Contents |
|---|---|---|
| Control | 34 µm | isolation resistor with vctrl at the top centre, well-hold MIM (15.5 µm) below it |
| Varactors | 24 µm | the two varactors in one n-well on varactor_well, the fixed MIM (3.6 by 9 µm) between them |
| Switched array | 138 µm | 16 slices at 8.6 µm pitch, tank spines at both outer edges |
| Strip | 93 µm | hold and level resistors, the four inverters, the band-hold and level-hold MIMs |

Each slice is, from the outer edge inwards, the tank spine (met4, 5 µm wide), one 6.7 µm MIM unit, the four plate lanes and the switch on the axis, then the same reflected. The MIM's bottom plate reaches outwards under the spine on met3 and joins it through a via3 array. Its top plate runs inwards on met4 as a strap over the lanes, drops onto its bit's lane through one via3 and one via2, and reaches the switch's collector through a via stack from met4 to met1. The unit is turned this way round so that its bottom plate's capacitance to the substrate, about 1.4 fF, loads the tank and not the plate, and so that the strap sits two levels above the lanes. The bits' slices run 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 from the bottom, which puts every bit's centroid on slice 7, and the top slice is a dummy whose plates both sit on vss.

The switch (w = 40, l = 0.15, eight fingers) is drawn as two strips of four fingers, the lower starting with a drain and the upper with a source. Each plate thus gets five of the ten diffusion regions, and the extraction gives plate3_p and plate3_n the same capacitance within 0.3 fF. The drains (plate_p) leave to the left and the sources (plate_n) to the right on met1. Each region's met1 strip starts at its collector and stops 1 µm short of the finger's far end, where the li strip alone carries the last fifth of the region's current. A drain strip and its neighbouring source strips then run side by side over 3 µm of the 5 µm finger. A poly ring ties the gates, and its contact sits under the bit's band line, one of four met3 lines on the axis that change to met2 just below the array.

The varactor fingers are 5.365 µm (22 fingers make 118.03 µm, within LVS's 1 % of 118 µm) because 118/22 µm is off the 5 nm grid. Poly of 48 Ω/sq fed from one end of a finger would put about 8 Ω in series with each varactor, a Q near 20 at 2.4 GHz at its largest capacitance, so each finger is contacted at both ends, and both gate bars rise to one met4 sheet that joins the spine. The sources and drains leave on five met2 straps across the fingers to met2 bars above and below the varactors, which join the two varactors and the well's taps. The well has a tap column at each end of each varactor.

The strip below the array has the eight hold resistors (three pieces of 26 µm each, p side left and n side right), the two level resistors (six pieces each) on the axis, the hold lines on met1 across the axis, the four inverters in one vdd n-well, and the hold capacitors in two rows. The plate lanes reach the hold resistors through met1 jogs, the innermost lane jogging lowest so that no jog crosses another's drop.

vss is one met1 network: tap rows above and below the array and under the inverters, columns down both outer edges, a line under each row of hold capacitors, and substrate taps on li midway between neighbouring switches. vdd feeds only the inverters' well and the level resistor.

## Departures from the planned floorplan

| Planned | Drawn | Reason |
|---|---|---|
| well-hold MIM and isolation resistor between the varactors | stacked above them on the axis | the 15.8 µm bottom plate does not fit between the varactors with 1.2 µm to other met3; the fixed MIM sits there instead |
| slice pitch to suit the unit | 8.6 µm | the MIM's bottom plate reaches 0.4 µm below its capm, and bottom plates keep 1.2 µm apart |
| dummy slices at both ends, optional | one dummy slice at the top | the bits' centroids fall on slice 7 without a bottom dummy |
| hold and level strip mirrored where cheap | hold resistors and their lanes mirrored, inverters and hold capacitors not | the inverters and hold capacitors belong to neither side |

## Parasitics

`signoff extract signoff/bank.toml mazik_bank` (Magic, capacitance only, on the drawn cell) reports 950.2 fF of wiring capacitance in all, the figure mazik_bank.wiring_fF of `signoff run signoff/bank.toml --only pex`. The tank and plate nets carry the following, in fF.

| Net | Total | Largest parts |
|---|---|---|
| tank_p | 161.3 | vss 45.4, plate3_p 40.8, varactor_well 31.8, plate2_p 19.8 |
| tank_n | 162.9 | vss 44.9, plate3_n 40.8, varactor_well 33.7, plate2_n 19.8 |
| vctrl | 0.8 | vss 0.8 |
| varactor_well | 162.1 | vss 96.6, tank_n 33.7, tank_p 31.8 |
| plate0_p, plate0_n | 24.9, 24.9 | the other plate 6.2, tank 4.9, vss 4.2 and 4.3, plate1 4.1 |
| plate1_p, plate1_n | 43.6, 43.6 | the other plate 12.3, tank 9.9, vss 5.8 and 6.0, plate2 5.8 |
| plate2_p, plate2_n | 76.2, 76.2 | the other plate 24.6, tank 19.8, plate3 10.1, vss 8.8 and 9.1 |
| plate3_p, plate3_n | 137.0, 136.7 | the other plate 49.3, tank 40.8, vss 20.0 and 20.5, plate2 10.1 |

Per unit, from the eight units of bit 3, the extraction gives the following, in fF.

| Part | Earlier drawing | Now |
|---|---|---|
| across the switch | 7.6 | 6.2 |
| each plate to vss | 3.5 and 3.7 | 2.5 and 2.6 |
| each plate to the other bits' plates | 2.7 | 1.9 |
| each plate to the band lines | 1.9 and 1.8 | 1.4 and 1.3 |
| each plate to its tank node | 4.6 | 5.1 |
| each plate in all | 20.6 | 17.1 |

The coupling across the switch counts twice in differential operation and, with the plate's capacitance to vss and to the band lines, adds to the off switch's junction of about 25 fF, so an off unit switches somewhat less than the schematic's 37 fF. Most of what remains across the switch lies between the interleaved strips over the fingers, about 1.8 fF of it in the li strips, which must run the whole finger. The shorter met1 strips add about 0.2 Ω a side to the switch's path, against its on resistance of 16 Ω at typical. The lanes carry most of the coupling between bits, since neighbouring lanes run side by side for 67 to 119 µm. The plate's capacitance to its own tank node is in parallel with the unit and costs little. The tank nodes carry about 21 fF more to vss than before, from the fifteen bottom plates, and this fixed capacitance is trimmed with the fixed MIM like the rest. The tank-to-varactor_well part is the met4 sheet and gate bars over the varactor's met2 straps, fixed capacitance beside the varactor. varactor_well's capacitance to vss adds to the well-hold capacitor's 0.5 pF. tank_n carries 1.6 fF more than tank_p, from the fixed MIM, whose bottom plate reaches tank_n through a via3 array and a met4 bar.

## Sign-off

| Check | Run | Result |
|---|---|---|
| drc | `signoff run signoff/bank.toml --only drc -j 1` | no error in Magic's full rules or in the kit's KLayout deck |
| lvs | `signoff run signoff/bank.toml --only lvs -j 1` | 73 devices and 9 ports match `cells/bank.sp` |
| pex | `signoff run signoff/bank.toml --only pex -j 1` | 950.2 fF of wiring, no resistors |
| faults | `signoff run signoff/bank.toml --only faults -j 1` | bank_msb_lsb_size fails LVS |
| fault layout | `bank_msb_two_units.patch` applied to a copy, `signoff run signoff/bank.toml --only lvs -j 1` | 2 units of bit 3 a side match, as the fault needs |

drc, lvs and pex together took about 11 s of CPU on this machine. Antenna rules are not run, and the bank's Q is not judged here.
