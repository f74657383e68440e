* Centre-tapped 2.0 nH differential coil, pi model with Q = coil_q at 2.4 GHz
.subckt mazik_coil p n ct vss
.param half=1n
.param series={2*3.14159265*2.4e9*half/coil_q}

* Halves
lhalf_p p series_p {half}
rhalf_p series_p ct {series}
lhalf_n n series_n {half}
rhalf_n series_n ct {series}

* Substrate
csubstrate_p p vss 100f
csubstrate_n n vss 100f
.ends mazik_coil
