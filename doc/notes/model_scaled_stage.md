# Model bench on the scaled stage

## Runs

The delay stage was scaled five times for matching. This note gives the model bench's row figures on the
scaled stage at tt, ss and ff, and what changed in the bench to get them. Every figure comes from the
phase-domain model with block parameters measured on the schematic (transistor netlists, no layout).

| Run | Commit | Command |
|---|---|---|
| before the scale | be576a8 | `build/venv/bin/python benches/model_bench.py --corner X` on an export of the commit, by hand |
| scaled stage, bench unchanged | a2c29e1 | the same command on an export of the commit, by hand, beside the run before the scale |
| scaled stage, bench mended | cbe4fdf | `signoff sim signoff/dll.toml model --corner X` |

The machine ran four benches of other work trees at the same time, so every CPU time below carries a
load of 5 to 8 on the 8 cores. Runs made side by side compare fairly, the others only roughly.

## Row figures

| Row (figure) | Limit | tt | ss | ff |
|---|---|---|---|---|
| one_period_model (`ends_locked`) | at least 2 | 2 | 2 | 2 |
| random_jitter (`rj_ps`) | at most 4 ps | 1.937 ps | 2.297 ps | 1.797 ps |
| lock_time (`lock_ns`) | at most 1000 ns | 538.7 ns | 549.3 ns | 2133.3 ns, missed |
| bandwidth (`bandwidth_mhz`) | at most 50 MHz | 17.54 MHz | 9.84 MHz | 27.97 MHz |

The random jitter splits by source as below. The sources add in power, so the bias gives 94 % of the
jitter power at every corner.

| Source of `rj_ps` | tt | ss | ff |
|---|---|---|---|
| bias (`rj_bias_ps`) | 1.882 ps | 2.228 ps | 1.739 ps |
| stage white noise | 0.366 ps | 0.482 ps | 0.314 ps |
| stage flicker noise | 0.005 ps | 0.008 ps | 0.004 ps |
| pump | 0.281 ps | 0.283 ps | 0.326 ps |
| lock point of the noise runs | band 11, 0.341 V | band 8, 0.315 V | band 15, 0.320 V |

Other figures of the same runs are a lock time of 773, 784 and 2133 ns with one failed start, G of 0.095
to 0.133, 0.053 to 0.082 and 0.166 to 0.230, and a smallest swallow margin of 1.00, 1.00 and 1.175.

Before the scale the same bench gave `rj_ps` of 2.216, 2.608 and 1.946 ps with the bias at 2.050, 2.374
and 1.820 ps, two ends locked at every corner, and lock times of 539, 549 and 533 ns.

## Failures found and their fixes

| Corner | What failed | Cause | Fix |
|---|---|---|---|
| tt | `one_period_model`, 1 of 2 | The swallow run rounded its pulse widths to the nearest picosecond. Band 8 passed the 417 ps pulse and lost 354 ps, and 417 ps is 0.3 ps wider than the narrowest pulse of its rail starts (40 % of 0.96 GHz). The model then took that rail start's pulse as swallowed and the line never started | The swallow run rounds every width down (swallow rounding note) |
| ss | the whole bench, in the kick run | Tap 2 rose 530 ps after the reference edge, after the kick slot of 2.5 stage delays and 100 ps had ended at 517 ps | Kick cycles of 3.0 stage delays and 100 ps a half (kick slot note) |
| ss | the kick run's lock point | The short line measures band 8 60 ps after a switch from band 7, which flips all four bits. There it gave 161.6 ps a stage at mid-window against 177.5 ps with band 8 held, so band 8 reads faster than band 7 and the model locks band 8 at too high a control | Not mended here, since the short line serves the line and loop benches too (band switch note) |
| ff | `lock_time` | Band 8 at mid-window gives 0.788 ns at ff, under the 0.8 ns (60 % of a 0.75 GHz period) that the detector word needs to read a short line at 40 % duty. The search reads no delay as long and walks down to band 0, and both starts end in a calibration failure | Open, a matter of the band plan and the search (search at the fast corner note) |

## Cost

| Run | tt | ss | ff |
|---|---|---|---|
| before the scale, CPU s | 222 | 219 | 287 |
| scaled stage, bench unchanged, CPU s, beside the run above | 217 | failed in the kick run | 266 |
| scaled stage, bench mended, CPU s | 285 | 273 | 324 |
| of which the short line | 115 | 101 | 140 |
| of which the kick run | 94 | 105 | 107 |
| of which the swallow run | 62 | 52 | 64 |

Run side by side, the scaled stage did not make the bench dearer at tt or ff. The mended runs ran on a
busier machine. Their kick runs cost about as much as before. Kick runs of 2.5 and 3.0 stage delays a
half took 84 and 78 CPU s at tt, an hour apart, and 86 and 93 CPU s at ff, side by side. At ff the short line measures
every band at every control, because the failed search at 0.75 GHz keeps band 0 among the searched
bands. That part of the bench is shared with the line and loop benches and was left as it is.

## Planted pump fault

The pump fault (`tests/faults/pump_copy_oversized.patch`) was applied to an export of commit cbe4fdf and
the bench run there by hand at ff (`build/venv/bin/python benches/model_bench.py --corner ff`). It gave
`bandwidth_mhz` = 134.9, over the limit of 50 MHz, so the fault is still caught.

## After the fixed loads were raised

The stage's fixed loads were then raised to keep the first band plan (note on the search at the fast
corner), and the short line now sets each band 800 ps before its edge (note on the band switch in the
short line). The CI run at commit 81bc542 then gave `lock_ns` of 539, 549 and 539 ns at tt, ss and ff,
`rj_ps` of 1.93, 2.08 and 1.71 ps with the bias at 1.87, 2.01 and 1.66 ps, two rail starts locked at
every corner, and bandwidths of 15.9, 8.7 and 27.1 MHz, in 4.8, 3.9 and 5.0 CPU minutes.
