* Mazik bias: beta multiplier with start-up, block references and park voltage
.subckt mazik_bias en ib_vco ib_cp ib_div ib_buf vpark vdd vss

* Enable inverter
xenable_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Beta multiplier, 9.2 uA a branch
* xcore_n_wide is four times xcore_n_diode, so gm of the diode is about 1/Rs and the currents
* track the resistor. The outputs stay within 5% over the corners (pump_block).
* gm/ID 9.5, vdsat 0.18 V (tables: pfet_01v8, L = 2), long for the mirror's supply rejection
xcore_mirror core_n_gate core_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcore_p_diode core_p_gate core_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
* gm/ID 14, VGS 0.70 V (tables: nfet_01v8, L = 1)
xcore_n_diode core_n_gate core_n_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcore_n_wide core_p_gate core_n_gate core_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Rs, 7.5 kOhm
xcore_resistor core_source vss vss sky130_fd_pr__res_high_po w=1.41 l=31

* Start-up
* xstart_bias holds start high while the core is dead, so xstart_lift raises core_n_gate and
* xstart_pull draws core_p_gate down. xstart_sense, 0.6 times the core's diode, pulls start low
* once the core carries a few uA. An earlier release left core_p_gate's 4 pF to slew on the
* core's own current (0.8 us), and a later one overshot by 20% at fast.
xstart_lift vdd start core_n_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_pull core_p_gate start vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.0 to 2.0 uA over the corners
xstart_bias start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_sense start core_n_gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xstart_clear start enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Power-down clamps
xcore_p_off core_p_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_n_off core_n_gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Oscillator tail reference
* Sinks 400 uA from vco_core's diode, 40 times its own 10 uA diode. It has its own leg
* so that its 1.7 pF of gate stays off core_n_gate and the core starts quickly.
xvco_feed vco_gate core_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=14.3 l=2 ad=4.147 as=4.147 pd=29.18 ps=29.18
xvco_diode vco_gate vco_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvco_off vco_gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gm/ID 14 at 400 uA, vdsat 0.12 V against 0.66 V at the vco_core port
xvco_sink ib_vco vco_gate vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* Divider and buffer references
* 50 uA into the interface diode (W 2, L 0.5). The feeds are 5.6 times xcore_p_diode, not 5.4,
* because they sit at a lower VSD than the diode and lose about 3%.
xdivider_feed ib_div core_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=79 l=2 ad=22.91 as=22.91 pd=158.6 ps=158.6
xdivider_diode ib_div ib_div vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdivider_off ib_div enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_feed ib_buf core_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=79 l=2 ad=22.91 as=22.91 pd=158.6 ps=158.6
xbuffer_diode ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer_off ib_buf enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Park voltage
* The replica has the varactor's length, so park follows the varactor's threshold over process and
* temperature. Under the tank's swing the oscillator's C-V centre moves less with temperature than the
* threshold does, and a park on the threshold itself left under 25 MHz of reach below park when cold
* and above park when hot. The replica therefore runs at 0.9 uA/um, where its VSG moves 1.69 mV/K
* instead of 1.85 (tt), and park is 10/11 of it, which moves 1.54 mV/K: 0.96 V at typical, 0.84 V at
* slow and 1.03 V at fast. The divider's 3.6 kOhm source parks the filter within 10 mV 1.2 to 2.0 us
* after en, about 0.1 us later than a bare replica.
xpark_feed park_replica core_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=116 l=2 ad=33.64 as=33.64 pd=232.6 ps=232.6
* 76 uA, 40 into the replica and 36 into the divider
xpark_replica vss vss park_replica park_replica sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=8 ad=6.38 as=7.44 pd=46.1 ps=53.8
xpark_upper park_replica vpark vss sky130_fd_pr__res_high_po w=1.38 l=10
* 2.6 kOhm units, one above vpark and ten below
xpark_lower1 vpark park_tap1 vss sky130_fd_pr__res_high_po w=1.38 l=10
xpark_lower2 park_tap1 park_tap2 vss sky130_fd_pr__res_high_po w=1.38 l=10
xpark_lower3 park_tap2 park_tap3 vss sky130_fd_pr__res_high_po w=1.38 l=10
xpark_lower4 park_tap3 park_tap4 vss sky130_fd_pr__res_high_po w=1.38 l=10
xpark_lower5 park_tap4 park_tap5 vss sky130_fd_pr__res_high_po w=1.38 l=10
xpark_lower6 park_tap5 park_tap6 vss sky130_fd_pr__res_high_po w=1.38 l=10
xpark_lower7 park_tap6 park_tap7 vss sky130_fd_pr__res_high_po w=1.38 l=10
xpark_lower8 park_tap7 park_tap8 vss sky130_fd_pr__res_high_po w=1.38 l=10
xpark_lower9 park_tap8 park_tap9 vss sky130_fd_pr__res_high_po w=1.38 l=10
xpark_lower10 park_tap9 vss vss sky130_fd_pr__res_high_po w=1.38 l=10
xpark_off vpark enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pump reference voltage
* ib_cp is 4/9 of VDD from a string of equal res_high_po units, 0.80 V at 1.8 V. The pump
* forces it across Rcp, built from R1's own unit, so Icp = ib_cp / Rcp and
* Icp * R1 = (4/9) * VDD * R1 / Rcp is a ratio of like resistors. That cancels the resistor
* corner and its temperature coefficient, so Icp * R1 moves only with VDD (5%), and with
* neither MOS process nor temperature. Icp itself also moves inversely with the sheet
* resistance: about 20% low at slow (R +19%, VDD -5%) and 26% high at fast. The string draws 4.9 uA.
xpump_switch pump_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpump1 pump_top pump1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xpump2 pump1 pump2 vss sky130_fd_pr__res_high_po w=0.35 l=40
xpump3 pump2 pump3 vss sky130_fd_pr__res_high_po w=0.35 l=40
xpump4 pump3 pump4 vss sky130_fd_pr__res_high_po w=0.35 l=40
xpump5 pump4 ib_cp vss sky130_fd_pr__res_high_po w=0.35 l=40
xpump6 ib_cp pump6 vss sky130_fd_pr__res_high_po w=0.35 l=40
xpump7 pump6 pump7 vss sky130_fd_pr__res_high_po w=0.35 l=40
xpump8 pump7 pump8 vss sky130_fd_pr__res_high_po w=0.35 l=40
xpump9 pump8 vss vss sky130_fd_pr__res_high_po w=0.35 l=40

.ends mazik_bias
