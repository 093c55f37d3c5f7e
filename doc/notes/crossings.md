# Block benches at the crossings of the specification's ranges

## Crossings

The specification allows a supply of 0.665 to 0.735 V, a temperature of -40 to 100 °C and a spread of ±15 % on every resistor and capacitor. The three locked corners pair slow devices with a low supply, heat and large passives, and fast devices with the opposite. The crossings below pair them the other way. They are entries of the `CORNERS` table in `benches/spice.py` and are run by hand only, never in CI.

| Crossing | Process | vdd | Temperature | rfac, cfac | What it pairs |
|---|---|---|---|---|---|
| ss_cold | ss | 0.665 V | -40 °C | 1.15 | slow devices cold |
| ss_cold_high_supply | ss | 0.735 V | -40 °C | 1.15 | slow devices cold at high supply |
| ff_hot_low_supply | ff | 0.665 V | 100 °C | 0.85 | fast devices hot at low supply |
| ss_low_passives | ss | 0.665 V | 100 °C | 0.85 | slow devices with small passives |
| ff_high_passives | ff | 0.735 V | -40 °C | 1.15 | fast devices with large passives |

## Running a block bench at a crossing

Every block bench takes the crossing name with `--corner`, for example:

```
build/venv/bin/python benches/line.py --short --corner ss_cold
build/venv/bin/python benches/pfd_block.py --corner ff_hot_low_supply
build/venv/bin/python benches/cp_block.py --corner ss_low_passives
build/venv/bin/python benches/comb_block.py --corner ff_high_passives
build/venv/bin/python benches/fld_block.py --corner ss_cold
```

The combiner and detector benches also accept `all`, which still runs only tt, ss and ff. Each bench writes its run folders under `build/runs/` with the crossing name in the folder name. The line bench and the PFD bench run two ngspice runs at a time, and the pump bench one.

## Tree of each run

The runs were made in two rounds, on two states of the tree.

| Round | Tree | Bias | Fast process |
|---|---|---|---|
| First | before the four-times bias | first cut, Np1 of 24 fins and Rsup of 33 kΩ | line and PFD benches started some runs at 1 ps, no `chgtol` option |
| Second | with the four-times bias | every device but the pump copy Np4 four times as wide, every resistor a quarter of its value | every deck gets `.options chgtol=1e-16` from the bench runner, no 1 ps starts |

The four-times bias leaves vbn and vbp unchanged to 0.1 mV and the pump current unchanged, and it halves the bias noise voltage. It quadruples the bias input current, so the pump's copy ratio k falls to a quarter while gm rises four times and the predicted bandwidth stays the same. Every table below names the round of each column. The second round ran the pump bench at every crossing, the line bench at ss_cold and ff_high_passives once more, the other block benches at ss_cold_high_supply, the PFD bench at ff_high_passives and the combiner and detector benches at ss_low_passives and ff_high_passives. Every other figure comes from the first round.

Each result below is judged against the specification's rows and the plan's budgets.

| Item | Limit or budget | Source |
|---|---|---|
| Output range from 4 / line delay | 3.0 GHz or lower and 4.0 GHz or higher | specification, frequency range rows |
| Lock point of the band the search chooses | place 0.2 to 0.8 in the control window | plan, lock point in the control window |
| Loop bandwidth at each lock point | 10 to 40 MHz, at most 50 MHz | plan and specification |
| Fall minus rise delay of a stage | below 5 ps | plan, design review finding 5 |
| PFD excursion after the retimed enable | 10 ps or less | project row enable_excursion |
| PFD false edges of the masks and at enable, outputs left high after pd_en falls | 0 | project rows |
| Retiming flop clock to enable | below 25 ps | design review, second round |
| Pump null, leakage and mismatch | static phase error of 5 ps, pump share 1.5 ps, leakage 1 ps | plan, static phase error |

## Line bench

The line bench's CI form runs every band at mid-window, then the bands that the search chooses, their neighbours and bands 0 and 15 at both window ends. It prints the band the search would choose at each reference end, the lock control and its place in the window, Kdl·I/T and the reach margin.

Each run below is `build/venv/bin/python benches/line.py --ends --corner NAME`, a form of the line bench that has since been replaced by `--short`, run by hand with the present band plan and no other change. The place is 0 at the bottom of the window (0.2 V) and 1 at the top (vdd - 0.2 V). Kdl·I/T is in A/V, with I the total bias input current. The rows for ss and ff are the CI form runs of the band plan note, given for comparison.

