* Mazik TSPC divide-by-two
.subckt mazik_tspc_div2 clk out outb vdd vss

* Input latch, transparent while clk is low
* Series 1.5 um pfets against a 0.42 um nfet, so that stage1 rises about as fast as it falls
xp1 pstack feedback vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2 stage1 clk pstack vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn1 stage1 feedback vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Precharged stage, evaluates while clk is high
* 1 um devices. The divider still toggles at 4.8 GHz at slow, the top of the bench's sweep.
xp3 stage2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 stage2 stage1 nstack2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 nstack2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output stage, fed back to the input latch
* 1.5 um pfet against the 1 um series nfets, for equal edges on feedback
xp4 feedback stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn4 feedback clk nstack3 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 nstack3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output buffers
* 2/1 um, the FO4 inverter of the delay table, drives the next divider's clock (4.5 um of gate)
* and a clkinv_8 in the logic
xp6 out feedback vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn6 out feedback vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Half size, outb is unloaded in the loop netlist
xp7 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn7 outb out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Estimated wire loads
cwire_stage1 stage1 vss 0.3f
cwire_stage2 stage2 vss 0.3f
cwire_feedback feedback vss 0.5f
cwire_out out vss 1f
.ends
