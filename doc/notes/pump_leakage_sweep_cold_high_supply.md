# Pump leakage sweep without a solution at ss_cold_high_supply

## What was seen

`build/venv/bin/python benches/cp_block.py --corner ss_cold_high_supply` (ss, 0.735 V, -40 °C, passives 1.15) ran its static sweep and then stopped in the leakage sweep after 8 s of wall time. The bench exited with code 1 and printed no figures, because it reads the static and the leakage sweeps together.

The leakage sweep steps vctrl from 0.2 V to vdd - 0.2 V in 5 mV steps with the pump off. At vctrl 0.27 V dynamic gmin stepping, true gmin stepping and source stepping all failed, and the DC analysis stopped with "Timestep too small; vcontrol = 0.27: trouble with node upb_off". Every earlier point had converged. The log shows singular matrix warnings on an internal node of the trim device Ndntrim (`n.xcp_off.ndntrim#t`).

## Cause

Not traced. The deck's 1 TΩ shunts (`rshunt=1e12`) do not reach the internal nodes of the devices, as in the null deck (pump null deck cold note). The 5 mV step from the last converged point is too far for Newton's method at this one point of this crossing.

## What was tried

Copies of the leakage deck were run by hand at ss_cold_high_supply, with one change each.

| Change | Result |
|---|---|
| `.nodeset` on the idle preset nodes, as in the null deck | stops at vctrl 0.27 V as before |
| Sweep step of 1 mV in place of 5 mV | runs to its end, one point needs ngspice's fallback transient operating point, which succeeds |

## Fix

Not made, because only the pump bench's null deck is in the scope of the crossing runs. The proposed fix is a leakage sweep of 1 mV steps, in the pump bench. It has not been run at tt, ss or ff, so its effect on the CI figures there is not known, and it costs about 40 CPU seconds more at this crossing.

The pump's figures at this crossing come from a hand run of the bench with only that change (a script around the bench that swaps the sweep step, run folder `build/runs/cp_block_ss_cold_high_supply_hand`, 150 CPU seconds). The crossings note lists them and marks them as a hand run.