| Crossing | Round | Range, 4 / line delay | Band, place at 1.0 GHz | Band, place at 0.75 GHz | Kdl·I/T at 1.0 and 0.75 GHz | Reach margin | Overlap, pairs measured | Fall minus rise | Met |
|---|---|---|---|---|---|---|---|---|---|
| ss, for comparison | first | 1.303 to 4.910 GHz | 1, 0.573 | 5, 0.583 | 3.30e-5, 3.42e-5 | 55.7 mV | 77.9 %, 4 | -3.05 ps | yes |
| ff, for comparison | first | 1.941 to 9.499 GHz | 9, 0.490 | 15, 0.501 | 8.07e-5, 7.99e-5 | 140.2 mV | 93.4 %, 3 | -1.63 ps | yes |
| ss_cold | first | 1.083 to 4.918 GHz | 0, 0.557 | 3, 0.489 | 4.33e-5, 4.50e-5 | 91.1 mV | 88.1 %, 4 | -4.46 ps | yes |
| ss_cold | second | 1.088 to 4.903 GHz | 0, 0.561 | 3, 0.489 | 1.73e-4, 1.79e-4 | 92.0 mV | 88.6 %, 4 | -2.52 ps | yes |
| ss_cold_high_supply | second | 1.106 to 5.556 GHz | 1, 0.517 | 5, 0.527 | 1.98e-4, 2.07e-4 | 119.0 mV | 89.2 %, 4 | -1.57 ps | yes |
| ff_hot_low_supply | first | 2.340 to 8.381 GHz | 9, 0.497 | 15, 0.511 | 5.35e-5, 5.29e-5 | 89.6 mV | 86.5 %, 3 | -1.61 ps | yes |
| ss_low_passives | first | 2.093 to 6.971 GHz | 6, 0.439 | 12, 0.538 | 3.64e-5, 3.58e-5 | 67.9 mV | 80.3 %, 4 | 0.92 ps | yes |
| ff_high_passives | first | 1.153 to 6.426 GHz | 2, 0.494 | 6, 0.497 | 6.90e-5, 7.03e-5 | 130.8 mV | 90.3 %, 5 | 4.55 ps | yes |
| ff_high_passives | second | 1.157 to 6.404 GHz | 2, 0.493 | 6, 0.496 | 2.75e-4, 2.81e-4 | 130.7 mV | 90.5 %, 5 | -2.62 ps | yes |

| Crossing | Band 0 and band 15 at mid-window | Ratio | CPU time | Wall time, two runs at a time |
|---|---|---|---|---|
| ss_cold, first round | 1.034 and 2.584 ns | 2.50 | 1831 s | 17.6 min |
| ss_cold, second round | 1.036 and 2.585 ns | 2.50 | 1321 s | 12.0 min |
| ss_cold_high_supply | 0.920 and 2.396 ns | 2.60 | 1174 s | 11.2 min |
| ff_hot_low_supply | 0.548 and 1.339 ns | 2.45 | 1280 s | 12.0 min |
| ss_low_passives | 0.644 and 1.577 ns | 2.45 | 1762 s | 16.2 min |
| ff_high_passives, first round | 0.820 and 2.153 ns | 2.63 | 4059 s | 47.0 min |
| ff_high_passives, second round | 0.823 and 2.153 ns | 2.62 | 4295 s | 37.9 min |

The second round's Kdl·I/T is four times the first round's for the same line, because I is the bias input current and the four-times bias carries four times as much. A quarter of it compares with the first round's rows. That is 4.32e-5 and 4.47e-5 A/V at ss_cold, against 4.33e-5 and 4.50e-5 A/V in the first round, 4.94e-5 and 5.18e-5 A/V at ss_cold_high_supply, and 6.88e-5 and 7.01e-5 A/V at ff_high_passives, against 6.90e-5 and 7.03e-5 A/V there in the first round.

No transient stopped on its 2 ps time step at ss_cold, ss_cold_high_supply, ff_hot_low_supply and ss_low_passives. At ff_high_passives every transient of both rounds stopped on its 2 ps step with a time step too small on node ref, away from the start and from the source breakpoints, and was repeated at 1 ps. In the second round every deck at the fast process carries `.options chgtol=1e-16`, which cured these stops at the ff corner, and the stops remain at this crossing (line time step high passives note). The first mid-window sweeps there also lost edges in both rounds, at tap 7 (8 edges for 10 points in the first round, 9 in the second) and at the end of the 6-point sweep (3 edges at tap 7 in the first round, none at tap 8 in the second). The bench sizes its first holds from the process alone, and this line is 1.5 times slower than at ff, so the holds were short. The bench ran both sweeps again with longer holds and they passed, which brought that crossing to 4059 CPU seconds in the first round and 4295 in the second.

Every lock point lies in the middle 60 % of the window, and every crossing covers 3.0 to 4.0 GHz. At ss_cold_high_supply the higher supply makes the line 11 % faster at band 0 than at ss_cold (0.920 against 1.034 ns), so the 1.0 GHz lock point moves up to band 1 at a place of 0.517, and the 0.75 GHz lock point sits in band 5 at 0.527, as at ss. The slow and cold crossing puts the 1.0 GHz lock point in band 0 at a place of 0.557. No faster band is left at that end. From a parabola through band 0's three delays, a line 13.5 % slower than at ss_cold would push that point past 0.8. At ff_hot_low_supply the 0.75 GHz lock point is in band 15, the slowest band, at 0.511, and a line 13 % faster would push it below 0.2. Band 15 at mid-window (1.339 ns) is within 0.5 % of the ff corner's (1.334 ns), so the fast corner and this crossing set the 0.75 GHz end together.

