* Behavioural charge pump with park switch
.subckt mazik_cp up upb dn dnb vctrl park vpark ib_cp en vdd vss
+ current=100u
bon on vss v = v(en,vss) > v(vdd,vss)/2 ? 1 : 0
bup up_on vss v = max(0, min(1, (v(up,vss)/v(vdd,vss) - 0.3)/0.4))
bdn dn_on vss v = max(0, min(1, (v(dn,vss)/v(vdd,vss) - 0.3)/0.4))

* Sinks on UP, because the oscillator gain is negative
* Each branch loses its current within 0.2 V of its rail, as a real pump's compliance does.
bpump vctrl vss i = {current}*v(on,vss)*(v(up_on,vss)*max(0, min(1, v(vctrl,vss)/0.2))
+ - v(dn_on,vss)*max(0, min(1, v(vdd,vctrl)/0.2)))
cout vctrl vss 0.1p

* Park switch, about 1 kOhm when on
bpark vctrl vpark i = (v(park,vss) > v(vdd,vss)/2 ? 1m : 1e-9)*v(vctrl,vpark)

rbias ib_cp vss 1g
bsupply vdd vss i = 0.3m*v(on,vss)
.ends
