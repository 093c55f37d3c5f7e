# Stage fall and rise delays at typical

## What was seen

The full line bench at typical (`make line`, which runs `benches/line.py --plot`, on commit 0986a8f with the circuits of the CI run at 7e634aa) measured every band at the bottom, middle and top of the control window. Its worst difference between the fall and rise delay of one stage, over stages 2 to 8 of every band at mid-window, was -5.27 ps. The plan asks for less than 5 ps at every band. The same bench gave these other figures.

| Figure | Value |
|---|---|
| Range, 4 / line delay | 1.57 to 6.76 GHz |
| Overlap of adjacent bands, all 15 pairs | 86.3 % at least |
| Band reach margin | 96 mV at least |
| Lock points, band and place in the window | band 4 at 0.44 (1.0 GHz), band 9 at 0.50 (0.75 GHz) |
| Fast preset line, largest | 0.85 of a period |
| Supply sensitivity, band 4 | -0.16 |
| Tap duty at taps 3, 5 and 8 | 48.9, 48.7 and 48.2 % |
| Line power | 328 µW |
| CPU | 3286 s |

The earlier full run at typical, with the band plan before the present one, gave 2.4 ps.

## Cause

Not fully separated. Two things changed before the next full run, and both move the figure.

- The bias now runs four times its first current at the same voltages (bias noise note). In the line
  bench's CI form, whose pulse is 0.3 of the line delay, the worst fall minus rise went from -3.05 to
  -2.12 ps at ss and from -1.63 to -0.99 ps at ff (band plan note against the CI run at commit dfd8acb).
- The full form launched a fixed 0.5 ns pulse at mid-window, which is only 1.6 stage delays in band 15
  at ss, where it died at tap 5. A falling edge that follows its rising edge that closely is measured
  while the stage has not settled. The pulse now grows with the line delay (0.3 of it, at least 0.5 ns),
  about 0.8 ns in band 15 at tt.

## Fix

The full line bench at typical ran again on commit e5ad131 with both changes
(`build/venv/bin/python benches/line.py --corner tt --plot`, 3020 CPU s). The worst fall minus rise over
stages 2 to 8 of every band at mid-window was -2.79 ps, inside the plan's 5 ps. The same run gave an
overlap of 86.5 % over all 15 pairs, a range of 1.57 to 6.75 GHz, tap duties of 48.4 to 49.0 % and a
supply sensitivity of -0.29 on band 4. The full form at ss on the same commit gave -3.82 ps (3304 CPU s),
and at ff (commit 6a029f4, still with the 0.5 ns pulse) 1.92 ps.