In the first round the stage's fall minus rise delay was -4.46 ps at ss_cold and +4.55 ps at ff_high_passives, 0.54 and 0.45 ps inside the 5 ps budget and the largest of any run then (-3.05 ps at ss). In the second round, with the same line and the four-times bias, it is -2.52 ps at ss_cold and -2.62 ps at ff_high_passives, while every other figure of those runs is within 1 % of the first round's. The second round's largest is therefore 2.62 ps, 2.38 ps inside the budget. The bias outputs now have about a quarter of the first cut's source resistance, which may explain the change, but that has not been traced. The loop bench's 40 and 60 % duty runs have not been run at these crossings, so the effect on the detector word at lock is not measured.

The bandwidth at the lock points was not simulated at the crossings. Scaled from the CI figures of the settling runs (10.4 MHz at ss, 27.2 MHz at ff) by Kdl·I/T and by the loop capacitor, which follows cfac, the estimates are about 14 MHz at ss_cold, 16 MHz at ss_cold_high_supply (from a quarter of its Kdl·I/T), 18 MHz at ff_hot_low_supply, 15 MHz at ss_low_passives and 17 MHz at ff_high_passives, inside the 10 to 40 MHz budget. The pump bench's prediction from gm of the bias at the same lock controls is higher (about 15, 17, 29, 23 and 20 MHz, see the pump section below). These are estimates and assume the pump's copy ratio does not change between corners. The two CI figures come from an earlier CI run, and the 10.4 MHz at ss from a decay fit that began at the first cycle after enable (note on the loop bandwidth at the slow corner). The CI run at commit 73381fa reads 8.35 MHz at ss and 26.04 MHz at ff from its settling runs, and the estimates above were not scaled again.

## Phase detector bench

Each run below is `build/venv/bin/python benches/pfd_block.py --corner NAME`, with the real pump and bias as the detector's load. The tt, ss and ff columns are the runs of the phase detector guide, given for comparison.

| Figure | Limit or budget | tt | ss | ff | ss_cold | ss_cold_high_supply | ff_hot_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|---|---|
| Round | | guide | guide | guide | first | second | first | first | second |
| False mask edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Largest excursion after enable (ps) | 10 | 0.64 | 0.73 | 0.38 | 0.68 | 0.56 | 0.48 | 0.66 | 0.45 |
| False edges at enable, of 96 enables | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Outputs still high 200 ps after pd_en falls | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Clear time after pd_en falls (ps) | | 54.3 | 71.9 | 41.8 | 63.2 | 57.1 | 51.3 | 67.4 | 43.9 |
| Enables taken one tap 4 edge late | | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| Retiming flop clock to enable (ps) | below 25 | 15.2 | 19.6 | 12.5 | 18.0 | 16.1 | 14.6 | 18.4 | 13.1 |
| Largest tap 4 to enable delay (ps) | | not given | not given | not given | 31.3 | 27.5 | 25.1 | 31.7 | 22.2 |
| Up and dn width at zero phase (ps) | | 47.7 | 66.9 | 35.1 | 57.3 | 50.9 | 44.8 | 61.2 | 37.9 |
| Width gain over 5 ps | | 0.899 | 0.898 | 0.908 | 0.886 | 0.890 | 0.916 | 0.910 | 0.902 |
| Charge gain near zero phase (µA) | | 17.7 | 14.8 | 22.2 | 12.0 | 15.0 | 22.1 | 18.4 | 17.4 |
| Pump null, vctrl at mid window (ps) | 1.5 | -0.13 | 0.04 | -0.59 | -0.22 | -0.15 | 0.45 | -0.61 | 0.15 |
| Pump null, vctrl at 0.2 V and vdd-0.2 V (ps) | outside the lock range | -1.08, 1.06 | -2.80, 2.65 | -0.77, -0.27 | -0.29, 0.02 | -0.30, 0.32 | -2.10, 2.17 | -3.34, 1.84 | -0.09, 0.29 |
| Sign correct | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| CPU time (s) | | 868 | 725 | 1387 | 990 | 1066 | 932 | 933 | 1359 |
| Met | | yes | yes | yes | yes | yes | yes | yes | yes |

