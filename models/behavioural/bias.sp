* Behavioural bias with the interface of mazik_bias
.subckt mazik_bias en ib_vco ib_cp ib_div ib_buf vpark vdd vss
bon on vss v = v(en,vss) > v(vdd,vss)/2 ? 1 : 0

* Oscillator tail reference, sunk from the oscillator's diode
bvco ib_vco vss i = 400u*v(on,vss)*max(0, min(1, v(ib_vco,vss)/0.2))

* Divider and buffer references, 50 uA each into a diode-connected nfet_01v8
bdiv vdd ib_div i = 50u*v(on,vss)
xdiv ib_div ib_div vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
bbuf vdd ib_buf i = 50u*v(on,vss)
xbuf ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pump reference, 4/9 of the supply, which the pump turns into 20 uA across 40 kOhm
bpump pump_source vss v = v(vdd,vss)*4/9*v(on,vss)
rpump pump_source ib_cp 10k

* Park voltage at the varactor's C-V centre
bpark park_source vss v = 1.0*v(on,vss)
rpark park_source vpark 10k

bsupply vdd vss i = 0.2m*v(on,vss)
.ends
