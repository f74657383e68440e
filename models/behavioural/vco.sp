* Behavioural oscillator with the ports of mazik_vco
.subckt mazik_vco tank_p tank_n vctrl band0 band1 band2 band3 ib_vco en vdd vss
+ centre=2.4e9 gain=-65e6 step=22e6 park=1.0 swing=0.6

* Band code, 0 is the highest band and code 8 holds 2.4 GHz at park
bcode code vss v = (v(band0,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(band1,vss) > v(vdd,vss)/2 ? 2 : 0)
+ + (v(band2,vss) > v(vdd,vss)/2 ? 4 : 0) + (v(band3,vss) > v(vdd,vss)/2 ? 8 : 0)
benable on vss v = v(en,vss) > v(vdd,vss)/2 ? 1 : 0

* Phase in cycles
* The integrator holds cycles, not radians, so it stays small enough for the sine to be exact.
* Its current is off at the operating point, where time is zero.
bphase vss phase i = time > 0 ? 1e-9*({centre} + {step}*(8 - v(code,vss)) + {gain}*(v(vctrl,vss) - {park})) : 0
cphase phase vss 1n
rphase phase vss 1e12

* Tank outputs, centred on ground as the coil's centre tap holds them
btank_p swing_p vss v = {swing}*v(on,vss)*sin(6.283185307179586*v(phase,vss))
btank_n swing_n vss v = -{swing}*v(on,vss)*sin(6.283185307179586*v(phase,vss))
rtank_p swing_p tank_p 150
rtank_n swing_n tank_n 150

* Varactor gates seen from vctrl
cvaractor vctrl vss 0.4p

* Tail mirror reference and supply current
rreference vdd ib_vco 1.75k
bsupply vdd vss i = 4m*v(on,vss)
.ends