Every row of the detector holds at every crossing run. At ss_cold_high_supply each of the six enable decks stopped on its 3 ps step and ran again at 1 ps, as the bench allows, and the CPU time counts both tries. At ff_high_passives every enable deck and the disable deck stopped on its 3 ps step and ran again at 1 ps, although every deck at the fast process now carries the `chgtol` option. That run cost 1359 CPU seconds, about as much as the ff corner's 1387 seconds in the first round. Its retiming flop's clock to enable (13.1 ps) and its tap 4 to enable delay (22.2 ps) are the shortest of any crossing, and its nulls (-0.09, +0.15 and +0.29 ps at 0.2 V, mid window and vdd - 0.2 V) stay inside 0.3 ps over the whole window. The slow crossings give the longest tap 4 to enable delay (31.3 ps at ss_cold and 31.7 ps at ss_low_passives) and ss_cold the narrowest 5 ps width gain (0.886). Their retiming flop's clock to enable (18.0 and 18.4 ps) stays below the 25 ps at which the tap 4 retiming stops serving lines of 0.3 to 1.9 periods. At ff_hot_low_supply the pump null reaches -2.10 and +2.17 ps at the ends of the window, against -0.77 and -0.27 ps at ff. The lock points there sit at places 0.50 and 0.51, where the null is 0.45 ps. At ss_low_passives the null at 0.2 V is -3.34 ps, the largest at any window end so far, while the lock points at places 0.44 and 0.54 see about -0.6 ps.

## Pump, combiner and detector benches

### Charge pump

Each run below is `build/venv/bin/python benches/cp_block.py --corner NAME`. The middle of the window is the middle 60 % of 0.2 V to vdd - 0.2 V. The bench's predicted bandwidth comes from gm of the bias, k and the loop capacitance.

| Figure | Limit or budget | ss_cold | ss_cold_high_supply | ff_hot_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|
| Round | | second | second | second | second | second |
| Up and down current at mid window (µA) | | 13.31, 13.31 | 16.59, 16.59 | 23.98, 23.97 | 20.12, 20.13 | 19.18, 19.18 |
| Largest mismatch in the middle of the window (%) | | 0.10 | 0.10 | 0.41 | 0.50 | 0.12 |
| k in the window | | 0.188 to 0.191 | 0.191 to 0.195 | 0.198 to 0.201 | 0.193 to 0.195 | 0.196 to 0.199 |
| Loop capacitance on vctrl (fF) | | 461.1 | 461.1 | 341.5 | 341.5 | 461.2 |
| Predicted bandwidth in the middle of the window (MHz) | 10 to 40 | 10.8 to 17.4 | 12.2 to 18.6 | 24.0 to 32.0 | 18.2 to 26.5 | 15.5 to 21.2 |
| Leakage with the pump off (nA), as phase at 0.75 GHz (ps) | 1 ps | 0.03, 0.003 | 0.04, 0.004 | 2.65, 0.18 | 2.02, 0.16 | 0.07, 0.007 |
| Nulls at the low edge, middle and high edge of the middle share (ps) | 1.5 | +0.34, -0.25, -0.69 | +0.45, -0.09, -0.48 | +0.16, +0.44, +0.92 | -1.12, -0.63, +0.16 | +0.60, +0.13, -0.20 |
| Nulls at 0.2 V and vdd - 0.2 V (ps) | outside the lock range | +0.57, -0.27 | +0.50, +0.24 | -1.62, +1.80 | -3.04, +2.10 | +0.64, +0.14 |
| Slowest preset settling to 5 mV (ns) | | 16.4 | 16.0 | 8.7 | 9.6 | 15.1 |
| CPU time (s) | | 111 | 8, stopped, and 150 by hand | 196 | 201 | 169 |
| Met | | yes | no, the bench stopped in its leakage sweep, the figures come from the hand run | yes | yes | yes |

The second round ran the pump bench, with its mended null deck, at every crossing. At ff_hot_low_supply, ss_low_passives and ff_high_passives it gave the first round's figures and the pump guide's to the last digit given, except k, which is a quarter of the first round's because the bias input current is four times as large, the loop capacitance, higher by up to 0.4 fF, and the predicted bandwidth, lower by up to 0.1 MHz. At ss_cold every figure of the second round but k equals the first round's. The lowest predicted bandwidth of any crossing is 10.8 MHz, at the low edge of the middle share at ss_cold. The lock points there (0.348 and 0.330 V, first round of the line bench) sit where the bench predicts 15.3 to 15.8 MHz.

At ss_cold_high_supply the bench stopped in its leakage sweep, with no solution at vctrl 0.27 V (pump leakage sweep cold high supply note). Its column comes from a hand run of the bench with that sweep at 1 mV steps in place of 5 mV and no other change. Every figure of that run meets its budget. The largest null in the middle share is 0.48 ps and the predicted bandwidth 12.2 to 18.6 MHz. The lock points there (0.373 and 0.377 V) sit where the bench predicts about 17 MHz.

At ss_low_passives the largest null in the middle share is 1.12 ps at its low edge, inside the 1.5 ps pump share of the static phase error. The lock points there are at 0.316 and 0.343 V, between the low edge (0.253 V) and mid window, where the null lies between -1.12 and -0.63 ps.

#### Pump null deck at ss_cold

