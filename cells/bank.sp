* Mazik oscillator bank: varactors and a 4-bit binary bank of switched MIM units
.subckt mazik_bank tank_p tank_n vctrl band0 band1 band2 band3 vdd vss
* Multi-finger junctions: 0.29 um of diffusion a unit width, perimeter of gate edges and strip ends.

* Varactors, inversion mode
xvaractor_p varactor_well tank_p varactor_well varactor_well sky130_fd_pr__pfet_01v8 w=118 l=0.5 nf=22 ad=34.22 as=34.22 pd=130.76 ps=130.76
* 2.3 to 7.9 fF/um2, Q above 150 (tables: varactor_pfet_01v8, L = 0.5); 25 MHz of reach each side of park
* at typical, slow and fast with the window's top at 1.40 V
xvaractor_n varactor_well tank_n varactor_well varactor_well sky130_fd_pr__pfet_01v8 w=118 l=0.5 nf=22 ad=34.22 as=34.22 pd=130.76 ps=130.76
* matched to xvaractor_p

* Control isolation
* The varactors' C-V turns the tank's swing into current at 2 f0 on their wells, which put about
* 77 mV peak on vctrl at fast. The resistor and the local capacitor keep it off the pump's output.
xisolate vctrl varactor_well vss sky130_fd_pr__res_high_po w=1.41 l=8
* 2.1 kOhm, pole at 55 to 110 MHz with the varactors and the local capacitor, far above the 2 MHz loop
xwell_hold varactor_well vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* 0.5 pF, part of the loop filter's C2

* Fixed capacitance
xfixed tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=3.6 l=9
* 0.07 pF differential, the trim. On the extracted bank it holds the highest band 9 MHz over 2.46 GHz at
* the hot crossings with the passives low (55 MHz at slow) and the lowest band 19 MHz under 2.34 GHz at fast.

* Off-plate level, half of vdd
* A supply ripple on the off plates moves their junction capacitance, so the level is filtered
* (80 kOhm and 1 pF, 2 MHz).
xlevel_top vdd plate_level vss sky130_fd_pr__res_high_po w=0.35 l=156
* 156 kOhm, 5.8 uA from 1.8 V
xlevel_bottom plate_level vss vss sky130_fd_pr__res_high_po w=0.35 l=156
xlevel_hold plate_level vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Bit 0, 1 unit a side
* Each unit is one MIM cell a side with a switch between the plates. The off switch leaves about 25 fF
* on each plate, so the 94 fF cell switches 37 fF differential, a step of 22 MHz at 2.4 GHz.
* An off bit holds its plates at plate_level, half of vdd, through the resistors. They carry about 0.8 of
* the tank's swing, so they stay between 0.5 and 1.4 V, which keeps the switch junctions reverse-biased
* and the switch's gate and drain within the devices' rating. An on bit holds them at vss.
xunit0_0_p plate0_p tank_p sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
* 94 fF, 2 fF/um2 on (w + 0.15)(l + 0.15)
* The top plate is the plate's and the bottom plate the tank's, so the bottom plate's capacitance to
* the substrate loads the tank and not the off plate.
xunit0_0_n plate0_n tank_n sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xswitch0_0 plate0_p band0 plate0_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
* 28 Ohm at slow, unit Q 60
xhold0_p plate0_p hold0 vss sky130_fd_pr__res_high_po w=0.35 l=78
* 80 kOhm, costs the tank about 1 % of its conductance
xhold0_n plate0_n hold0 vss sky130_fd_pr__res_high_po w=0.35 l=78
xinvert0_p hold0 band0 plate_level vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert0_n hold0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* drives only the hold resistors
xband0_hold band0 vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
* 0.12 pF a switch. The plates' common mode couples into the switch gates, and without it the
* band line bounced to 1.94 V at fast behind the 1.2 kOhm of the bench's driver.

* Bit 1, 2 units a side
xunit1_0_p plate1_p tank_p sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xunit1_0_n plate1_n tank_n sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xswitch1_0 plate1_p band1 plate1_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xunit1_1_p plate1_p tank_p sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xunit1_1_n plate1_n tank_n sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xswitch1_1 plate1_p band1 plate1_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xhold1_p plate1_p hold1 vss sky130_fd_pr__res_high_po w=0.35 l=78
xhold1_n plate1_n hold1 vss sky130_fd_pr__res_high_po w=0.35 l=78
xinvert1_p hold1 band1 plate_level vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert1_n hold1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xband1_hold band1 vss sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9

* Bit 2, 4 units a side
xunit2_0_p plate2_p tank_p sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xunit2_0_n plate2_n tank_n sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xswitch2_0 plate2_p band2 plate2_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xunit2_1_p plate2_p tank_p sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xunit2_1_n plate2_n tank_n sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xswitch2_1 plate2_p band2 plate2_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xunit2_2_p plate2_p tank_p sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xunit2_2_n plate2_n tank_n sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xswitch2_2 plate2_p band2 plate2_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xunit2_3_p plate2_p tank_p sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xunit2_3_n plate2_n tank_n sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xswitch2_3 plate2_p band2 plate2_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xhold2_p plate2_p hold2 vss sky130_fd_pr__res_high_po w=0.35 l=78
xhold2_n plate2_n hold2 vss sky130_fd_pr__res_high_po w=0.35 l=78
xinvert2_p hold2 band2 plate_level vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert2_n hold2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xband2_hold band2 vss sky130_fd_pr__cap_mim_m3_1 w=15.4 l=15.4

* Bit 3, 8 units a side
xunit3_0_p plate3_p tank_p sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xunit3_0_n plate3_n tank_n sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xswitch3_0 plate3_p band3 plate3_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xunit3_1_p plate3_p tank_p sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xunit3_1_n plate3_n tank_n sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xswitch3_1 plate3_p band3 plate3_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xunit3_2_p plate3_p tank_p sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xunit3_2_n plate3_n tank_n sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xswitch3_2 plate3_p band3 plate3_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xunit3_3_p plate3_p tank_p sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xunit3_3_n plate3_n tank_n sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xswitch3_3 plate3_p band3 plate3_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xunit3_4_p plate3_p tank_p sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xunit3_4_n plate3_n tank_n sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xswitch3_4 plate3_p band3 plate3_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xunit3_5_p plate3_p tank_p sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xunit3_5_n plate3_n tank_n sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xswitch3_5 plate3_p band3 plate3_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xunit3_6_p plate3_p tank_p sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xunit3_6_n plate3_n tank_n sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xswitch3_6 plate3_p band3 plate3_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xunit3_7_p plate3_p tank_p sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xunit3_7_n plate3_n tank_n sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xswitch3_7 plate3_p band3 plate3_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xhold3_p plate3_p hold3 vss sky130_fd_pr__res_high_po w=0.35 l=78
xhold3_n plate3_n hold3 vss sky130_fd_pr__res_high_po w=0.35 l=78
xinvert3_p hold3 band3 plate_level vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert3_n hold3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xband3_hold band3 vss sky130_fd_pr__cap_mim_m3_1 w=21.9 l=21.9

.ends mazik_bank
