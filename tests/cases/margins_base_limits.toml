# Corners of the base run for the margins test
kind = "models"
kit = "nokit"

[[corner]]
name = "typical"
process = "tt"
vdd = 0.70
temp = 25
params = {rfac = 1.0, cfac = 1.0, wfac = 1.0}

[[corner]]
name = "slow"
process = "ss"
vdd = 0.665
temp = 100
params = {rfac = 1.15, cfac = 1.15, wfac = 1.0}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 0.665
temp = -40
params = {rfac = 1.15, cfac = 1.15, wfac = 1.0}
