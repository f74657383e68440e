* Mazik loop filter: R1 in series with C1, and the MIM part of C2, from vctrl to vss
.subckt mazik_lf vctrl vdd vss

* R1, 32 kOhm as four 8 kOhm units (w 1.41, l 33.5), the unit that the pump's Rcp also uses
xr1a vctrl r1a vss sky130_fd_pr__res_high_po w=1.41 l=33.5
xr1b r1a r1b vss sky130_fd_pr__res_high_po w=1.41 l=33.5
xr1c r1b r1c vss sky130_fd_pr__res_high_po w=1.41 l=33.5
xr1d r1c zero vss sky130_fd_pr__res_high_po w=1.41 l=33.5

* C1, 16 pF as eight 2.0 pF units
xc1a zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1b zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1c zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1d zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1e zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1f zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1g zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1h zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* C2, MIM part 0.55 pF
* C2 is 1.2 pF in all, and the MIM is set from estimates of the rest on vctrl: the varactors'
* gate capacitance (0.3 to 0.5 pF, taken as 0.4), their wells (about 0.03 pF), the pump's port
* (0.19 to 0.26 pF from pump_block's .ac, taken as 0.2) and the wires (0.03 pF).
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4
.ends mazik_lf
