# Limits of the wire corner for the spec table test
kind = "models"
kit = "nokit"

[[corner]]
name = "slow_wire"
process = "ss"
vdd = 0.665
temp = 100
params = {rfac = 1.15, cfac = 1.15, wfac = 2.0}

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
