# Datasheet generator test: corners and rows
kind = "models"
kit = "sky130"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = 125

[[spec]]
name = "frequency"
about = "lowest band"
figure = "osc.frequency_ghz"
max = 2.34
unit = "GHz"

[[spec]]
name = "gain"
about = "start-up gain"
figure = "osc.gain"
min = 2.5

[[spec]]
name = "phase"
about = "phase error, three sigma about the mean"
figure = "osc.phase_deg"
min = -3
max = 3
unit = "deg"
samples = 20
statistic = "3sigma"

[[spec]]
name = "power"
about = "supply power"
figure = "osc.power_mw"
max = 36
unit = "mW"
corners = ["typical"]

[[spec]]
name = "logic_bench"
about = "failed checks"
figure = "logic.failures"
max = 0
corners = ["typical"]

[[spec]]
name = "flow_route"
about = "routing violations"
figure = "flow.route_violations"
max = 0
corners = ["typical"]
