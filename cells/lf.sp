* Mazik loop filter: R1 in series with C1, and the MIM part of C2, from vctrl to vss
.subckt mazik_lf vctrl vdd vss

* R1, 20 kOhm as two 8 kOhm units in series with a parallel pair of them
* Every unit is the one that the pump's Rcp uses (w 1.41, l 33.5), so Icp times R1 tracks over the
* resistor corners. The loop gain measured 1.88 times the plan's at typical and the model bench's
* crossings spread the bandwidth by 1.6, so R1 sits at 20 kOhm to centre that spread in 1.4 to 2.8 MHz.
xr1a vctrl r1a vss sky130_fd_pr__res_high_po w=1.41 l=33.5
xr1b r1a r1b vss sky130_fd_pr__res_high_po w=1.41 l=33.5
xr1c r1b zero vss sky130_fd_pr__res_high_po w=1.41 l=33.5
xr1d r1b zero vss sky130_fd_pr__res_high_po w=1.41 l=33.5

* C1, 26 pF as thirteen 2.0 pF units, which keeps the zero near 300 kHz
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

* C2, MIM part 1.27 pF
* C2 is 2.0 pF in all. The rest on vctrl is 0.77 pF at typical in the model bench: the oscillator's
* varactors and wells (0.56 pF at the lock point), the pump's port (0.19 pF) and the wires (0.02 pF).
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends mazik_lf
