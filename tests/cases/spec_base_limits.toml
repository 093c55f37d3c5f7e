# Limits of the base run for the spec table test
kind = "models"
kit = "nokit"

[[corner]]
name = "slow"
process = "ss"
vdd = 0.665
temp = 100
params = {rfac = 1.15, cfac = 1.15, wfac = 1.0}

[[corner]]
name = "fast"
process = "ff"
vdd = 0.735
temp = -40
params = {rfac = 0.85, cfac = 0.85, wfac = 1.0}

[[spec]]
name = "delay"
figure = "bench.delay_ps"
max = 10
unit = "ps"

[[spec]]
name = "speed"
figure = "bench.speed_ghz"
min = 4.0
unit = "GHz"

[[spec]]
name = "power"
figure = "bench.power_mw"
max = 20
unit = "mW"
corners = ["slow"]

[[spec]]
name = "routed"
figure = "flow.violations"
max = 0
corners = ["slow"]

[[spec]]
name = "inl"
figure = "bench.inl_ps"
max = 3
unit = "ps"
stretch = true
