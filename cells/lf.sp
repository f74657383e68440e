* Mazik loop filter: R1 in series with C1, and the MIM part of C2, from vctrl to vss
.subckt mazik_lf vctrl vdd vss

* R1, 17 kOhm as two 8.5 kOhm units (w 1.41, l 35.6)
* The loop gain measured 1.88 times the plan's at typical, so R1 came down from 32 kOhm and C1 and C2
* went up by that ratio, which keeps the zero and the pole. Same width and material as the pump's Rcp,
* so Icp times R1 still holds over the resistor corners.
xr1a vctrl r1a vss sky130_fd_pr__res_high_po w=1.41 l=35.6
xr1b r1a zero vss sky130_fd_pr__res_high_po w=1.41 l=35.6

* C1, 30 pF as fifteen 2.0 pF units
xc1_01 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_02 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_03 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_04 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_05 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_06 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_07 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_08 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_09 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_10 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_11 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_12 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_13 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_14 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_15 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* C2, MIM part 1.63 pF
* C2 is 2.3 pF in all, and the MIM is set from estimates of the rest on vctrl: the varactors'
* gate capacitance (0.3 to 0.5 pF, taken as 0.4), their wells (about 0.03 pF), the pump's port
* (0.19 to 0.26 pF from pump_block's .ac, taken as 0.2) and the wires (0.03 pF).
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
.ends mazik_lf
