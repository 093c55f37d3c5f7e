# Stage matching

## What the bench does

The `match` bench measures how a threshold offset on each device moves the delay of one delay stage and of one tap's combiner path, and adds the moves in power. It gives the row `stage_sigma_pct` (at most 0.8 % at typical) and a prediction of the deterministic jitter. Each device gets a sigma of 20 mV over the square root of its fin count, as the plan's section on matching sets.

The bench first finds its own lock points at typical. It runs the model bench's short line with every band at the mid preset, takes the band that the search keeps at 1.0 and 0.75 GHz, and moves the control by secant steps until that band's line is within 0.1 % of one period. The deck of every band at the mid preset starts at a 1 ps step. At tt it stopped on its time step at the short line's 7 ps step and again at 2 ps before it ran through at 1 ps, in the dj bench's run on commit 321dfed, so the lock points and every figure below come from the same 1 ps deck as before and do not move. The deck written in the dj bench's run on commit e9c67e3 differs from the former 1 ps try only in the paths of its two includes. It then shifts the threshold (`delvtrand`) of one device at a time by +10 mV in a copy of the cell, built from the netlist under test with `params: dv=0 which=0`, and runs one deck a device.

| Deck | What it holds | What it reads | Runs |
|---|---|---|---|
| stage | the model bench's short line at the lock point, stage 1 replaced by the shifted copy, one reference period and then the measured edge | stage 1's rising-edge delay, tap 0 to tap 1 | 33 at each end, and the largest share again at -10 mV |
| tap | one pulse generator driven by tap 1's measured edge, the merge with its other inputs low, the divider, the output buffer and its 20 fF spine | tap edge to the merged pulse | 33 at each end |
| output | the same deck with two measured tap edges after one that starts the divider | tap edge to each direction of clk_out | 24 at 1.0 GHz |

The divider and output buffer move every clk_out edge of one direction alike, so they leave a period measured on one edge unchanged. The bench prints them, and the combiner sigma a tap holds the pulse generator and merge only. They see the same merged pulse at both ends, so the output deck runs at 1.0 GHz only. In a run by hand with `--every-end` at typical (commit f0e28ae, with only comments and progress lines changed) their changes agreed between the ends within 6 % device by device, and their common sigma was 0.643 and 0.641 ps.

The prediction draws the eight stage errors and eight combiner errors of a sample, removes the mean of the stage errors (the control holds the line at one period), and takes the worst period pk-pk of the two edges of the divide-by-two. It repeats the worst of 16 samples 4000 times from seed 20240 and prints the median and 90th percentile. It is a prediction from the measured sigmas, not a transistor Monte Carlo.

## How you run it

| Command | What it does |
|---|---|
| `signoff sim signoff/dll.toml match --corner tt` | the bench on the committed netlists |
| `build/venv/bin/python benches/match.py` | the same by hand |
| `build/venv/bin/python benches/match.py --stage FILE` | another stage netlist by hand, for example the stage before the scale from `git show be576a8:circuits/dl_stage.sp` |
| `build/venv/bin/python benches/match.py --every-end` | the output deck at both ends, by hand |

Under signoff at ss and ff the bench reads the stage and combiner cells from the netlist, prints their device counts and measures nothing, because its only row is set at typical. It took 343 and 385 CPU seconds in two runs at typical beside other benches.

## Figures

| Figure | Meaning |
|---|---|
| `stage_sigma_pct` | stage sigma as a share of the stage delay, the worse end (the row) |
| `stage_sigma_END_ps`, `stage_sigma_END_pct` | stage sigma at one end |
| `stage_step_ratio_END` | delay change of the largest share at -10 mV over that at +10 mV |
| `stage_sigma_both_steps_END_pct` | stage sigma with the largest share taken from its slope over both steps |
| `combiner_sigma_END_ps`, `combiner_sigma_pct` | pulse generator and merge sigma a tap, and its share of the stage delay |
| `output_common_sigma_1000mhz_ps` | divider and output buffer, the worse direction |
| `predicted_worst16_4g_median_ps`, `_p90_ps`, and the same at 3g | the draw's prediction |
| `cpu_seconds` | every ngspice run of the bench, failed tries included |

## Results

Both columns are schematic figures at typical. The stage before the scale ran by hand on commit 3d77fe7 with `--stage` and the netlist of be576a8. The scaled stage ran as `signoff sim signoff/dll.toml match --corner tt` on commit f0e28ae, which holds the circuits of a2c29e1.

