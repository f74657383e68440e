* Behavioural loop filter, the MIM part of C2 only
.subckt mazik_lf vctrl vdd vss
r1 vctrl zero 32k
c1 zero vss 16p
* The varactors and the pump add the other 0.5 pF of C2.
c2 vctrl vss 0.7p
.ends
