* CML to CMOS buffer, sized for the clock spine
.subckt mazik_cml2cmos in_p in_n out_p out_n ib_buf vdd vss

* Bias detector
* bias_present is high while ib_buf is up. The sense device copies the bias diode and overpowers a
* 1 to 2 uA pull-up, so the detector draws nothing while the bias is off.
xbias_sense_n bias_absent ib_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_sense_p bias_absent vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_invert_p bias_present bias_absent vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_invert_n bias_present bias_absent vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Differential stage
* Tail 16 times the 50 uA reference, 0.8 mA at 25 uA/um, gm/ID 6 (tables: nfet_01v8 L=0.5)
xtail tail ib_buf vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=9.28 as=9.28 pd=65.16 ps=65.16
* 33 uA/um balanced, steers fully on the divider's 0.4 V
xpair_p stage_n in_p tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=3.48 as=3.48 pd=25.16 ps=25.16
xpair_n stage_p in_n tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=3.48 as=3.48 pd=25.16 ps=25.16
* 675 ohm for a 0.54 V swing at 0.8 mA
* The stage node's slope sets how far the first inverters' offsets move the edges.
xload_p vdd stage_p vss sky130_fd_pr__res_high_po w=2.82 l=4.78
xload_n vdd stage_n vss sky130_fd_pr__res_high_po w=2.82 l=4.78

* Coupling to the first inverters
* The stage sits near vdd, so it is AC coupled into the first inverters.
* About 800 fF, ten times the first inverter's gate
xcouple_p stage_p gate_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcouple_n stage_n gate_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* First inverters, each biased from its own output
* The resistor holds the input's mean at the output's, so a threshold offset that moves the duty cycle
* moves the bias back against it, and about a third of the offset is left. A shared threshold replica
* left the whole difference between two small devices' thresholds on every edge.
* Sixteen fingers. An offset of the nfet moves the falling edges of the spine outputs on the stage node's
* slope, so the nfet is as wide as the pfet, and both stay at 24 um to keep the stage node light.
xfirst_p_up first_p gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=16 ad=6.96 as=6.96 pd=49.16 ps=49.16
xfirst_p_down first_p gate_n vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=6.96 as=6.96 pd=49.16 ps=49.16
xfirst_n_up first_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=16 ad=6.96 as=6.96 pd=49.16 ps=49.16
xfirst_n_down first_n gate_p vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=6.96 as=6.96 pd=49.16 ps=49.16
* 5 kohm, 4 ns with the coupling, and the gate's mean settles with about that time constant
xreturn_p gate_p return_p vss sky130_fd_pr__res_high_po w=0.35 l=4.75
xreturn_n gate_n return_n vss sky130_fd_pr__res_high_po w=0.35 l=4.75
* Transmission gates, open while the bias is off
xreturn_p_pass_n return_p bias_present first_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreturn_p_pass_p return_p bias_absent first_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreturn_n_pass_n return_n bias_present first_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreturn_n_pass_p return_n bias_absent first_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Rest levels while the bias is off
* gate_p to vss and gate_n to vdd, so out_p rests low and out_n high as the keepers hold them.
* Each input carries both devices, one always off, so the two inputs see equal loads.
xrest_p_down gate_p bias_absent vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrest_p_dummy gate_p vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrest_n_up gate_n bias_present vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrest_n_dummy gate_n vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Second inverters
* Their drive moves the rising edges of the spine outputs, so they are large for their load.
* Fan-out about 1.2 into the driver
xsecond_p_up second_p first_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16
xsecond_p_down second_p first_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
xsecond_n_up second_n first_n vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16
xsecond_n_down second_n first_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16

* Output drivers
* Drives the spine, 225 fF through 25 ohm
* A p/n ratio of 1.54 centres the duty cycle between the slow and fast corners
xdrive_p_up out_p second_p vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xdrive_p_down out_p second_p vss vss sky130_fd_pr__nfet_01v8 w=16.2 l=0.15 nf=3 ad=4.698 as=4.698 pd=33.93 ps=33.93
xdrive_n_up out_n second_n vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xdrive_n_down out_n second_n vss vss sky130_fd_pr__nfet_01v8 w=16.2 l=0.15 nf=3 ad=4.698 as=4.698 pd=33.93 ps=33.93

* Cross-coupled keepers
* A third of the driver
xkeep_p_up out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkeep_p_down out_p out_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeep_n_up out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkeep_n_down out_n out_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Estimated wire loads
cwire_stage_p stage_p vss 2f
cwire_stage_n stage_n vss 2f
cwire_gate_p gate_p vss 1f
cwire_gate_n gate_n vss 1f
cwire_out_p out_p vss 5f
cwire_out_n out_n vss 5f
.ends mazik_cml2cmos
