# Band step of the short line

## What was seen

In the first run of `signoff sim signoff/dll.toml loop --corner ss` with the loop bench taking its line
from the model bench's short line (commit 65a0e4e, schematic netlists), the ten-cycle run at 1.0 GHz was
planned 2 % short and started 2.8 % long. Before pd_en rose, the whole top's line in band 4 at 0.3504 V
spanned 1028.0 ps, where the short line gave 980.0 ps, an error of -4.67 %. The run corrected toward one
period, but it failed its sign check and the 2 % budget, and the row `lock` was missed. At 0.75 GHz
(band 7) the error was -0.84 %, and at tt -0.98 % (band 7) and -0.48 % (band 11).

## Cause

The short line deck steps the band 60 ps before the reference edge of each slot, and the bands run in
order. A band capacitor that the step connects has been held at vss, so it shares charge with the node
that it joins, and at ss the starved stage has not restored that node 60 ps later. The edge then starts
from a lower level and the stage reads fast. Copies of the deck at 0.3504 V gave these line delays
(eight times stage 1) for band 4.

| Corner | Band step ahead of the edge | Band 4 after band 3 | Band 4 after band 4 |
|---|---|---|---|
| ss | 60 ps | 976.32 ps | 1015.59 ps |
| ss | 200 ps | 1014.54 ps | 1014.09 ps |
| ss | 400 ps | 1014.22 ps | 1013.46 ps |
| ss | 800 ps | 1013.30 ps | 1013.24 ps |
| ss_cold | 60 ps | 1057.56 ps | 1076.78 ps |
| ss_cold | 400 ps | 1073.98 ps | 1072.91 ps |

Band 3 to band 4 connects bit 2 (26 fF on each node of the stage) and drops bits 0 and 1. Only the step
from band 7 to band 8, which connects bit 3, is larger.

## Fix

`model_bench.measure` and the functions under it take an optional `band_lead`, and the loop bench asks
for 400 ps, within 0.1 % of a settled band at ss and ss_cold. The model bench keeps its 60 ps for its own
rows, so its line delays in the lower bands at ss still read short by up to 4 %, which moves its lock
points, band choices and G there. That bench's own figures were not changed here.

With the band settled, the whole top's line at ss still spans 1.2 % more than the short line (1028.0
against 1015.6 ps), inside the 2 % budget.
