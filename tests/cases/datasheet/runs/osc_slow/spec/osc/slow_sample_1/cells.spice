* The cells of bench osc
* demo_bank, extracted by the project
* demo_bank
.subckt demo_bank tank_p tank_n vdd vss
.ends
* demo_core
.subckt demo_core tank_p tank_n vdd vss
.ends
