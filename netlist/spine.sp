* PHY clock spine load, 1 mm of met4 and one receiver standing for the clock buffers
.subckt mazik_spine in vdd vss

* Wire, three RC sections
rsection1 in wire1 8.333
csection1 wire1 vss 66.67f
rsection2 wire1 wire2 8.333
csection2 wire2 vss 66.67f
rsection3 wire2 wire3 8.333
csection3 wire3 vss 66.67f

* Receiver
xreceiver wire3 vss vss vdd vdd receiver_out sky130_fd_sc_hd__clkinv_8
.ends mazik_spine