In the first round the null deck found no operating point at ss_cold, and the bench gave no null and no preset figures there. The pump null deck cold note holds the cause and the mend. The null deck now sets a `.nodeset` on the idle preset nodes of each pump. With it the deck converges at ss_cold with the first bias as well, and the bench's figures at tt, ss and ff are unchanged to 1e-5 ps.

With the four-times bias the unmended deck also reached its operating point at ss_cold, after one singular matrix warning and dynamic gmin stepping, and gave the same nulls. The ss_cold column above is the mended bench (`build/venv/bin/python benches/cp_block.py --corner ss_cold`, 111 CPU seconds). Its largest null in the middle share is 0.69 ps, at the high edge, inside the 1.5 ps share. At mid window it gives -0.25 ps, against -0.22 ps from the detector bench, which stood in for it until this run.

### Combiner

Each run below is `build/venv/bin/python benches/comb_block.py --corner NAME`, with ideal tap phases of 85 ps edges through 50 ohm. The mismatch seeds run at tt only, so they were not run here. Figures are in ps unless stated, and the ss and ff columns come from the combiner guide.

| Figure | ss | ff | ss_cold | ss_cold_high_supply | ff_hot_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|
| Round | guide | guide | first | second | first | second | second |
| Output period at 1.0 GHz, mean of rising edges | 250.000 | 250.000 | 250.000 | 250.000 | 250.000 | 250.000 | 250.000 |
| Output period pk-pk at 1.0 GHz, rising and falling | 0.000, 0.028 | 0.002, 0.000 | 0.001, 0.000 | 0.000, 0.000 | 0.000, 0.000 | 0.000, 0.005 | 0.001, 0.001 |
| Output period pk-pk at 0.75 GHz, rising and falling | 0.019, 0.003 | 0.012, 0.039 | 0.004, 0.016 | 0.002, 0.017 | 0.005, 0.002 | 0.019, 0.004 | 0.006, 0.029 |
| Pulse width at the pulse generator | 67.3 | 30.2 | 55.1 | 46.6 | 43.0 | 60.6 | 32.9 |
| Merged pulse width | 79.3 | 36.2 | 66.1 | 55.3 | 51.2 | 71.9 | 39.4 |
| Merged pulse spacing pk-pk at 1.0 GHz | 0.30 | 0.21 | 0.21 | 0.20 | 0.29 | 0.29 | 0.21 |
| Tap input capacitance (fF) | 1.16 | 1.52 | 1.13 | 1.17 | 1.48 | 1.16 | 1.52 |
| Logic-clock period at 1.0 GHz (ns) | 8.000 | 8.000 | 8.000 | 8.000 | 8.000 | 8.000 | 8.000 |
| Wall time, two runs at a time | 3.3 min | 3.3 min | 1.7 min | 1.3 min | 1.6 min | 1.3 min | 1.4 min |
| CPU time (s) | not recorded | not recorded | not recorded | 177 | not recorded | 158 | 170 |
| Met | yes | yes | yes | yes | yes | yes | yes |

The combiner works at every crossing. Its merged pulse at ss_cold (66 ps) and at ss_low_passives (72 ps) is narrower than at ss (79 ps), so the slow corner still sets the shortest low time between pulses. Its pulse at ff_high_passives (32.9 ps at the pulse generator) is wider than at ff (30.2 ps), so the fast corner still sets the narrowest pulse. In this bench the passive spread changes only the 1 fF wires and the 20 fF spine, since the tap edges are ideal. The bench prints no CPU time, so the CPU times come from `/usr/bin/time` around the bench. At ss_cold_high_supply that is a second run, which gave the same figures to the last digit.

### False-lock detector

Each run below is `build/venv/bin/python benches/fld_block.py --corner NAME`, with the nine taps of an ideal line of 0.98, 1.0, 1.02, 1.5 and 2 periods at 40, 50 and 60 % duty, 1.0 GHz.

| Figure | tt, ss, ff | ss_cold | ss_cold_high_supply | ff_hot_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|
| Round | guide | first | second | first | second | second |
| Word errors against an ideal sampler, 15 cases | 0 | 0 | 0 | 0 | 0 | 0 |
| Tap input capacitance (fF) | 0.22, 0.19, 0.25 | 0.19 | 0.195 | 0.25 | 0.194 | 0.253 |
| Wall time, two runs at a time | about 4.5 min | 3.9 min | 3.5 min | 4.2 min | 3.4 min | 4.6 min |
| CPU time of the bench (s) | not recorded | not recorded | 329 | not recorded | 295 | 407 |
| Met | yes | yes | yes | yes | yes | yes |

At every crossing every word and early bit equals the detector guide's table at tt, ss and ff, with the word stable over both sampled periods. The passive spread moves the tap input capacitance by under 0.01 fF against ss and ff.

## Loop bench

