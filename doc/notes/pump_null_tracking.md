# Pump null with a tracking current

## Symptom

Once the pump current followed the bias (Np4 at 18 fins, Cloop at 400 fF), the first pump sizes (Ndnsw 4 fins, Cdntrim 0.95 fF) gave these nulls in the middle 60 % of the control window, with the real detector driving the pump. The figures come from `build/venv/bin/python benches/cp_block.py --corner tt` (and `ss`, `ff`).

| vctrl | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| low edge of the middle | +1.68 | +1.97 | +0.17 |
| vdd/2 | +0.50 | +1.07 | -0.53 |
| high edge of the middle | -0.17 | +0.90 | -1.02 |

The target is about 1.5 ps at every corner.

## Cause

The null has two parts. The charge that each switch node dumps into vctrl after a pulse is nearly fixed, so its share of the null falls as 1/Icp. The on-level of each switch node is Icp times the switch resistance, so the part of the dump that tracks Icp acts as a fixed time, set by the node capacitance times that resistance. With a fixed 20 µA pump the two parts cancelled at one current. The tracking pump changes its current twofold over the window, so they no longer cancel. A fit of the typical nulls against 1/Icp gave +63 aC (net down) and -3.0 ps (net up). Most of the fixed time came from the 0.95 fF trim on the down node behind its 4-fin switch, about 1.5 kΩ.

## Fix

The down switch, its copies in the reference and replica branches (Nrefsw, Nrepdnsw) and the matching gate load on up (Nupdummy) went from 4 to 7 fins. That cut the fixed time to near zero. The trim on the down node then went from 0.95 fF to 0.43 fF to remove the fixed charge. An 8-fin switch with 0.40 fF overshot, and its nulls ran from -0.34 ps (ff) to +1.36 ps (ss, high edge). With 7 fins and 0.43 fF the largest null in the middle of the window was 0.32 ps at tt, 0.66 ps at ss and 0.73 ps at ff.

The trim at 0.43 fF moved the null at the low edge of the middle by 0.7 to 1.5 ps for each 0.1 fF, because the pump current there is small. A step from 0.40 to 0.43 fF moved it by 0.32 ps at tt, 0.45 ps at ss and 0.21 ps at ff. The note "Pump trim capacitor and the passive spread" describes why the trim is now a gate capacitance (Ndntrim, 19 fins). The final nulls are in the Results section of the note "Pump current that tracks the bias".
