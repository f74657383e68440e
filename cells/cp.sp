* Mazik charge pump: current steering with a replica branch held at vctrl
.subckt mazik_cp up upb dn dnb vctrl park vpark ib_cp en vdd vss
* ib_cp across Rcp, five units of R1's resistor, sets a 20 uA reference for sink and source
* mirrors of five units each behind low-voltage cascodes. UP and DN steer them to vctrl or to the
* replica node, which the replica amplifier holds at vctrl. en switches only the output cascodes,
* so with the bias on the pump delivers current about 100 ns after en rises.
* Junctions: 0.29 um of diffusion a unit width, drains inside when nf is even.

* Enable and park inverters
xenable_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpark_invert_p parkb park vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_invert_n parkb park vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Park switch
* Low-threshold devices, because vpark sits near 1 V where the 1.8 V devices barely conduct.
xpark_switch_n vctrl park vpark vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpark_switch_p vctrl parkb vpark vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bias detector
* bias_present is high while ib_cp is up. It gates the reference's own bias and start-up and
* releases the clamps, so the pump draws nothing while the bias is off.
xbias_sense_n bias_absent ib_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_sense_p bias_absent vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_invert_p bias_present bias_absent vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_invert_n bias_present bias_absent vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Reference amplifier
* Forces ib_cp onto reference_top. gm/ID 21 at 1.4 uA (tables: nfet_01v8_lvt, L = 1)
xreference_sense reference_mirror reference_top reference_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_target reference_drive ib_cp reference_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_load_diode reference_mirror reference_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreference_load reference_drive reference_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Tail, twice a 1 to 2 uA long-channel source, independent of the reference it sets
xtail_bias_source tail_bias bias_absent vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtail_bias_diode tail_bias tail_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_tail reference_tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reference start-up and clamps
* While sink_gate is still low, start_needed pulls reference_drive down through the start pair,
* and it lets go once the sink's diode conducts. The clamps hold the mirror gates
* and reference_drive off while ib_cp is at 0.
xstart_sense start_needed sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_load start_needed bias_absent vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference_start reference_drive start_needed start_enable vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_start_enable start_enable bias_present vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_hold reference_drive bias_present vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource_gate_off source_gate bias_present vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_gate_off sink_gate bias_absent vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reference, 20 uA = ib_cp / Rcp
xreference_pass reference_top reference_drive vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Rcp, 40 kOhm as five of R1's 8 kOhm units
xrcp1 reference_top rcp1 vss sky130_fd_pr__res_high_po w=1.41 l=33.5
xrcp2 rcp1 rcp2 vss sky130_fd_pr__res_high_po w=1.41 l=33.5
xrcp3 rcp2 rcp3 vss sky130_fd_pr__res_high_po w=1.41 l=33.5
xrcp4 rcp3 rcp4 vss sky130_fd_pr__res_high_po w=1.41 l=33.5
xrcp5 rcp4 vss vss sky130_fd_pr__res_high_po w=1.41 l=33.5
* matched to xreference_pass
xreference_copy sink_gate reference_drive vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Compensation, 1 pF to vdd like the gates it drives. Without it the loop crossed over near
* 200 MHz with 4 to 30 degrees of margin and rang at slow and cold. With it the loop crosses
* over at 13 to 45 MHz with 67 to 77 degrees (loop-gain .ac, three corners and both crossings).
xreference_compensation reference_drive vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Sink reference, a unit behind its cascode with the diode taken from the cascode's drain
* gm/ID 11.6, vdsat 0.16 V, 0.26 V across it (tables: nfet_01v8, L = 4). The area sets matching.
xsink_diode sink_diode_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsink_diode_cascode sink_gate sink_cascode_bias sink_diode_drain vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Source reference, fed by one sink unit
xsource_feed source_feed_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsource_feed_cascode source_gate sink_cascode_bias source_feed_drain vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 12.5, vdsat 0.13 V, 0.22 V across it (tables: pfet_01v8, L = 2.4). The area sets matching.
xsource_diode source_diode_drain source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=2.4 ad=24.36 as=24.36 pd=168.6 ps=168.6
xsource_diode_cascode source_gate source_cascode_bias source_diode_drain vdd sky130_fd_pr__pfet_01v8 w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Cascode bias
* Each diode runs at a quarter of its cascode's current density, so it sits about 0.25 V beyond
* the cascode's gate-source voltage and leaves that much across the units.
* sink_cascode_bias is fed from reference_drive, not from source_gate, which depends on it.
xsink_cascode_feed sink_cascode_bias reference_drive vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsink_cascode_diode sink_cascode_bias sink_cascode_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_cascode_feed source_cascode_bias sink_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsource_cascode_diode source_cascode_bias source_cascode_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output cascode bias, off while en is low
* The output cascodes have their own diodes, a copy of the pair above. Switching one shared
* bias onto the output cascodes' 0.35 pF disturbed the reference for up to 1 us at slow and cold.
xoutput_sink_feed output_sink_feed reference_drive vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xoutput_sink_switch sink_cascode_gate enb output_sink_feed vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput_sink_diode sink_cascode_gate sink_cascode_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutput_sink_off sink_cascode_gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput_source_feed output_source_feed sink_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoutput_source_switch source_cascode_gate en output_source_feed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput_source_diode source_cascode_gate source_cascode_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutput_source_off source_cascode_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.2 pF each, against the kick from the cascodes' sources and drains
xsource_cascode_decouple source_cascode_gate vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsink_cascode_decouple sink_cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Source, 100 uA
* Five units of xsource_diode. UP/DN mismatch by area is 2.1% (3 sigma) at typical.
xsource1 source_drain source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=2.4 ad=24.36 as=24.36 pd=168.6 ps=168.6
xsource2 source_drain source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=2.4 ad=24.36 as=24.36 pd=168.6 ps=168.6
xsource3 source_drain source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=2.4 ad=24.36 as=24.36 pd=168.6 ps=168.6
xsource4 source_drain source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=2.4 ad=24.36 as=24.36 pd=168.6 ps=168.6
xsource5 source_drain source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=2.4 ad=24.36 as=24.36 pd=168.6 ps=168.6
* Wide and short: vdsat 0.11 V, so the source loses only 1 to 2% at vctrl = VDD - 0.3 V.
xsource_cascode source_out source_cascode_gate source_drain vdd sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=8 ad=17.4 as=21.75 pd=122.3 ps=152.9

