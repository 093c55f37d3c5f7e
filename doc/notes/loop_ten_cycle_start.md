# Start of the ten-cycle runs

## What was seen

At the crossing ss_cold (ss devices, -40 °C, 0.665 V, passives at 1.15) the ten-cycle transistor runs of
the loop bench raised pd_en while the line was still drifting from its `uic` start. The run started 2 %
long at 1.0 GHz read -9.7, -13.9, -17.2 and -17.9 ps in its first four cycles, so its error grew and the
correction had the wrong sign. The joint fit of both runs gave a static phase error of -6.07 ps. The runs
then started from `.ic` values of vctrl, vbn and vbp and raised pd_en after the third launch.

## Operating point of the whole top

A start from the operating point with the control held was tried first. Each try below was a copy of the
whole top (1188 transistors) with the reference held low, pd_en low and the control held through 10 Ω.

| Try | tt | ss_cold | ff |
|---|---|---|---|
| Plain `op` | gmin stepping stopped on a singular internal node of a tap dummy device whose source, drain and bulk are tied, source stepping failed, ngspice's transient operating point ran for over 4 minutes and was stopped | | |
| `rshunt=1e10` | converged by source stepping, 34 CPU s | gmin and source stepping and the transient operating point failed, with NaN node voltages | same as ss_cold |
| `rshunt=1e10` and a nodeset of 0 V on the three divide-by-eight states, the divide-by-two state and the nine detector slave latches | | failed the same way | failed the same way |
| The same with `gminsteps=100 srcsteps=100` | | failed the same way after 328 CPU s | |
| ngspice's transient operating point alone (`optran 0 0 0 5p 4n 100p`), with and without `rshunt` | stopped on singular internal nodes of the same dummy devices | same | same |

The kit's BSIM-CMG model returns NaN in some Newton iterations (see the note on the combiner operating
point), so no setting found an operating point at every corner. The bench therefore does not use one.

## What the bench does instead

Each ten-cycle run starts from `uic` with the supplies up and with vctrl, vbn and vbp preset by `.ic` to
the short line's values at the start control. The bench holds vctrl at that control through 10 Ω from a
B source whose conductance falls to zero along a raised cosine over 200 ps from the rise of pd_en. After
the release no source touches vctrl, and nothing ideal stands between the pump, the loop capacitor, the
bias and the line. The reference stays low for 1.5 ns while the bias settles, and then runs eight launches
before pd_en rises, a quarter period after launch 7 leaves tap 0. Launches 0 to 6 cross the whole line
before that.

The bench measures the line delay of every launch that crosses the line before pd_en rises. The spread of
the last three (launches 4, 5 and 6) is the movement over the two cycles before pd_en rises. A run whose
movement exceeds 0.2 ps fails, and its reference end does not count as locked.

## Why eight launches

The drift does not come from the `uic` start alone. Copies of the ten-cycle deck at 1.0 GHz with pd_en
held low ran ten launches each at a 2 ps step. The table gives the line delay of launches 0 to 6 in ps.
The band and control of each row put the line near one period, and the tt row from the operating point
used `rshunt=1e10`, with which that one corner converged.

| Corner, band, control | Start | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|---|
| tt, 6, 0.350 V | operating point | 943.35 | 944.45 | 954.46 | 955.93 | 956.24 | 956.33 | 956.35 |
| tt, 6, 0.350 V | `uic`, 1.5 ns quiet | 959.80 | 947.15 | 955.00 | 956.10 | 956.28 | 956.35 | 956.36 |
| ss, 3, 0.3325 V | `uic`, 1.5 ns quiet | 1006.67 | 993.60 | 1000.22 | 1000.97 | 1001.10 | 1001.15 | 1001.15 |
| ss_cold, 2, 0.3325 V | `uic`, 1.5 ns quiet | 1005.78 | 989.00 | 999.17 | 999.62 | 999.63 | 999.66 | 999.66 |
| ff, 11, 0.3675 V | `uic`, 1.5 ns quiet | 983.12 | 967.05 | 978.14 | 978.92 | 979.31 | 979.39 | 979.41 |

Both starts at tt reach the same delay within 0.01 ps. The line's own switching moves the mean of vbn
and vbp once all sixteen stages run, and the scaled stage puts five times the gate load on them, so the
delay settles by a factor of about 0.2 to 0.3 a cycle from the third launch on. Over launches 3 to 5 the
movement was 0.25 ps at tt and 0.47 ps at ff, over the 0.2 ps limit. Over launches 4 to 6 it was 0.08,
0.05, 0.03 and 0.10 ps at tt, ss, ss_cold and ff, so the bench waits for eight launches. The ten-cycle
runs of the loop bench print the movement of every run (`fill_movement_1000mhz_ps`,
`fill_movement_750mhz_ps`), so a corner or crossing where eight launches do not serve fails there.
