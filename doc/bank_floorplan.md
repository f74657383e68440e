# Oscillator bank floorplan

`mazik_bank` is drawn by `layout/bank.py` (`make layout` writes `build/layout/bank.gds`). The cell is 46.25 µm wide and 288.2 µm tall (13,330 µm²). The tank axis is the vertical line x = 0. Everything of the tank_p side is drawn once, in the cell `mazik_bank_side` at x < 0, and reflected about the axis for the tank_n side, so the two sides are mirror images layer by layer. The parts that join both sides sit on the axis in `mazik_bank_axis`, and the port labels are in the top cell.

## Arrangement

From top to bottom the cell holds four regions.

| Region | Height | Contents |
|---|---|---|
| Control | 34 µm | isolation resistor with vctrl at the top centre, well-hold MIM (15.5 µm) below it |
| Varactors | 24 µm | the two varactors in one n-well on varactor_well, the fixed MIM (9 µm) between them |
| Switched array | 138 µm | 16 slices at 8.6 µm pitch, tank spines at both outer edges |
| Strip | 93 µm | hold and level resistors, the four inverters, the band-hold and level-hold MIMs |

Each slice is, from the outer edge inwards, the tank spine (met4, 5 µm wide), one 6.7 µm MIM unit, the four plate lanes and the switch on the axis, then the same reflected. The MIM's top plate joins the spine on met4. Its bottom plate runs inwards on met3 as a strap over the lanes, drops onto its bit's lane through one via2 and reaches the switch's collector through a via stack. The bits' slices run 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 from the bottom, which puts every bit's centroid on slice 7, and the top slice is a dummy whose plates both sit on vss.

The switch (w = 40, l = 0.15, eight fingers) is drawn as two strips of four fingers, the lower starting with a drain and the upper with a source. Each plate thus gets five of the ten diffusion regions, and the extraction gives plate3_p and plate3_n the same capacitance within 0.2 fF. The drains (plate_p) leave to the left and the sources (plate_n) to the right on met1. A poly ring ties the gates, and its contact sits under the bit's band line, one of four met2 lines on the axis.

The varactor fingers are 5.365 µm (22 fingers make 118.03 µm, within LVS's 1 % of 118 µm) because 118/22 µm is off the 5 nm grid. Poly of 48 Ω/sq fed from one end of a finger would put about 8 Ω in series with each varactor, a Q near 20 at 2.4 GHz at its largest capacitance, so each finger is contacted at both ends, and both gate bars rise to one met4 sheet that joins the spine. The sources and drains leave on five met2 straps across the fingers to met2 bars above and below the varactors, which join the two varactors and the well's taps. The well has a tap column at each end of each varactor.

The strip below the array has the eight hold resistors (three pieces of 26 µm each, p side left and n side right), the two level resistors (six pieces each) on the axis, the hold lines on met1 across the axis, the four inverters in one vdd n-well, and the hold capacitors in two rows. The plate lanes reach the hold resistors through met1 jogs, the innermost lane jogging lowest so that no jog crosses another's drop.

vss is one met1 network: tap rows above and below the array and under the inverters, columns down both outer edges, a line under each row of hold capacitors, and substrate taps on li above each switch. vdd feeds only the inverters' well and the level resistor.

## Departures from the planned floorplan

| Planned | Drawn | Reason |
|---|---|---|
| well-hold MIM and isolation resistor between the varactors | stacked above them on the axis | the 15.8 µm bottom plate does not fit between the varactors with 1.2 µm to other met3; the fixed MIM sits there instead |
| slice pitch to suit the unit | 8.6 µm | the MIM's bottom plate reaches 0.4 µm below its capm, and bottom plates keep 1.2 µm apart |
| dummy slices at both ends, optional | one dummy slice at the top | the bits' centroids fall on slice 7 without a bottom dummy |
| hold and level strip mirrored where cheap | hold resistors and their lanes mirrored, inverters and hold capacitors not | the inverters and hold capacitors belong to neither side |

## Parasitics

`signoff extract signoff/bank.toml mazik_bank` (Magic, capacitance only, on the drawn cell) reports 978.0 fF of wiring capacitance in all, the figure mazik_bank.wiring_fF of `signoff run signoff/bank.toml --only pex`. The tank and plate nets carry the following, in fF.

| Net | Total | Largest parts |
|---|---|---|
| tank_p | 134.5 | plate3_p 37.1, varactor_well 31.8, vss 24.7, plate2_p 18.6 |
| tank_n | 136.1 | plate3_n 37.1, varactor_well 33.7, vss 24.5, plate2_n 18.6 |
| vctrl | 0.8 | vss 0.8 |
| varactor_well | 162.1 | vss 96.6, tank_n 33.7, tank_p 31.8 |
| plate0_p, plate0_n | 29.1, 29.1 | the other plate 7.6, vss 4.8 and 5.0, tank 4.6 |
| plate1_p, plate1_n | 52.9, 53.0 | the other plate 15.3, tank 9.3, vss 7.7 and 8.1 |
| plate2_p, plate2_n | 92.3, 92.4 | the other plate 30.6, tank 18.6, plate3 13.6 |
| plate3_p, plate3_n | 164.4, 164.6 | the other plate 61.1, tank 37.1, vss 28.3 and 29.8 |

Per unit this is about 7.6 fF across the switch (its interleaved drain and source strips), 4.6 fF from each plate to its tank node (the edges of the MIM's plates), and 3.5 to 5 fF from each plate to vss. The coupling across the switch and to vss adds to the off switch's junction, so an off unit switches somewhat less than the schematic's 37 fF. The tank-to-varactor_well part is the met4 sheet and gate bars over the varactor's met2 straps, fixed capacitance beside the varactor. varactor_well's capacitance to vss adds to the well-hold capacitor's 0.5 pF. tank_n carries 1.6 fF more than tank_p, from the fixed MIM, whose bottom plate reaches tank_n through a via3 array and a met4 bar.

## Sign-off

| Check | Run | Result |
|---|---|---|
| drc | `signoff run signoff/bank.toml --only drc -j 1` | no error in Magic's full rules or in the kit's KLayout deck |
| lvs | `signoff run signoff/bank.toml --only lvs -j 1` | 73 devices and 9 ports match `cells/bank.sp` |
| pex | `signoff run signoff/bank.toml --only pex -j 1` | 978.0 fF of wiring, no resistors |
| faults | `signoff run signoff/bank.toml --only faults -j 1` | bank_msb_lsb_size fails LVS |

The three checks together took about 13 s of CPU on this machine. Antenna rules are not run, and the bank's Q is not judged here.
