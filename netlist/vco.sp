* Mazik oscillator: core, bank and coil, with estimated wire loads
.subckt mazik_vco tank_p tank_n vctrl band0 band1 band2 band3 ib_vco en vdd vss
xcore tank_p tank_n ib_vco en vdd vss mazik_vco_core
xbank tank_p tank_n vctrl band0 band1 band2 band3 vdd vss mazik_bank
xcoil tank_p tank_n vss vss mazik_coil

* Estimated wire loads
cwire_tank_p tank_p vss 15f
cwire_tank_n tank_n vss 15f
cwire_vctrl vctrl vss 5f
cwire_ib_vco ib_vco vss 5f
.ends mazik_vco
