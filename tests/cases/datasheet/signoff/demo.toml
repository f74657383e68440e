# Datasheet generator test: one drawn cell, one oscillator bench and one logic bench
include = "signoff/demo.limits.toml"

[[cell]]
name = "demo_bank"
layout = "build/layout/demo_bank.gds"
schematic = "cells/demo_bank.sp"
extracted = "build/extracted/demo_bank.spice"

[[cell]]
name = "demo_core"
schematic = "cells/demo_core.sp"

[[bench]]
name = "osc"
command = "python3 benches/osc.py"
cell = ["demo_bank", "demo_core"]
minutes = 10

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "the logic runs once"
minutes = 2
