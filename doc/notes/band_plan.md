# Band plan of the delay line

## Design

Each stage node (mid and out) carries a fixed load and four binary band capacitors, each behind a transmission gate with a hold-down device. The band capacitors now cover about 2.6 times between band 0 and band 15 at mid-window, so that the band the search chooses puts the lock point in the middle 60 % of the control window at every corner and at both reference ends. The ratio needed is the spread of the line delay from the slow to the fast corner (about 1.76 times) times the 1.33 range of the reference.

| Item, per stage node | Old plan | New plan |
|---|---|---|
| Fixed load on mid | 10.5 fF | 9.1 fF |
| Fixed load on out | 7.5 fF | 6.1 fF |
| Band capacitors, bits 0 to 3 | 0.7, 1.4, 2.8, 5.6 fF | 1.3, 2.6, 5.2, 10.4 fF |
| Transmission gate fins, bits 0 to 3 | 1, 2, 2, 4 | 1, 2, 3, 6 |
| Hold-down device | 1 fin | 1 fin |
| Band 15 over band 0 at mid-window, ss | 1.75 | 2.60 |

The fixed load sets band 0 at about 0.93 ns at mid-window at ss, so that the 1.0 GHz lock point at the slowest corner lies on the slow side of the middle of the window. Band 15 then reaches about 1.33 ns at ff, which centres the 0.75 GHz lock point there. The transmission gates keep about 1.7 fF or less per fin, so a gate's time constant stays a few picoseconds.

The step from band 7 to band 8 is about half the other steps (1.594 to 1.652 ns at ss), because the gates of bits 0 to 2 add more capacitance when on than the larger bit 3 gate adds when off. The band delay still rises with every code, so the binary search is not affected.

## Mid-window delays

| Corner | Band 0 | Band 15 | Ratio | Run |
|---|---|---|---|---|
| tt, old plan | 0.809 ns | 1.413 ns | 1.75 | design review, finding 12 |
| ss, old plan | 1.056 ns | 1.851 ns | 1.75 | design review, finding 12 |
| ff, old plan | 0.602 ns | 1.043 ns | 1.73 | design review, finding 12 |
| tt | 0.71 ns, estimate | 1.82 ns, estimate | 2.55 | not run to its end with the final code, see below |
| ss | 0.934 ns | 2.431 ns | 2.60 | `signoff sim signoff/dll.toml line --corner ss` |
| ff | 0.537 ns | 1.334 ns | 2.48 | `build/venv/bin/python benches/line.py --ends --corner ff` |

## Lock points

The lock point is the control voltage at which the chosen band's line delay equals one period, from a parabola through the delays at the bottom, middle and top of the window. Its place is 0 at the bottom of the window (0.2 V) and 1 at the top (vdd - 0.2 V). The limit is a place from 0.2 to 0.8. Kdl·I/T is given in A/V, with I the total bias input current read from the pump copy of the bias.

| Corner | Reference | Band | vctrl | Place | Kdl | I | Kdl·I/T | Reach margin |
|---|---|---|---|---|---|---|---|---|
| ss | 1.0 GHz | 1 | 0.352 V | 0.573 | 1.346 ns/V | 24.5 µA | 3.30e-5 | 55.7 mV |
| ss | 0.75 GHz | 5 | 0.354 V | 0.583 | 1.852 ns/V | 24.7 µA | 3.42e-5 | 71.9 mV |
| tt | 1.0 GHz | 4 | not measured | | | | | |
| tt | 0.75 GHz | 9 | not measured | | | | | |
| ff | 1.0 GHz | 9 | 0.364 V | 0.490 | 2.344 ns/V | 34.4 µA | 8.07e-5 | 140.2 mV |
| ff | 0.75 GHz | 15 | 0.368 V | 0.501 | 3.064 ns/V | 34.8 µA | 7.99e-5 | 145.6 mV |

The tt bands come from the mid-window sweep of a CI form run at tt (`signoff sim signoff/dll.toml line --corner tt`) that stopped in its figures, before the fast form measured both window ends of every pair it uses. The ff rows come from `build/venv/bin/python benches/line.py --ends --corner ff` run by hand, because under signoff the repeated 1 ps runs passed the 20 minute time-out. The tt estimates of band 0 and band 15 are the two-band runs with 0.4 fF more fixed load (0.738 and 1.841 ns) scaled by the change of the ss delays. At ff band 15 is the chosen band at 0.75 GHz, so that lock point has no slower band behind it.

The reach margin is the smallest distance from a window end at which the chosen band or one of its neighbours reaches the other's mid-window delay.

## Other figures

| Figure | Limit or budget | tt | ss | ff |
|---|---|---|---|---|
| f_low_ghz | at most 3.0 | not run | 1.303 | 1.941 |
| f_high_ghz | at least 4.0 | not run | 4.910 | 9.499 |
| overlap_min_pct, pairs measured | at least 10, plan 25 | not run | 77.9, 4 of 15 pairs | 93.4, 3 of 15 pairs |
| fall_minus_rise_max_ps, every band | below 5 | not run | -3.05 | -1.63 |
| cpu_seconds of the ngspice runs | about 900 | not run | 1515 | 3104, every run repeated at 1 ps |

The CI form measures only the adjacent pairs around the chosen bands at both window ends, because every band at both ends costs about 16 x 3 band points, more than twice the CPU budget of the bench. The overlap row in CI is therefore judged on those pairs alone. The supply sensitivity and the line delay at vctrl = 0 V are not measured by the CI form. The full form (`make line`) prints them, and it has not been run with the new band plan.

The full form later ran by hand at every corner with the bias at four times its first current
(`build/venv/bin/python benches/line.py --corner tt`, `ss` and `ff`). Over all 15 pairs the smallest
overlap was 86.5 % at tt and 78.6 % at ss (commit e5ad131) and 90.5 % at ff (commit 6a029f4). The ranges
were 1.57 to 6.75, 1.31 to 4.90 and 1.94 to 9.45 GHz, and the band reach margins 97, 60 and 126 mV.