The loop bench ran once by hand at two crossings, `build/venv/bin/python benches/dll.py loop --corner
ss_cold` on commit a6453ad and `build/venv/bin/python benches/dll.py loop --corner ff_hot_low_supply` on
commit c7f5011, with the schematic netlists, beside other benches on the 8 cores. Both ran on the scaled stage with its first fixed loads (Cf1 30.5 fF), before they were raised to keep the band plan (band plan note), and have not run on the raised loads. The ss_cold run fitted
its ten-cycle runs with each correction on two launches and printed model_error_pct = 14.18 (G 0.0638 and
0.1113). The table gives for it the fit of c7f5011 applied to the cycle tables it printed. Both runs use the one
ten-cycle run an end, started from a held control after eight fill launches (see the notes on the two-run
loop form and on the start of the ten-cycle runs). At ss_cold this is the deck of finding 32 of the design
review, whose runs from `uic` had read a correction of the wrong sign.

| Figure | ss_cold | ff_hot_low_supply |
|---|---|---|
| locked (both ends, both runs) | 1 | 1 |
| spe_ps, settling run | 0.196 | 0.401 |
| bandwidth_mhz, settling run | 13.64 | 18.13 |
| model_error_pct | 14.0 (14.18 as printed) | 7.15 |
| power_mw at 1.0 GHz | 1.634 | 3.023 |
| Band, control at lock, 1.0 GHz | 2, 0.3320 V (scaled line) | 12, 0.3422 V |
| Band, control at lock, 0.75 GHz | 6, 0.3312 V | 15, 0.2652 V (sweep 0.200 to 0.333 V) |
| Movement over the two cycles before pd_en rises, 1.0 and 0.75 GHz | 0.039, 0.074 ps | 0.052, 0.109 ps |
| Short line against the whole top, 1.0 and 0.75 GHz | -2.01, -1.27 % | -0.99, -1.27 % |
| Measured start offset, 1.0 and 0.75 GHz | +10.15, -57.67 ps | +20.29, -57.69 ps |
| G of the ten-cycle run, 1.0 and 0.75 GHz | 0.0662, 0.1147 | 0.0939, 0.1546 |
| G of the model, 1.0 and 0.75 GHz | 0.0728, 0.0986 | 0.1006, 0.1445 |
| G of the settling run, 1.0 and 0.75 GHz | 0.0857, 0.1009 | 0.0995, 0.1519 |
| Static phase error of the ten-cycle fit, 1.0 and 0.75 GHz | 0.68, -0.79 ps | -0.49, -0.12 ps |
| Tap spacing spread in the tail, 1.0 and 0.75 GHz | 0.38, 1.82 ps | 0.38, 0.94 ps |
| Output period spread at lock from the tail's spacings and combiner delays, 1.0 and 0.75 GHz | 0.1, 2.9 ps | 0.49, 1.21 ps |
| CPU seconds | 2619 | 2437 |

At ss_cold both ten-cycle runs showed four output cycles and the one-period word in every cycle and a
correction of the right sign, and the static phase error of their fit was 0.68 and -0.79 ps, where the
runs of finding 32 read -6.07 ps. The short line was 2.01 % faster than the whole top at 1.0 GHz, just
over its budget, so the bench fitted the behavioural line again to the short line scaled by 1.0205 and
repeated that end's settling run, which settled (0.07 ps over its last 20 cycles, static phase error
0.20 ps). The first settling run on the unscaled line had settled as well (0.14 ps). The spread at lock
at ss_cold comes from a tail still 19.7 ps from lock at 0.75 GHz, because that run started 57.7 ps long,
and the run's bench version took it from the fill before commit b009c09, so the figure above was worked
out from the printed tail spacings by hand.

At ff_hot_low_supply the 0.75 GHz end needs band 15, the slowest, at 0.2652 V, a place of 0.246 in the
window (0.200 to 0.465 V), inside its middle 60 % by 0.046. The first run of the bench on commit b009c09 stopped there,
because its sweep of the quarter, middle and three quarters of the window (1092 to 1330 ps in band 15)
could not reach one period. The bench now moves the sweep toward the window end where the starts need
it, here 0.200 to 0.333 V, and the run on commit c7f5011 met every loop row.

### Second run on the raised loads

The loop bench ran again by hand at both crossings on commit 27a8449, on the scaled stage with its raised
fixed loads (Cf1 41.7 fF) and the bench of that commit (settling runs started 1 % off at a 3 ps step,
ten-cycle runs at 3 ps with `chgtol=1e-16` at the slow process and 1.5 ps at the fast one). The commands
were `build/venv/bin/python benches/dll.py loop --corner ss_cold` and `--corner ff_hot_low_supply`, side
by side with the loop bench of tt, ss and ff and the whole loop of `make sim` on the 8 cores, with the
schematic netlists. Both locked at both ends.

