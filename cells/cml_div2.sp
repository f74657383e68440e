* CML divide-by-two giving the I and Q phases from the tank
.subckt mazik_cml_div2 clk_p clk_n i_p i_n q_p q_n ib_div vdd vss

* Clock coupling from the tank
* The tank sits at 0 V DC and swings below ground, so only MIM plates touch it.
* About 450 fF each, six times the clock gate load
* 15 um rather than 12 um steepens the clock crossing under the clock pairs' offsets, for about 4 fF
* more on each side of the tank
xcouple_p clk_p gate_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcouple_n clk_n gate_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* 10 kohm, a 35 MHz high-pass with the MIM
xbias_p gate_p clock_cm vss sky130_fd_pr__res_high_po w=0.35 l=9.2
xbias_n gate_n clock_cm vss sky130_fd_pr__res_high_po w=0.35 l=9.2

* Bias detector
* bias_absent is low while ib_div is up. The sense device copies the bias diode and overpowers a
* 1 to 2 uA pull-up, so the detector draws nothing while the bias is off.
xbias_sense_n bias_absent ib_div vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_sense_p bias_absent vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Clock common mode
* 1.19 V at 1.8 V, so the tail keeps 0.27 V at the clock crossing, 32 uA
* The switch opens the string while the bias is off, and clock_cm falls to vss with the tails.
xdivider_switch divider_supply bias_absent vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xdivider_top divider_supply clock_cm vss sky130_fd_pr__res_high_po w=0.35 l=18
xdivider_bottom clock_cm vss vss sky130_fd_pr__res_high_po w=0.35 l=36
xdecouple clock_cm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Master latch, tracks while clk_p is high
* Tail 38 times the 50 uA reference, 1.9 mA at 25 uA/um, gm/ID 6 (tables: nfet_01v8 L=0.5)
* Twice the first current, so the pairs can double in width for matching at the same speed
xmaster_tail master_tail ib_div vss vss sky130_fd_pr__nfet_01v8 w=76 l=0.5 nf=38 ad=22.04 as=22.04 pd=153.16 ps=153.16
* Clock pair 26 uA/um each at the crossing, gm/ID 9.5 (tables: nfet_01v8 L=0.15)
* Twice the first width for matching, which adds an estimated 30 fF to each side of the tank
xmaster_track master_track gate_p master_tail vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=65.16 ps=65.16
xmaster_hold master_hold gate_n master_tail vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=65.16 ps=65.16
* Data and keep pairs 13 uA/um balanced, gm/ID 12.5 (tables: nfet_01v8 L=0.15), wide for matching
xmaster_data_p i_n q_n master_track vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=65.16 ps=65.16
xmaster_data_n i_p q_p master_track vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=65.16 ps=65.16
xmaster_keep_p i_n i_p master_hold vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=65.16 ps=65.16
xmaster_keep_n i_p i_n master_hold vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=65.16 ps=65.16
* 225 ohm for a 0.4 V swing, keep loop gain 5.4 mS x 225 ohm = 1.2 at balance
* Four times the area of a 5.7 by 2.6 um resistor at the same resistance, for matching
xmaster_load_p vdd i_p vss sky130_fd_pr__res_high_po w=11.4 l=5.45
xmaster_load_n vdd i_n vss sky130_fd_pr__res_high_po w=11.4 l=5.45

* Slave latch, tracks while clk_n is high, sized as the master
xslave_tail slave_tail ib_div vss vss sky130_fd_pr__nfet_01v8 w=76 l=0.5 nf=38 ad=22.04 as=22.04 pd=153.16 ps=153.16
xslave_track slave_track gate_n slave_tail vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=65.16 ps=65.16
xslave_hold slave_hold gate_p slave_tail vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=65.16 ps=65.16
xslave_data_p q_n i_p slave_track vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=65.16 ps=65.16
xslave_data_n q_p i_n slave_track vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=65.16 ps=65.16
xslave_keep_p q_n q_p slave_hold vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=65.16 ps=65.16
xslave_keep_n q_p q_n slave_hold vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=65.16 ps=65.16
xslave_load_p vdd q_p vss sky130_fd_pr__res_high_po w=11.4 l=5.45
xslave_load_n vdd q_n vss sky130_fd_pr__res_high_po w=11.4 l=5.45

* Estimated wire loads
cwire_gate_p gate_p vss 4f
cwire_gate_n gate_n vss 4f
cwire_i_p i_p vss 6f
cwire_i_n i_n vss 6f
cwire_q_p q_p vss 6f
cwire_q_n q_n vss 6f
.ends mazik_cml_div2
