# Line bench stopped on its time step

## Symptom

The stepped sweeps of the line bench were tried with a largest time step of 3 ps to cut their cost. In the first CI form run at typical (`signoff sim signoff/dll.toml line --corner tt`), three of the four transients stopped with "timestep too small", one at 16.90 ns on node ref, away from any source breakpoint. The bench repeated each of them at 1 ps and ran past the 20 minute time-out of its signoff entry.

With a 2 ps step the runs at typical and at ss went through (`signoff sim signoff/dll.toml line --corner ss`, no run repeated). At ff all four transients stopped, two at 3.5 ps, right after the start, and two at 3.9 and 7.2 ns. Each was repeated at 1 ps, and signoff's 20 minute time-out ended the bench before it printed.

## Cause

ngspice names node ref in every case, but the failures at 3.5 ps came from the start of the run, where the supplies stood at their full value at time zero while every node started from 0 V (`uic`). A 1 fF wire load on ref did not change the failure time, so the reference's 50 Ω source alone is not the cause. The failures later in the run at ff have not been traced.

## Fix

The bench now uses a largest step of 2 ps, writes every source time on the 2 ps grid, and ramps both supplies up over the first 100 ps. A two-band run by hand at ff then passed the start and stopped at 3.4 ns. A run that stops on its time step is repeated once at 1 ps, which costs up to twice the CPU time at ff.

| Run at typical, bands 0, 5, 10, 15 at mid-window | Largest step | CPU time | Band 0 delay | Band 15 delay |
|---|---|---|---|---|
| By hand, `run_sweep` of the line bench | 1 ps | 378 s | 694.94 ps | 1791.30 ps |
| Same | 2 ps | 236 s | 695.03 ps | 1791.32 ps |
| Same | 3 ps | 169 s | 695.17 ps | 1791.35 ps |

These runs used an earlier fixed load of the stage (8.8 and 5.8 fF), so their delays differ from the final band plan. The later failures at ff stay open.
