# Line bench stopped on its time step at ff_high_passives

## What was seen

`build/venv/bin/python benches/line.py --ends --corner ff_high_passives` (ff, 0.735 V, -40 °C, passives 1.15) was run again after every deck at the fast process got `.options chgtol=1e-16`. Every sweep of the run still stopped on its 2 ps step and ran again at 1 ps, including the two mid-window sweeps that the bench repeated with longer holds.

| Sweep | Stop time | Last time step | Node named by ngspice |
|---|---|---|---|
| mid_low, 10 points, 18.4 ns | 2.641 ns | 2.5e-24 s | ref |
| mid_high, 6 points, 15.7 ns | 6.119 ns | 2.5e-24 s | ref |
| mid_low with longer holds, 24.0 ns | 2.641 ns | 2.5e-24 s | ref |
| mid_high with longer holds, 21.4 ns | 5.627 ns | 2.5e-24 s | ref |
| lock_low, 8 points, 28.5 ns | 2.703 ns | 2.5e-24 s | ref |
| lock_high, 8 points, 18.4 ns | 11.242 ns | 2.5e-24 s | ref |

Where the deck was still there to check, in every row but the first mid_high run, the stop lies 120 ps or more from any source breakpoint. In the first round of crossing runs, without `chgtol`, every transient at this crossing stopped the same way, between 4.2 and 18.4 ns.

## Cause

Not traced. The same option cured the stops of the whole top and of the line deck at the ff corner, which has the same devices, supply and temperature with passives at 0.85 (fast top time step note). The two differ only in the passive spread, so the larger passives bring the stops back.

## Fix

None. The bench repeats a stopped run at 1 ps, as before, which costs up to twice the CPU time of a run. The crossings note gives the CPU time of this run, both tries counted.