| Figure | Before the scale | Scaled five times |
|---|---|---|
| Lock point at 1.0 GHz | band 4, 0.333 V | band 6, 0.320 V |
| Lock point at 0.75 GHz | band 9, 0.350 V | band 11, 0.342 V |
| Stage delay at 1.0 and 0.75 GHz | 125.0 and 166.7 ps | 126.1 and 167.5 ps |
| Starving NMOS of the first inverter (Nna0) at 1.0 GHz | 1.49 ps | 0.76 ps |
| Four switch devices at 1.0 GHz | 0.43 to 0.67 ps | 0.20 to 0.32 ps |
| P starving device of the second inverter (Npa1) at 1.0 GHz | 0.55 ps | 0.27 ps |
| Band switches at 1.0 GHz | 0.08 to 0.33 ps | 0.03 to 0.15 ps |
| Stage sigma at 1.0 GHz | 1.99 ps, 1.59 % | 0.99 ps, 0.78 % |
| Stage sigma at 0.75 GHz | 2.58 ps, 1.55 % | 1.23 ps, 0.74 % |
| With Nna0's slope over both steps, 1.0 and 0.75 GHz | 1.67 and 1.62 % | 0.82 and 0.77 % |
| Combiner sigma a tap at 1.0 GHz | 0.97 ps, 0.78 % | 0.91 ps, 0.72 % |
| Combiner sigma a tap at 0.75 GHz | 1.19 ps, 0.71 % | 1.10 ps, 0.66 % |
| Divider and output buffer, common | 0.65 ps | 0.64 ps |
| Worst of 16 at 4.0 GHz, median and 90th percentile | 13.1 and 15.6 ps | 8.3 and 10.0 ps |
| Worst of 16 at 3.0 GHz, median and 90th percentile | 16.7 and 19.9 ps | 10.2 and 12.2 ps |
| CPU seconds | 371 | 343 |

On the stage before the scale the device shares reproduce the plan's figures within about 0.07 ps, and the stage sigma is 1.99 ps against 1.95 ps. The share of the stage delay is corrected to 1.59 % and 1.55 % from 1.64 % and 1.59 %. This bench divides by the stage delay at the lock point, 125.0 ps, where 1.95 ps and 1.64 % imply 119 ps. The combiner is corrected to 0.97 ps from 0.72 ps. The earlier figure came from the combiner bench's eight seeds on ideal 85 ps ramps, and tap 1's measured edge is slower, which makes the pulse generator's input NMOS (12 fins) 0.77 to 1.04 ps of it on the two stages and ends. With the plan's sigmas of 1.95 ps and 0.72 ps the draw gives the plan's 12.1 and 14.6 ps, which a test checks.

The scaled stage meets the row at 0.78 %, with little margin. Its sigma fell by 2.0 and 2.1 times and not by the square root of five, 2.2, because the unscaled tap loads make the scaled line faster and move the lock points to a lower control, where the starving devices run at a lower overdrive. Nna0 gives 0.76 of the 0.99 ps at 1.0 GHz, then Npi1 0.32 ps, Npa1 0.27 ps, Nni0 0.25 ps and Nni1 0.23 ps. The combiner sigma a tap, 0.72 % of the stage delay at 1.0 GHz, is just over the plan's 0.7 %, and the pulse generator's input NMOS gives 0.77 of its 0.91 ps.

## Fixed loads raised

The fixed loads of the stage were then raised by the tap loads that did not scale (Cf1 41.7 fF, Cf0 44.7 fF), so that the delays and the band plan stay as before the scale (note on the search at the fast corner). `signoff sim signoff/dll.toml match --corner tt` on commit 9c8eff8 gave these schematic figures.

| Figure | 1.0 GHz | 0.75 GHz |
|---|---|---|
| Lock point | band 4, 0.318 V | band 9, 0.336 V |
| Stage delay | 126.6 ps | 168.1 ps |
| Stage sigma | 0.955 ps, 0.755 % | 1.230 ps, 0.732 % |
| With Nna0's slope over both steps | 0.793 % | 0.766 % |
| Combiner sigma a tap | 0.915 ps, 0.723 % | 1.101 ps, 0.655 % |

The row reads 0.755 %. The worst of 16 is predicted at a median of 8.2 ps and a 90th percentile of 9.9 ps at 4.0 GHz, and 10.2 and 12.2 ps at 3.0 GHz. The bench took 317 CPU seconds.

## Limits

The +10 mV step is four and a half sigmas of Nna0, and the delay is not linear over it. At -10 mV Nna0 moves the delay 1.17 times as far as at +10 mV, so its slope over both steps put the scaled stage at 0.82 % at 1.0 GHz before the fixed loads were raised, over the row, and at 0.79 % after. The row keeps the plan's one-sided step. Cutting Nna0's share by about a seventh would bring the two-step figure to about 0.75 %. A stronger degeneration of the first inverter's N starving path, or a scale of six, are the likely ways, and neither was simulated here.

The combiner decks hold one tap's path with the other merge inputs low, and their pulses arrive once a tap edge and not once a stage delay. The merge devices shared by several taps count in every tap's sigma, which reads high. The bench runs at typical only.