| Figure | ss_cold | ff_hot_low_supply |
|---|---|---|
| locked (both ends, both runs) | 1 | 1 |
| spe_ps, settling run | 0.492 | 0.594 |
| bandwidth_mhz, settling run | 14.58 | 16.39 |
| model_error_pct | 12.60 | 7.03 |
| power_mw at 1.0 GHz | 1.616 | 2.978 |
| Band, control at lock, 1.0 GHz | 0, 0.3469 V | 10, 0.3425 V |
| Band, control at lock, 0.75 GHz | 4, 0.3417 V | 15, 0.3129 V |
| Fit error of the behavioural line, 1.0 and 0.75 GHz | 0.58, 0.46 % | 0.15, 0.17 % |
| Settling cycles, movement over the last 20 | 76 and 64, 0.21 and 0.16 ps | 60 and 51, 0.26 and 0.06 ps |
| Movement over the two cycles before pd_en rises, 1.0 and 0.75 GHz | 0.021, 0.033 ps | 0.047, 0.080 ps |
| Short line against the whole top, 1.0 and 0.75 GHz | -1.13, -1.66 % | -1.00, -0.74 % |
| Measured start offset, 1.0 and 0.75 GHz | +18.89, -63.17 ps | +20.16, -50.19 ps |
| G of the ten-cycle run, 1.0 and 0.75 GHz | 0.0645, 0.1108 | 0.0934, 0.1549 |
| G of the model, 1.0 and 0.75 GHz | 0.0687, 0.0968 | 0.0999, 0.1447 |
| G of the settling run, 1.0 and 0.75 GHz | 0.0916, 0.0929 | 0.0980, 0.1373 |
| Static phase error of the ten-cycle fit, 1.0 and 0.75 GHz | 1.25, -0.28 ps | -0.43, -0.80 ps |
| Tap spacing spread in the tail, 1.0 and 0.75 GHz | 0.36, 1.93 ps | 0.36, 0.74 ps |
| Output period spread at lock from the tail's spacings and combiner delays, 1.0 and 0.75 GHz | 0.46, 3.19 ps | 0.49, 0.99 ps |
| Phase error left in the last ten-cycle pairing, 1.0 and 0.75 GHz | 11.07, -22.14 ps | 8.20, -11.19 ps |
| CPU seconds | 1583 | 2017 |

Every ten-cycle run showed four output cycles and the one-period word in every cycle and a correction of
the right sign. At ss_cold the 0.75 GHz run started 63 ps long, and its tail was still 22 ps from lock,
so the spread at lock of 3.19 ps there comes from tap spacings of a line 1.6 % off one period (stages 4,
5 and 8 shorter by 1 to 2 ps, as in the first run). That item stays open. At ss_cold the settling G at
1.0 GHz (0.0916) lies 42 % above the ten-cycle G, though the model error, which compares the model with
the ten-cycle run, is 12.6 %. Its phase errors fell from 17.0 to 7.4 ps over the first three pairings
and then decayed at a local G of 0.065 to 0.069 from the fourth pairing on, as the ten-cycle run and the
model do. The settling fit starts at the largest error after the first pairing and fits one decay, so
the fast first drop raises its G. What makes the first drop fast at this crossing was not traced. The
third and fourth runs below trace it to the pump's start-up.

### Third and fourth runs, the settling run's enable

The loop bench ran twice more by hand at ss_cold, with `build/venv/bin/python benches/dll.py loop --corner
ss_cold`, first on commit 86eb74c and then on commit 0888441, whose settling run raises pd_en after the
quiet time and eight fill launches of the ten-cycle runs in place of after the third launch (note on the
settling gain at ss_cold). Both ran on the schematic netlists (1405 transistors in the top, 361 in the
settling run), beside other loop benches on the 8 cores. Only the settling runs differ between them. Both
locked at both ends.

| Figure | ss_cold on 86eb74c | ss_cold on 0888441 |
|---|---|---|
| locked (both ends, both runs) | 1 | 1 |
| spe_ps, settling run | 0.751 | 0.736 |
| bandwidth_mhz, settling run | 15.511 | 11.779 |
| model_error_pct | 14.37 | 14.36 |
| power_mw at 1.0 GHz | 1.6654 | 1.6654 |
| Band, control at lock, 1.0 and 0.75 GHz | 0, 0.3473 V and 4, 0.3419 V | the same |
| Fit error of the behavioural line, 1.0 and 0.75 GHz | 0.26, 0.29 % | the same |
| Settling cycles, movement over the last 20 | 61 and 62, 0.47 and 0.48 ps | 71 and 60, 0.45 and 0.47 ps |
| Movement over the two cycles before pd_en rises, 1.0 and 0.75 GHz | 0.017, 0.029 ps | the same |
| Short line against the whole top, 1.0 and 0.75 GHz | -1.10, -1.66 % | the same |
| Measured start offset, 1.0 and 0.75 GHz | +19.26, -63.20 ps | the same |
| Steady G of the ten-cycle run, 1.0 and 0.75 GHz | 0.0638, 0.1166 | the same |
| Steady G of the model run, 1.0 and 0.75 GHz | 0.0679, 0.0999 | the same |
| G of the settling run, 1.0 and 0.75 GHz | 0.0975, 0.0975 | 0.0693, 0.0987 |
| G of the ten-cycle fit, 1.0 and 0.75 GHz | 0.0633, 0.1118 | the same |
| Static phase error of the ten-cycle fit, 1.0 and 0.75 GHz | 1.06, -0.79 ps | the same |
| Tap spacing spread in the tail, 1.0 and 0.75 GHz | 0.36, 1.93 ps | the same |
| Output period spread at lock from the tail's spacings and combiner delays, 1.0 and 0.75 GHz | 0.80, 2.99 ps | the same |
| Phase error left in the last ten-cycle pairing, 1.0 and 0.75 GHz | 11.33, -22.24 ps | the same |
| CPU seconds | 1139.7 | 1186.8 |