* Sink, 100 uA
* Five units of xsource_feed
xsink1 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsink2 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsink3 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsink4 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsink5 sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
* vdsat 0.10 V, so the sink holds its current at vctrl = 0.45 V
xsink_cascode sink_out sink_cascode_gate sink_drain vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* Steering switches
* UP sinks from vctrl and DN sources into it, because the oscillator's gain is negative.
* Small, since their channel charge lands on vctrl.
xup_out vctrl up sink_out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup_replica replica upb sink_out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn_out vctrl dnb source_out vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdn_replica replica dn source_out vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Replica amplifier, input stage
* Both pairs are needed for 0.45 V to VDD - 0.3 V: the NMOS pair works above about 0.65 V and
* the PMOS pair below about 1.1 V. The offset is 3.2 mV (1 sigma, 20 seeds at typical). The
* switched nodes carry 54 fF, so each mV of offset puts 0.054 fC a cycle on vctrl, and one
* sigma costs about 2 ps of static phase error. Larger loads, tried for a lower offset, made the
* loop unstable.
* gm/ID 22 at 2.5 uA (tables: nfet_01v8_lvt, L = 2)
xinput_n_vctrl load_n_vctrl vctrl tail_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinput_n_replica load_n_replica replica tail_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail_n tail_n sink_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* gm/ID 16 at 2.5 uA (tables: pfet_01v8_lvt, L = 2)
xinput_p_vctrl load_p_vctrl vctrl tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinput_p_replica load_p_replica replica tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtail_p tail_p source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=2.4 ad=6.09 as=6.09 pd=42.58 ps=42.58
* Low-threshold loads keep the NMOS pair's drains high enough for vctrl up to VDD - 0.3 V.
xload_n_vctrl load_n_vctrl load_n_vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n_replica load_n_replica load_n_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_p_vctrl load_p_vctrl load_p_vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_p_replica load_p_replica load_p_replica vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mirrors onto the output stage's two gates
xcopy_n_vctrl fold_n load_n_vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_n fold_n fold_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfold_n_out gate_n fold_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_n_replica gate_p load_n_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_p_vctrl fold_p load_p_vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfold_p fold_p fold_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_p_out gate_p fold_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_p_replica gate_n load_p_replica vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Class-AB control
* A floating pair between the two gates. Its gate biases are two-diode replicas of the output
* devices at an eighth of their size, which sets 18 uA in the output stage at rest.
xclass_ab_n gate_p class_ab_n gate_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclass_ab_p gate_n class_ab_p gate_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclass_ab_n_feed class_ab_n source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=2.4 ad=3.045 as=3.045 pd=21.58 ps=21.58
xclass_ab_n_upper class_ab_n class_ab_n class_ab_n_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclass_ab_n_lower class_ab_n_mid class_ab_n_mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclass_ab_p_feed class_ab_p sink_gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclass_ab_p_lower class_ab_p class_ab_p class_ab_p_mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclass_ab_p_upper class_ab_p_mid class_ab_p_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Replica amplifier, output stage
* Class AB, so a lone 1 ns UP or DN pulse moves the replica node by 0.1 to 0.2 V, not to a rail.
xoutput_n replica gate_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutput_p replica gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 2.1 pF each. The mirror poles sit near 25 MHz, so the loop crosses over at 1.4 to 6.3 MHz
* with 55 to 74 degrees of margin (loop-gain .ac at the three corners and both crossings,
* vctrl 0.45 to 1.41 V).
xcompensation_n gate_n replica sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcompensation_p gate_p replica sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* 2.0 pF holds the replica node through a lone pulse, which the amplifier is too slow to follow.
xreplica_hold replica vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends mazik_cp
