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

Not found yet. The present band plan puts larger band capacitors on the stage's nodes, and the fall and rise paths are loaded differently by them. Which band and stage give the worst figure was not read from the table.

## Fix

Open. The band capacitors or the transmission-gate switches of `dl_stage` need to be split between the two nodes so that the fall and rise delays match within 5 ps at every band, and the full line bench must then run again. A difference of this size shows as a tap duty about 1 % from 50 %. The combiner and the PFD use rising edges only.
