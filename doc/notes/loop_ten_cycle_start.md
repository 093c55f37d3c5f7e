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

Each ten-cycle run starts from `uic` with the supplies up. The bench holds vctrl at the start control
through 10 Ω from a B source whose conductance falls to zero along a raised cosine over 200 ps from the
rise of pd_en. After the release no source touches vctrl, and nothing ideal stands between the pump, the
loop capacitor, the bias and the line. The bias and the pump start at their own operating point at the
start control, and the bias nodes are held there until launch 1.5 at 1.0 GHz and launch 2.5 at 0.75 GHz
(section Held bias start). The reference stays low for 0.3 ns and then runs seven launches before pd_en
rises, a quarter period after launch 6 leaves tap 0. Launches 0 to 5 cross the whole line before that.

The bench measures the line delay of every launch that crosses the line before pd_en rises. The spread of
the last three (launches 3, 4 and 5) is the movement over the two cycles before pd_en rises. A run whose
movement exceeds 0.2 ps runs once more with two more launches and the same release, and a run that still
exceeds it fails, and its reference end does not count as locked.

Until the change in section Held bias start, the runs started from the short line's vctrl, vbn and vbp
alone, kept the reference low for 1.5 ns and filled the line for eight launches. The settling runs still
start that way (note on the settling gain at ss_cold).

## Why eight launches from the former start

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

## Held bias start

### Why

The two ten-cycle runs of the whole top took 1182, 924, 1854 and 882 CPU s at tt, ss, ff and ss_wire in
the CI run at commit bb372ca with the cores halved, about 81 CPU minutes of the sign-off run. The former
start spent 1.5 ns of quiet and eight launches before pd_en rose, 45 % of each run's simulated time. The
dj bench holds the bias nodes at the bias's operating point through 10 Ω and releases them at launch 1.5
(deterministic jitter bench note, section Start of the runs). This section asks whether a start like that
keeps the fill movement under the same 0.2 ps with less quiet time and fewer launches.

### What the start does

| Part | Former start | Held bias start |
|---|---|---|
| `.ic` | vctrl, and vbn and vbp at the short line's values | vctrl, vdd and vdd_line, and every node of the bias and the pump at their operating point |
| Operating point | none | the bias and the pump alone, at the start control, pump switches off, one `op` of a few CPU seconds |
| Bias hold | none | vbn, vbp, icp and the bias's own nodes, each through 10 Ω from a B source at its operating point |
| Release of the bias hold | | raised cosine of 200 ps ending at launch 1.5 at 1.0 GHz, raised cosine from launch 0 to launch 2.5 at 0.75 GHz |
| Quiet time before launch 0 | 1.5 ns | 0.3 ns |
| Fill launches | 8 | 7 |
| pd_en rises | 9.125 ns at 1.0 GHz, 11.667 ns at 0.75 GHz | 6.925 ns at 1.0 GHz, 9.131 ns at 0.75 GHz |
| Control hold | released over 200 ps from pd_en | the same |

The control hold and the ten cycles after pd_en, the step sizes, `chgtol` and every tolerance are those of
the former start. The bias hold ends 4.9 ns before pd_en at 1.0 GHz and 5.2 ns before it at 0.75 GHz, and
after the release of the control's hold no source touches vctrl, vbn, vbp or any node of the IP.

Under `uic` ngspice sets the first voltage of each capacitor from the `.ic` values, with every node left
out of `.ic` at 0 V, the supplies too. A capacitor to vdd then starts with the whole supply across it. The
pump's compensation capacitor runs from its amplifier output to vdd, so its output started at 1.05 V
where its operating point is 0.35 V, and took about 3 ns at tt to come back. With vdd and vdd_line in
`.ic` it stays at its operating point from launch 0 at every corner below.

### Starts tried at tt

