* Behavioural loop filter, the MIM part of C2 only
.subckt mazik_lf vctrl vdd vss
r1 vctrl zero 17k
c1 zero vss 30p
* The varactors and the pump add the other 0.5 pF of C2.
c2 vctrl vss 1.8p
.ends
