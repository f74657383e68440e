* Behavioural loop filter, the MIM part of C2 only
.subckt mazik_lf vctrl vdd vss
r1 vctrl zero 20k
c1 zero vss 26p
* The varactors and the pump add the other 0.5 pF of C2.
c2 vctrl vss 1.5p
.ends