On 86eb74c the settling G at 1.0 GHz lay 53 % above the ten-cycle run's steady decay and 44 % above the
model's run, as in the second run above. Its errors fell from 17.6 to 7.9 ps over the first three
pairings and then by 0.934 to 0.945 a cycle. The pump's replica amplifier had not settled from the uic
start when pd_en rose, and its weak up source pulled the control down 4.4 mV over those pairings. On
0888441 the settling G lies 8.6 % above the steady decay and 2.1 % above the model's run at 1.0 GHz, and
15.4 % under the steady decay and 1.2 % under the model's run at 0.75 GHz. The 0.75 GHz end now sets
bandwidth_mhz. The output period spread at lock at 0.75 GHz (2.99 ps) again comes from a tail 22 ps from
lock, so the open item below stands.

## Open items

| Item | State | Proposed mend |
|---|---|---|
| Pump bench at ss_cold_high_supply | stops in its leakage sweep at vctrl 0.27 V and prints no figure, a hand run with 1 mV steps meets every budget (largest null in the middle share 0.48 ps) | a leakage sweep of 1 mV steps, in the pump bench (pump leakage sweep cold high supply note) |
| PFD enable decks at ss_cold_high_supply and ff_high_passives | every enable deck stopped on its 3 ps step and ran again at 1 ps, and so did the disable deck at ff_high_passives | not traced, the retry costs up to twice the CPU time of a deck |
| Operating point of the pump bench's decks | found by gmin stepping at every corner and crossing, with singular matrix warnings on inner device nodes, except one point of the leakage sweep at ss_cold_high_supply | none while the decks converge, watch the logs after a change of the pump or bias |
| Fall minus rise delay of a stage at ss_cold and ff_high_passives | met, -4.46 and +4.55 ps with the first bias, -2.52 and -2.62 ps with the four-times bias, cause of the change not traced | run the loop bench's 40 and 60 % duty cases at these crossings |
| Line bench holds at ff_high_passives | first sweeps lost edges and were run again, in both rounds | size the first holds from the corner's cfac as well as its process, in the line bench |
| Line bench at ff_high_passives | every transient stopped on its 2 ps step at node ref, in both rounds, with `chgtol` in the second | not traced (line time step high passives note) |
| Loop bench's spread at lock at ss_cold, 0.75 GHz | 2.9 ps from the tail's spacings with the first fixed loads, 3.19 ps on the raised loads, with the tail still 20 to 22 ps from lock, where the plan asks below 2 ps | read it from a settled whole transistor loop at ss_cold |
| Lock point at ff_hot_low_supply, 0.75 GHz | band 15 at 0.2652 V, a place of 0.246, near the edge of the middle 60 % | check the band plan's reach at this crossing with the line bench |

The second round closed three items of the first. The pump null at ss_cold is measured (largest 0.69 ps in the middle share), every block bench has run at ss_cold_high_supply (the pump bench up to its leakage sweep, and by hand past it), and the PFD, combiner and detector benches have run at both passive crossings.

## Runs of band 0 and band 15 alone

Before the fixed load was set, two bands at mid-window were run by hand at some crossings with a short script around the line bench's `run_sweep` (bands 0 and 15, mid-window, one transient each). The stage then had fixed loads of 9.5 and 6.5 fF, 0.4 fF more than the final plan, which makes these delays about 3 % longer at band 0 and 1 % longer at band 15.

| Corner | Band 0 at mid-window | Band 15 at mid-window |
|---|---|---|
| tt | 0.738 ns | 1.841 ns |
| ss | 0.966 ns | 2.456 ns |
| ff | 0.552 ns | 1.345 ns |
| ss_cold | 1.070 ns | 2.626 ns |
| ff_hot_low_supply | 0.563 ns | 1.352 ns |

These runs showed that the slow process is slower at -40 °C than at 100 °C at 0.665 V, by about 11 % at band 0, so ss_cold limits the 1.0 GHz end. The fixed load was cut by 0.4 fF a node to give it room.
