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

The pump bench now sweeps the leakage deck in steps of 1 mV (`LEAKAGE_STEP` in `benches/cp_block.py`). The static sweep keeps its 5 mV step. `tests/test_cp_block.py` checks the step and the ends of both sweeps.

Earlier, before the fix, the pump's figures at this crossing came from a hand run of the bench with only that change (run folder `build/runs/cp_block_ss_cold_high_supply_hand`, 150 CPU seconds).

## Figures after

The bench itself now runs to its end at this crossing. The runs below were made by hand with the schematic netlists, beside other benches on the 8 cores.

| Run | Commit | Leakage (nA) | Largest null in the middle share (ps) | CPU seconds printed |
|---|---|---|---|---|
| `build/venv/bin/python benches/cp_block.py --corner ss_cold_high_supply` | 6918246 | 0.039 | 0.48 | 87.0 |
| A copy of the bench of be7dd61 at `--corner tt`, 5 mV leakage sweep | tree of 6918246 | 0.045 | 0.40 | 87.4 |
| `build/venv/bin/python benches/cp_block.py --corner tt`, 1 mV leakage sweep | 55679d3 | 0.045 | 0.40 | 84.6 |

At tt every figure that the bench prints is the same to the last digit with either step, except its CPU time. The finer sweep costs no CPU time that the load of the machine does not hide. At ss_cold_high_supply the figures equal those of the earlier hand run. The pump bench is not a CI bench, so no CI figure moves.