Each row is a deck by hand, written by the bench's own deck functions on the work tree of this change
(the parent commit ff33d2d with the study's start), at tt with the band and control of the CI run's
ten-cycle deck at bb372ca, cut just after pd_en. The table gives the line delay of launches 0 to 6 in ps,
from the schematic. The CI row is the CI run's own ten-cycle deck at bb372ca (its command log).

| End | Start | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|---|
| 1.0 GHz, band 5, 0.3775 V | former, 1.5 ns quiet (CI run) | 987.53 | 972.64 | 980.12 | 980.47 | 980.69 | 980.73 | 980.74 |
| 1.0 GHz | bias held, 200 ps release at launch 1.5, no rails in `.ic` | 981.16 | 979.30 | 980.74 | 980.73 | 980.74 | 980.74 | 980.75 |
| 1.0 GHz | bias held, release from launch 0 to launch 1.5 | 981.10 | 976.43 | 980.10 | 980.58 | 980.70 | 980.74 | |
| 0.75 GHz, band 9, 0.3257 V | former, 1.5 ns quiet (CI run) | 1390.26 | 1372.36 | 1380.45 | 1382.63 | 1382.84 | 1382.91 | 1382.92 |
| 0.75 GHz | bias and pump at their point, no hold | 1546.66 | 1383.80 | 1383.22 | 1383.40 | 1382.99 | 1382.94 | 1382.93 |
| 0.75 GHz | bias held, 200 ps release at launch 0.5 | 1375.12 | 1374.28 | 1380.42 | 1382.62 | 1382.84 | 1382.91 | 1382.92 |
| 0.75 GHz | bias held, 200 ps release at launch 1.5 | 1385.18 | 1374.89 | 1380.53 | 1382.69 | 1382.85 | 1382.91 | 1382.92 |
| 0.75 GHz | bias held, release from launch 0 to launch 2.0 | 1385.08 | 1380.11 | 1382.25 | 1382.87 | 1382.91 | 1382.92 | |
| 0.75 GHz | bias held, release from launch 0 to launch 2.5 | 1385.13 | 1382.26 | 1381.91 | 1382.89 | 1382.93 | 1382.93 | |
| 0.75 GHz | bias held, release from launch 0.5 to launch 3.0 | 1385.17 | 1382.86 | 1381.75 | 1382.76 | 1382.90 | 1382.92 | 1382.93 |

Every start reaches the same settled delay within 0.01 ps. At 1.0 GHz a short release at launch 1.5
leaves the line within 0.01 ps of its settled delay from launch 2 on, and a slow one leaves launch 2
0.6 ps short. At 0.75 GHz a short release at launch 0.5 or 1.5 leaves launch 2 about 2.4 ps short. The
mean of vbn and vbp over each launch's period at tt and 0.75 GHz stayed within 0.02 mV of the bias's
operating point once the line settled, so the held and the free line differ by the ripple on vbn and vbp
and not by their mean, as the dj bench found. A release spread over the first two and a half periods
lets that ripple grow while the line runs, and leaves launch 3 within 0.04 ps of the settled delay.

### Corners and crossings

Each row is a deck by hand on the same work tree with the held bias start of the bench, cut just after
pd_en, with seven fill launches at 1.0 GHz and eight at 0.75 GHz, so that each 0.75 GHz row shows one
launch more than the bench runs. At tt, ss, ff and ss_wire each deck has the band and control of the CI
run's ten-cycle deck at bb372ca. The crossings are the corners of the note on benches at the crossings of
the specification's ranges, section Crossings. Their decks have the band at lock of that note's third
round and a control moved from its control at lock by as much as the CI run's ten-cycle control at the
locked corner of the same process (ss or ff) lies from its lock, so their line lies near but not exactly
at 0.97 and 1.03 of a period. The movement is the spread of launches 3, 4 and 5, which the bench judges
with seven launches. The former start's movement with eight launches comes from the CI run at bb372ca for
the corners and from the crossings note's third round (commits 55679d3 and efbfdd4) for the crossings.
Every figure is from the schematic.

| Corner or crossing | End, band, control | Line delay of launches 0 to 6 (ps) | Movement over launches 3 to 5, held start (ps) | Movement, former start, eight launches (ps) |
|---|---|---|---|---|
| tt | 1.0 GHz, 5, 0.3775 V | 981.16, 979.30, 980.74, 980.73, 980.74, 980.74 | 0.013 | 0.050 |
| tt | 0.75 GHz, 9, 0.3257 V | 1385.14, 1382.26, 1381.91, 1382.89, 1382.93, 1382.93 | 0.041 | 0.085 |
| ss | 1.0 GHz, 1, 0.3675 V | 978.00, 977.00, 977.78, 977.71, 977.70, 977.70 | 0.008 | 0.029 |
| ss | 0.75 GHz, 5, 0.3223 V | 1386.25, 1383.13, 1382.80, 1383.55, 1383.59, 1383.59, 1383.59 | 0.042 | 0.045 |
| ff | 1.0 GHz, 10, 0.3847 V | 986.75, 983.51, 985.67, 985.77, 985.80, 985.81 | 0.042 | 0.073 |
| ff | 0.75 GHz, 15, 0.3415 V | 1382.87, 1380.73, 1381.29, 1382.31, 1382.36, 1382.36, 1382.36 | 0.047 | 0.125 |
| ss_wire | 1.0 GHz, 1, 0.3756 V | 978.26, 977.28, 978.04, 977.96, 977.96, 977.95 | 0.008 | 0.024 |
| ss_wire | 0.75 GHz, 5, 0.3277 V | 1387.51, 1384.38, 1384.07, 1384.80, 1384.85, 1384.84, 1384.84 | 0.042 | 0.042 |
| ss_cold | 1.0 GHz, 0, 0.3762 V | 953.08, 953.20, 953.74, 953.56, 953.54, 953.53, 953.54 | 0.027 | 0.017 |
| ss_cold | 0.75 GHz, 4, 0.3257 V | 1411.02, 1409.21, 1408.66, 1409.77, 1409.84, 1409.83, 1409.83 | 0.073 | 0.029 |
| ss_cold_high_supply | 1.0 GHz, 1, 0.3930 V | 960.14, 960.15, 960.87, 960.71, 960.69, 960.69 | 0.020 | 0.022 |
| ss_cold_high_supply | 0.75 GHz, 5, 0.3497 V | 1409.09, 1407.69, 1407.19, 1408.40, 1408.48, 1408.47, 1408.47 | 0.077 | 0.063 |
| ff_hot_low_supply | 1.0 GHz, 10, 0.3597 V | 990.41, 988.47, 989.65, 989.78, 989.80, 989.81 | 0.022 | 0.048 |
| ff_hot_low_supply | 0.75 GHz, 15, 0.3049 V | 1363.07, 1360.44, 1360.83, 1361.25, 1361.26, 1361.26, 1361.26 | 0.013 | 0.079 |
| ss_low_passives | 1.0 GHz, 7, 0.3814 V | 975.63, 975.12, 975.56, 975.52, 975.52, 975.51 | 0.003 | 0.011 |
| ss_low_passives | 0.75 GHz, 12, 0.3108 V | 1371.67, 1368.38, 1367.77, 1368.24, 1368.25, 1368.25, 1368.24 | 0.008 | 0.023 |
| ff_high_passives | 1.0 GHz, 3, 0.4018 V | 986.73, 982.94, 985.68, 985.91, 985.96, 985.99 | 0.082 | 0.091 |
| ff_high_passives | 0.75 GHz, 7, 0.3838 V | 1345.75, 1341.90, 1341.73, 1341.91, 1341.87, 1341.86, 1341.86 | 0.044 | 0.201, and 0.010 with ten launches |

The tt rows come from the bench's own ten-cycle runs in the run of section Run at typical. Rows of
section Starts tried at tt whose `.ic` left out vdd and vdd_line gave the same line delays within 0.01 ps.
The ff 0.75 GHz deck and the ss_cold 1.0 GHz deck raised pd_en 1.2 ns later than planned, so they show one
launch more. Both ss_cold_high_supply decks stopped on the 3 ps step with "trouble with node ref" at 2.08
and 1.04 ns, as the bench's own decks did at tt before they started at 2 ps (note on the ten-cycle stop
at tt). The rows come from the same decks at 2 ps, the bench's first retry step at the slow process. A deck of
the former start at ss_cold_high_supply and 1.0 GHz (1.5 ns of quiet, eight launches, vbn and vbp preset
to the bias's operating point) stopped the same way at 4.04 ns, so the stop comes with the crossing and not
with the held start.

At every corner and crossing the held bias start left at most 0.082 ps of movement over launches 3 to 5,
under half the limit of 0.2 ps, at ff_high_passives and 1.0 GHz, where the former start left 0.091 ps
after eight launches. The settled delay of each corner's deck agreed with the last fill launch of the CI
run's deck within 0.01 ps. Six launches would not serve, since the movement over launches 2 to 4 reached
0.201 ps at ss_cold and 1.0 GHz and 1.18 ps at 0.75 GHz.

### Run at typical

The bench with the held bias start ran once as `SPICE_SLOT_FOLDER=/work/slots signoff sim signoff/dll.toml
loop --corner tt` on the work tree of this change (commit ff33d2d with the change uncommitted), on this
machine beside the benches of other work trees. The table sets its figures beside those of the CI run at
bb372ca with the cores halved. Every figure is from the schematic. Figures that the table leaves out, the
settling runs' among them, agreed to the last digit.

| Figure | Limit | CI run at bb372ca | Held bias start |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| spe_ps | 5 ps | 0.108 | 0.108 |
| model_error_pct | 20 % | 5.36 | 5.37 |
| power_mw | 20 mW | 2.6147 | 2.6145 |
| rail_flagged_cycles | 0 | 0 | 0 |
| bandwidth_mhz | 50 MHz | 15.040 | 15.040 |
| fill_movement_1000mhz_ps, fill_launches_1000mhz | 0.2 ps | 0.050, 8 | 0.013, 7 |
| fill_movement_750mhz_ps, fill_launches_750mhz | 0.2 ps | 0.085, 8 | 0.041, 7 |
| start_offset_1000mhz_ps, start_offset_750mhz_ps | | +19.258, -49.924 | +19.255, -49.925 |
| gain_settling_1000mhz, gain_settling_750mhz | | 0.0870, 0.1260 | 0.0870, 0.1260 |
| gain_steady_1000mhz, gain_steady_750mhz | | 0.0860, 0.1473 | 0.0860, 0.1472 |
| gain_transistor_1000mhz, gain_transistor_750mhz | | 0.0839, 0.1402 | 0.0837, 0.1401 |
| spe_transistor_1000mhz_ps, spe_transistor_750mhz_ps | | 0.181, -0.722 | 0.167, -0.707 |
| Correction of the right sign, both ends | | yes | yes |
| period_pp_at_lock_1000mhz_ps, period_pp_at_lock_750mhz_ps | | 0.495, 1.551 | 0.466, 1.571 |
| error_left_1000mhz_ps, error_left_750mhz_ps | | 8.983, -13.034 | 8.985, -13.037 |

The ten phase errors after pd_en agreed within 0.03 ps at both ends. Both ten-cycle runs ran through on
their 2 ps step.

| Cost | CI run at bb372ca | Held bias start |
|---|---|---|
| Ten-cycle run at 1.0 GHz, time points | 10870 | 9742 |
| Ten-cycle run at 0.75 GHz, time points | 13946 | 12670 |
| Ten-cycle run at 1.0 GHz, CPU s | 511.9 | 394.0 |
| Ten-cycle run at 0.75 GHz, CPU s | 670.1 | 491.0 |
| Settling runs, unchanged, CPU s | 333.5 and 291.2 | 226.7 and 255.5 |
| Loop bench in all, CPU s | 2073.0 | 1613.9 |

The ten-cycle runs took 885 CPU s against 1182, but the unchanged settling runs took the same 23788 and
27140 time points in 23 % less CPU time, so most of that difference is the load of the two machines. The
time points, which do not depend on the load, fell by 10.4 % and 9.1 %. At the CI run's rates that is
about 110 CPU s at tt and about 8 CPU minutes over the four corners of the sign-off run, against the 118
minutes that it must lose.

### Result

The held bias start is kept. It serves every corner and crossing with seven launches and 0.3 ns of quiet,
with at most 0.082 ps of movement. At tt it moved model_error_pct by 0.01 and each phase error after pd_en
by at most 0.03 ps. The bench still repeats a run whose line moved more than 0.2 ps, with two more launches.
