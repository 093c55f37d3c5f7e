# Band plan of the delay line

## Design

Each stage node (mid and out) carries a fixed load and four binary band capacitors, each behind a transmission gate with a hold-down device. The band capacitors cover about 2.8 to 2.9 times between band 0 and band 15 at mid-window, so that the band the search chooses puts the lock point in the middle 60 % of the control window at every corner and at both reference ends. The ratio needed is the spread of the line delay from the slow to the fast corner (about 1.76 times) times the 1.33 range of the reference.

The stage is now five times its first size for matching (the plan's section on matching). Every device and capacitor grew five times and every resistor shrank five times. The 3 fF on mid that stands in for the tap loads kept its size, because the tap loads did not grow, so the scaled stage runs faster than the first one, most in band 0.

| Item, per stage node | First plan | Band plan, first size | Scaled stage |
|---|---|---|---|
| Fixed load on mid (Cf0) | 10.5 fF | 9.1 fF | 44.7 fF, Cf1 plus 3 fF |
| Fixed load on out (Cf1) | 7.5 fF | 6.1 fF | 41.7 fF, five times 6.1 fF and the 2.8 fF tap load, less that tap load |
| Band capacitors, bits 0 to 3 | 0.7, 1.4, 2.8, 5.6 fF | 1.3, 2.6, 5.2, 10.4 fF | 6.5, 13, 26, 52 fF |
| Transmission gate fins, bits 0 to 3 | 1, 2, 2, 4 | 1, 2, 3, 6 | 5, 10, 15, 30 |
| Hold-down device | 1 fin | 1 fin | 5 fins |
| Band 15 over band 0 at mid-window, ss | 1.75 | 2.60 | 2.94 |

The scaled stage met every row and kept every lock point in the middle 60 % of the window at tt, ss and ff, so Cf0 and Cf1 were not changed.

## Fixed loads raised

The stage was first scaled with Cf1 at 30.5 fF and Cf0 at 33.5 fF, five times their first values. The tap loads did not scale, so every band ran about 12 % faster than before the scale. At ff band 8 then gave 0.783 ns at mid-window, under the 0.8 ns that the detector word needs at 0.75 GHz and 40 % duty, and the band search failed (note on the search at the fast corner). The fixed loads now take up the tap loads that did not scale (Cf1 41.7 fF, Cf0 44.7 fF), which puts the delays back where the first band plan had them. The results further down come from the runs with the first fixed loads. The CI form on the raised loads (`signoff sim signoff/dll.toml line --corner X` on commit 9c8eff8, schematic) gave these figures.

| Figure | Limit or budget | tt | ss | ff |
|---|---|---|---|---|
| Band 0 and band 15 at mid-window | | 0.698 and 1.766 ns | 0.928 and 2.383 ns | 0.512 and 1.275 ns |
| Lock band and place at 1.0 GHz | place 0.2 to 0.8 | 5, 0.519 | 1, 0.527 | 10, 0.498 |
| Lock band and place at 0.75 GHz | place 0.2 to 0.8 | 9, 0.452 | 5, 0.529 | 15, 0.443 |
| f_low_ghz and f_high_ghz | at most 3.0, at least 4.0 | 1.612, 6.900 | 1.333, 4.927 | 2.016, 9.907 |
| overlap_min_pct, all 15 pairs | at least 10, plan 25 | 86.8 | 79.2 | 90.7 |
| reach_margin_mv | positive | 107.0 | 62.9 | 141.7 |
| fast_preset_ratio_max | below 0.95 | 0.851 | 0.907 | 0.803 |
| fall_minus_rise_max_ps, stage 1, every band and level | below 5 | 6.58 | 5.02 | 6.10 |
| cpu_seconds | 180 | 84.3 | 91.5 | 93.0 |

The fall minus rise delay of stage 1 now grows from 2.5 ps in band 0 to 6.6 ps in band 15 at tt, over the plan's 5 ps in bands 9 to 15. The runs with the first fixed loads read each band on a second cycle after a 60 ps band step and gave 3.35 ps at most, and the change between the two has not been traced. The loop bench's ten-cycle runs read the one-period word at 40 and 60 % duty in every cycle, which is what the budget protects. The full line by hand below ran with the first fixed loads and has not run on the raised ones.

## How you measure it

The CI form of the line bench (`benches/line.py --short`, the bench `line` of `signoff/dll.toml`) reads every band at the bottom (0.2 V), the middle and the top (vdd - 0.2 V) of the window on the model bench's short line. Its line delay is eight times the delay of stage 1, which sits between a stage driven from the reference and two loading stages with the real tap loads. The full form (`make line`) runs the whole line with every tap load, one band a transient, and adds the supply sensitivity, the delay at vctrl = 0 V, the tap duty and the power. The note on the delay line describes both.

The lock point is the control voltage at which the chosen band's line delay equals one period, from a parabola through the delays at the three control levels. The chosen band is the one whose mid-window delay is nearest the period. Its place is 0 at the bottom of the window and 1 at the top, and the limit is a place from 0.2 to 0.8. The reach margin is the smallest distance from a window end at which the chosen band or one of its neighbours reaches the other's mid-window delay.

## Results of the CI form

Each corner ran once with `signoff sim signoff/dll.toml line --corner NAME`, on the schematic, ss and ff on commit 10ef8f1 and tt on commit de40974, whose CI form is the same. The tt figures are the same to the last printed digit as a run of 10ef8f1 under signoff and a run by hand (`build/venv/bin/python benches/line.py --short --corner tt`, 145 CPU seconds).

### Mid-window delays

| Corner | Band 0 | Band 15 | Band 15 over band 0 |
|---|---|---|---|
| tt | 0.564 ns | 1.622 ns | 2.87 |
| ss | 0.741 ns | 2.182 ns | 2.94 |
| ff | 0.421 ns | 1.179 ns | 2.80 |

### Lock points

Kdl·I/T is given in A/V, with I the total bias input current read from the pump copy of the bias.

| Corner | Reference | Band | vctrl | Place | Kdl | I | Kdl·I/T | Reach margin |
|---|---|---|---|---|---|---|---|---|
| tt | 1.0 GHz | 7 | 0.3585 V | 0.528 | 1.926 ns/V | 113.4 µA | 2.18e-4 | 106.2 mV |
| tt | 0.75 GHz | 11 | 0.3418 V | 0.473 | 2.723 ns/V | 108.6 µA | 2.22e-4 | 115.1 mV |
| ss | 1.0 GHz | 3 | 0.3250 V | 0.472 | 1.496 ns/V | 91.7 µA | 1.37e-4 | 56.1 mV |
| ss | 0.75 GHz | 7 | 0.3413 V | 0.533 | 1.950 ns/V | 95.5 µA | 1.40e-4 | 70.8 mV |
| ff | 1.0 GHz | 12 | 0.3682 V | 0.502 | 2.369 ns/V | 139.2 µA | 3.30e-4 | 142.1 mV |
| ff | 0.75 GHz | 15 | 0.3180 V | 0.352 | 3.484 ns/V | 121.6 µA | 3.18e-4 | 144.7 mV |

At ff band 15 is the chosen band at 0.75 GHz, so that lock point has no slower band behind it. Its place of 0.352 is the nearest to a limit of the six.

### Other figures

| Figure | Limit or budget | tt | ss | ff |
|---|---|---|---|---|
| f_low_ghz | at most 3.0 | 1.744 | 1.450 | 2.168 |
| f_high_ghz | at least 4.0 | 8.539 | 6.161 | 12.08 |
| overlap_min_pct, all 15 pairs | at least 10, plan 25 | 84.8 | 76.2 | 89.0 |
| band_reach_margin_min_mv | positive | 91.4 | 50.3 | 120.4 |
| kdl_over_d, band 0 and band 15 (1/V) | | 1.806, 1.982 | 1.366, 1.506 | 2.199, 2.350 |
| kdl_over_d_spread | | 1.110 | 1.116 | 1.084 |
| fall_minus_rise_max_ps, stage 1, every band and level | below 5 | 3.35 | 2.38 | 3.11 |
| fast_preset_ratio_max | below 0.95 | 0.849 | 0.906 | 0.800 |
| cpu_seconds | 180 | 123.7 | 151.7 | 142.6 |

The smallest overlap is between band 0 and band 1 at every corner. The stage fall minus rise delay grows with the band, from 0.4 to 0.6 ps in band 0 to 2.4 to 3.4 ps in band 15. No run stopped on its time step.

The band delay rises with every code at all three control levels at every corner. The smallest step is from band 3 to band 4 (22.8 ps of line delay at the top of the window at ff), where bits 0 and 1 switch off and bit 2 switches on. A short line that reads the first cycle after a band switch shows band 8 faster than band 7 at ss, which the note on the band switch in the short line explains.

## Full line against the short line

The full form ran once by hand at tt on commit de40974, with the same circuits as the CI form (`build/venv/bin/python benches/line.py --corner tt --plot`, 4437 CPU seconds with two ngspice runs at once). It wrote the plot now named `doc/plots/tuning_curves_full_tt.png`, the tuning curves of all 16 bands as 4 / line delay against vctrl, from the whole line on the schematic.

The table compares its line delays, tap 0 to tap 8, with eight times the stage 1 delay of the short line at tt above.

| Band | Bottom, full | Bottom, short minus full | Middle, full | Middle, short minus full | Top, full | Top, short minus full |
|---|---|---|---|---|---|---|
| 0 | 0.7817 ns | -7.6 ps (-0.97 %) | 0.5713 ns | -7.0 ps (-1.22 %) | 0.4723 ns | -3.9 ps (-0.83 %) |
| 1 | 0.8673 ns | -6.2 ps (-0.71 %) | 0.6288 ns | -6.9 ps (-1.10 %) | 0.5186 ns | -3.7 ps (-0.72 %) |
| 2 | 0.9590 ns | -6.6 ps (-0.69 %) | 0.6900 ns | -6.6 ps (-0.96 %) | 0.5682 ns | -3.7 ps (-0.65 %) |
| 3 | 1.0557 ns | -5.1 ps (-0.48 %) | 0.7566 ns | -6.5 ps (-0.86 %) | 0.6219 ns | -3.8 ps (-0.61 %) |
| 4 | 1.1197 ns | -4.0 ps (-0.35 %) | 0.7978 ns | -7.3 ps (-0.91 %) | 0.6537 ns | -3.8 ps (-0.58 %) |
| 5 | 1.2261 ns | -3.6 ps (-0.30 %) | 0.8699 ns | -5.4 ps (-0.62 %) | 0.7132 ns | -3.4 ps (-0.47 %) |
| 6 | 1.3324 ns | -3.5 ps (-0.26 %) | 0.9447 ns | -6.0 ps (-0.63 %) | 0.7741 ns | -3.5 ps (-0.45 %) |
| 7 | 1.4400 ns | -0.4 ps (-0.03 %) | 1.0219 ns | -5.0 ps (-0.49 %) | 0.8371 ns | -2.7 ps (-0.33 %) |
| 8 | 1.5152 ns | +1.2 ps (+0.08 %) | 1.0718 ns | -4.4 ps (-0.41 %) | 0.8778 ns | -2.9 ps (-0.33 %) |
| 9 | 1.6275 ns | +3.2 ps (+0.19 %) | 1.1521 ns | -3.5 ps (-0.30 %) | 0.9445 ns | -3.2 ps (-0.34 %) |
| 10 | 1.7379 ns | +4.6 ps (+0.26 %) | 1.2328 ns | -4.0 ps (-0.33 %) | 1.0096 ns | -2.5 ps (-0.25 %) |
| 11 | 1.8518 ns | +6.3 ps (+0.34 %) | 1.3152 ns | -3.7 ps (-0.28 %) | 1.0765 ns | -1.6 ps (-0.14 %) |
| 12 | 1.9383 ns | +6.9 ps (+0.36 %) | 1.3734 ns | -2.8 ps (-0.20 %) | 1.1242 ns | -1.4 ps (-0.13 %) |
| 13 | 2.0538 ns | +8.3 ps (+0.41 %) | 1.4558 ns | -0.9 ps (-0.06 %) | 1.1936 ns | -1.5 ps (-0.13 %) |
| 14 | 2.1664 ns | +9.8 ps (+0.45 %) | 1.5368 ns | +0.4 ps (+0.03 %) | 1.2614 ns | -1.9 ps (-0.15 %) |
| 15 | 2.2832 ns | +10.3 ps (+0.45 %) | 1.6238 ns | -2.0 ps (-0.12 %) | 1.3305 ns | -1.2 ps (-0.09 %) |

The short line lies within -1.22 % and +0.45 % of the full line. It reads faster in the fast bands at every control level and slower in the slow bands at the bottom of the window. Each point of the full line launches a falling edge one pulse after its rising edge, and that edge's switching moves the rising edge's delay through the shared bias (note on bias settling). The short line's falling edge follows at another distance, so a part of the difference comes from the two benches' pulse widths. No run has separated that part from the difference in tap loads.

| Figure | Full line, tt | Short line, tt |
|---|---|---|
| f_low_ghz | 1.752 | 1.744 |
| f_high_ghz | 8.469 | 8.539 |
| overlap_min_pct | 85.05 | 84.81 |
| band_ratio_mid | 2.842 | 2.874 |
| lock band, place at 1.0 GHz | 7, 0.537 | 7, 0.528 |
| lock band, place at 0.75 GHz | 11, 0.477 | 11, 0.473 |
| Kdl·I/T at 1.0 and 0.75 GHz | 2.16e-4, 2.19e-4 | 2.18e-4, 2.22e-4 |
| band_reach_margin_min_mv | 92.4 | 91.4 |
| kdl_over_d, band 0 and band 15 (1/V) | 1.805, 1.956 | 1.806, 1.982 |
| fall_minus_rise_max_ps | 2.02, stages 1 to 8 at mid-window | 3.35, stage 1 at three levels |
| fast_preset_ratio_max | 0.849 | 0.849 |

The full form alone printed stage1_minus_mean_ps = -0.47, duty_tap3/5/8_pct = 49.04, 49.04 and 48.88, supply_sensitivity = -0.440 on band 7 (over the plan's 0.4, see the note on supply sensitivity), delay_vctrl0_band15_ns = 2.522 and line_power_uw = 1859 at a 1.0 GHz reference.

An earlier run of the full form at tt on commit a2c29e1 (3130 CPU seconds), with the falling edge held back to the next control step and waits of 1.8 and 1.0 ns, put the short line within -1.25 % and +0.05 % of the full line and gave S = -0.273. The note on bias settling explains why that form was changed.

## Earlier plans

| Corner | Band 0, mid-window | Band 15, mid-window | Ratio | Run |
|---|---|---|---|---|
| tt, first plan | 0.809 ns | 1.413 ns | 1.75 | design review, finding 12 |
| ss, first plan | 1.056 ns | 1.851 ns | 1.75 | design review, finding 12 |
| ff, first plan | 0.602 ns | 1.043 ns | 1.73 | design review, finding 12 |
| ss, band plan at first size | 0.934 ns | 2.431 ns | 2.60 | line bench in its former CI form at ss |
| ff, band plan at first size | 0.537 ns | 1.334 ns | 2.48 | line bench in its former CI form at ff, by hand |

With the band plan at first size and the bias at four times its first current, the full form ran by hand at every corner. Over all 15 pairs the smallest overlap was 86.5 % at tt and 78.6 % at ss (commit e5ad131) and 90.5 % at ff (commit 6a029f4).
