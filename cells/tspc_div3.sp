* Mazik TSPC divide-by-three
.subckt mazik_tspc_div3 clk out vdd vss

* Two TSPC flip-flops count Q1 Q2 through 00, 10, 01 with D1 = NOR(Q1, Q2) and D2 = Q1.
* The unused state 11 goes to 01, so the counter starts by itself from any state.
* out is Q2, high for one clock in three.

* First flip-flop, clocked NAND latch
* NAND(QB1, QB2) is NOT D1, which is what a TSPC input latch holds.
* Devices of 0.42 to 1 um, smaller than in the divide-by-two, because 300 MHz leaves a wide
* margin (own transient, clock to out 150 ps at slow).
xp1a pstack1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1b pstack1 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 nand1 clk pstack1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1a nand1 q1b nstack1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn1b nstack1 q2b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* First flip-flop, precharged stage
xp3 eval1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn2 eval1 nand1 nstack2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn3 nstack2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* First flip-flop, output stage
xp4 q1b eval1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 q1b clk nstack3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn5 nstack3 eval1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* Q1 for the second flip-flop
* Minimum inverter, one gate load
xq1p q1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xq1n q1 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Second flip-flop, input latch
xp6 pstack4 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp7 latch2 clk pstack4 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6 latch2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Second flip-flop, precharged stage
xp8 eval2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn7 eval2 latch2 nstack5 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn8 nstack5 clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* Second flip-flop, output stage
xp9 q2b eval2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn9 q2b clk nstack6 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn10 nstack6 eval2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* Output buffer
* 2/1 um, the FO4 inverter of the delay table, drives the PFD's fb input and wiring
xp10 out q2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn11 out q2b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire loads
cwire_q1b q1b vss 0.5f
cwire_q2b q2b vss 0.5f
cwire_out out vss 2f
.ends
