# Benches at the crossings of the specification's ranges

## Crossings

The specification allows a supply of 0.665 to 0.735 V, a temperature of -40 to 100 °C and a spread of ±15 % on every resistor and capacitor. The three locked corners pair slow devices with a low supply, heat and large passives, and fast devices with the opposite. The crossings below pair them the other way. They are entries of the `CORNERS` table in `benches/spice.py` and are run by hand only, never in CI.

| Crossing | Process | vdd | Temperature | rfac, cfac | What it pairs |
|---|---|---|---|---|---|
| ss_cold | ss | 0.665 V | -40 °C | 1.15 | slow devices cold |
| ss_cold_high_supply | ss | 0.735 V | -40 °C | 1.15 | slow devices cold at high supply |
| ff_hot_low_supply | ff | 0.665 V | 100 °C | 0.85 | fast devices hot at low supply |
| ss_low_passives | ss | 0.665 V | 100 °C | 0.85 | slow devices with small passives |
| ff_high_passives | ff | 0.735 V | -40 °C | 1.15 | fast devices with large passives |

## Running a bench at a crossing

Every block bench and the loop bench take the crossing name with `--corner`, for example:

```
export SPICE_SLOT_FOLDER=/work/slots
build/venv/bin/python benches/dll.py loop --corner ss_cold
build/venv/bin/python benches/line.py --short --corner ss_cold
build/venv/bin/python benches/pfd_block.py --corner ff_hot_low_supply
build/venv/bin/python benches/cp_block.py --corner ss_low_passives
build/venv/bin/python benches/comb_block.py --corner ff_high_passives
build/venv/bin/python benches/fld_block.py --corner ss_cold
build/venv/bin/python benches/pi.py --corner ss_cold_high_supply
build/venv/bin/python benches/rail_detect.py --corner ss_cold
build/venv/bin/python benches/spacing.py --corner ss_cold --end 750mhz --band 4 --first 0.3419
```

The combiner, detector and tap spacing benches also accept `all`, which still runs only tt, ss and ff. Each bench writes its run folders under `build/runs/`. The loop and rail detector benches put theirs under `build/runs/CORNER/` when run by hand, so that benches of two corners can run side by side. Before commit 55679d3 their folder names carried no corner, and loop benches of two crossings started together overwrote each other's runs. The loop bench's run at a crossing takes 15 to 42 CPU minutes, and each block bench 1 to 10.

## Budgets

Each result below is judged against the specification's rows, the project's rows and the plan's budgets.

| Item | Limit or budget | Source |
|---|---|---|
| Loop locked at 1.0 and 0.75 GHz, both runs of the two-run form | both ends | specification, row lock |
| Static phase error, asymptote of the settling decay | 5 ps | specification, row static_phase_error |
| Loop bandwidth, G·fref/2π | at most 50 MHz, 10 to 40 MHz in the plan | specification, row bandwidth_loop, and plan |
| Model against transistors, steady decay of the same start | 20 % | specification, row model_agreement |
| Settling G against the transistors' steady decay | 20 % | plan, two-run form |
| Reference cycles of the ten-cycle runs with the rail detector high | 0 | project row rail_flagged_cycles |
| Output period spread at lock | 2 ps | plan, output period spread |
| Output range from 4 / line delay | 3.0 GHz or lower and 4.0 GHz or higher | specification, frequency range rows |
| Overlap of adjacent bands | 10 % | specification |
| Lock point of the band the search chooses | place 0.2 to 0.8 in the control window | plan, lock point in the control window |
| Fall minus rise delay of a stage | below 5 ps | plan, design review finding 5 |
| PFD excursion after the retimed enable | 10 ps or less | project row enable_excursion |
| PFD false edges of the masks and at enable, outputs left high after pd_en falls | 0 | project rows |
| Retiming flop clock to enable | below 25 ps | design review, second round |
| Pump null, leakage and mismatch | static phase error of 5 ps, pump share 1.5 ps, leakage 1 ps | plan, static phase error |
| Combiner output periods | 30 or more on each edge, 250 ps at 1.0 GHz | combiner bench |
| Detector word errors | 0 | detector bench |
| Interpolator monotonic, INL | 1, and 3 ps on the stretch row | specification |
| Rail detector window, held lines flagged, lock points flagged, leakage | 25 mV, 4, 0, 50 pA | project rows rail_window, rail_held_flagged, rail_lock_flagged, rail_leakage |

## Third round, on the final design

### Tree and runs

Every run of this round used the circuits of commit be7dd61, the final design, with the schematic netlists (no layout). The benches are those of be7dd61 with the changes this round made to them, and each table names the commit that each run started on. Between be7dd61 and 907a34f only bench code and notes changed:

| Commit | Change | Benches it touches |
|---|---|---|
| 6918246 | Pump bench's leakage sweep in 1 mV steps, tap spacing bench takes the crossings | cp_block, spacing |
| 55679d3 | Loop and rail detector benches put their run folders under the corner's name by hand | dll, rail_detect |
| efbfdd4 | Loop bench repeats a ten-cycle run whose fill moved over its limit, with two more fill launches | dll |
| 907a34f | Rail detector bench measures its first map level after the pump's start-up | rail_detect |

The runs were started by hand from `/work/wt-cross` with `SPICE_SLOT_FOLDER=/work/slots`, a few at a time beside the benches of other work trees on the 8 cores, so their wall times depend on the load. Each CPU figure is the `cpu_seconds` that the bench printed, except for the detector bench, which prints none. Every figure here comes from the schematic.

### Summary

| Crossing | Loop bench | Line | PFD | Pump | Combiner | Detector | Interpolator | Rail detector |
|---|---|---|---|---|---|---|---|---|
| ss_cold | met, spread at lock at 0.75 GHz 2.98 ps from the tail and 0.86 ps at the null | met, fall minus rise 5.24 ps misses the plan's 5 ps | met | met | met | met | monotonic, INL 6.70 ps misses the stretch row | met after the map fix |
| ss_cold_high_supply | met, spread 2.47 ps from the tail and 0.81 ps at the null | met | met | met, by the bench itself | met | met | monotonic, INL 4.41 ps misses the stretch row | met |
| ff_hot_low_supply | met | met | met | met | met | met | met | met |
| ss_low_passives | met | met | met | met | met | met | met | met |
| ff_high_passives | met after the fill fix, settling G at 0.75 GHz 20.1 % under the steady decay misses the plan's 20 %, spread 2.43 ps from the tail and 0.65 ps at the null | met | met | met | met | met | monotonic, INL 3.52 ps misses the stretch row | met |

"Met" means every row and budget of the bench at that crossing is met in the run named below. The misses are of plan budgets and of the interpolator's stretch row, which gate nothing and are listed in `signoff/pending` for tt, ss and ff already. The output period spread at lock that the loop bench prints at 0.75 GHz is read from a tail still 11 to 22 ps from lock, and the tap spacing bench at the phase detector's null reads it below 2 ps at the three crossings where the loop bench read more (section Output period spread at lock).

### Loop bench

Each run is `build/venv/bin/python benches/dll.py loop --corner NAME`. It runs the model bench's part first, then the settling run and the ten-cycle transistor run at each reference end. The settling G is set against the steady decay of the ten-cycle run toward the settling run's asymptote and against the model run from the same start.

| Figure | Limit or budget | ss_cold | ss_cold_high_supply | ff_hot_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|
| Commit |  | 55679d3 | 55679d3 | 55679d3 | 55679d3 | efbfdd4 |
| locked, both ends, both runs | 1 | 1 | 1 | 1 | 1 | 1 |
| Static phase error, asymptote (ps) | 5 | 0.417 | 0.101 | 0.584 | 0.544 | 0.353 |
| The same, mean of the last 20 errors (ps) |  | 0.736 | 0.322 | 0.755 | 0.918 | 0.536 |
| Bandwidth, G·fref/2π (MHz) | 50, plan 10 to 40 | 11.78 | 12.91 | 17.57 | 11.96 | 15.30 |
| Model against transistors (%) | 20 | 11.60 | 9.69 | 3.83 | 2.18 | 12.56 |
| Power at 1.0 GHz (mW) | 20 | 1.665 | 2.267 | 3.045 | 2.429 | 2.877 |
| Reference cycles with the rail detector high | 0 | 0 | 0 | 0 | 0 | 0 |
| Band, control at lock, 1.0 GHz |  | 0, 0.3473 V | 1, 0.3641 V | 10, 0.3430 V | 7, 0.3525 V | 3, 0.3851 V |
| Band, control at lock, 0.75 GHz |  | 4, 0.3419 V | 5, 0.3659 V | 15, 0.3131 V | 12, 0.3270 V | 7, 0.3920 V |
| Settling cycles, 1.0 and 0.75 GHz |  | 71, 60 | 60, 53 | 54, 44 | 64, 56 | 61, 46 |
| 1.0 GHz: settling G, steady G of the transistors, G of the model run |  | 0.0693, 0.0624, 0.0696 | 0.0737, 0.0685, 0.0752 | 0.0989, 0.0987, 0.1014 | 0.0676, 0.0671, 0.0682 | 0.0925, 0.0900, 0.1013 |
| 1.0 GHz: settling G against the steady G and the model run (%) | 20 (plan) | +11.1, -0.4 | +7.6, -2.0 | +0.2, -2.5 | +0.7, -0.9 | +2.8, -8.7 |
| 0.75 GHz: settling G, steady G of the transistors, G of the model run |  | 0.0987, 0.1158, 0.1042 | 0.1082, 0.1280, 0.1191 | 0.1472, 0.1663, 0.1599 | 0.1002, 0.1095, 0.1071 | 0.1281, 0.1604, 0.1457 |
| 0.75 GHz: settling G against the steady G and the model run (%) | 20 (plan) | -14.8, -5.3 | -15.5, -9.2 | -11.5, -7.9 | -8.5, -6.4 | -20.1, -12.1 |
| Fill launches, movement before enable, 1.0 and 0.75 GHz (ps) | 0.2 | 8 and 8, 0.017 and 0.029 | 8 and 8, 0.022 and 0.063 | 8 and 8, 0.048 and 0.079 | 8 and 8, 0.011 and 0.023 | 8 and 10, 0.091 and 0.010 |
| Short line against the whole top, 1.0 and 0.75 GHz (%) | 2, past it the line is scaled | -1.09, -1.66 | -1.48, -1.11 | -1.00, -0.73 | -0.59, -0.28 | -1.80, -2.25 |
| Start offset of the ten-cycle run, 1.0 and 0.75 GHz (ps) |  | +19.3, -63.2 | +15.4, -55.4 | +20.2, -50.1 | +24.3, -43.9 | +12.2, -71.6 |
| Phase error left in the last ten-cycle pairing (ps) |  | +11.3, -22.2 | +8.4, -17.4 | +8.2, -11.2 | +13.8, -16.0 | +5.5, -16.8 |
| Output period spread at lock from the tail, 1.0 and 0.75 GHz (ps) | 2 (plan) | 0.80, 2.98 | 0.48, 2.47 | 0.50, 1.00 | 0.45, 1.03 | 0.42, 2.43 |
| CPU seconds printed |  | 995 | 1282 | 1348 | 892 | 2493 |

The loop locked at both ends at every crossing, and every row of the specification is met there. The ff_high_passives column is the run on commit efbfdd4. Its first run on 55679d3 printed `locked = 0`, because the 0.75 GHz ten-cycle run's line still moved 0.201 ps over the two cycles before enable, over the bench's 0.2 ps, and the bench now repeats such a run with ten fill launches (note on the ten-cycle fill at ff_high_passives). Every other figure of the two runs agrees within 0.013 ps or 0.1 %. The first starts of all five loop benches, side by side, shared their run folders and were stopped or set aside (section Running a bench at a crossing). The ss_cold run among them had finished and gave every figure of its rerun to the last digit.

At 1.0 GHz the settling G lies within 11.1 % of the transistors' steady decay and within 8.7 % of the model run at every crossing. At 0.75 GHz it lies 8.5 to 20.1 % under the steady decay and 5.3 to 12.1 % under the model run, and at ff_high_passives the 20.1 % misses the plan's 20 %, as ff did by 0.3 % on commit a42a0d1 (row settling_gain_ff_750 of `signoff/pending`). There the whole top decays faster than both the settling top and the model, as at ff (note on the settling gain at ss_cold). At 0.75 GHz the short line was 2.25 % faster than the whole top at ff_high_passives, over its 2 % budget, so the bench fitted the behavioural line again to the short line scaled by 1.0230 and repeated that settling run, which gives the figures above.

The lowest bandwidth is 11.78 MHz at ss_cold and the highest 17.57 MHz at ff_hot_low_supply, inside the plan's 10 to 40 MHz. The 0.75 GHz end sets bandwidth_mhz at every crossing. The output period spread at lock that the loop bench prints at 0.75 GHz (2.98, 2.47 and 2.43 ps at ss_cold, ss_cold_high_supply and ff_high_passives) comes from tails still 17 to 22 ps from lock, and the next section reads it at the null.

The commands were `build/venv/bin/python benches/dll.py loop --corner NAME` for each crossing, on the commits in the table. The CPU seconds were 15 to 42 CPU minutes a crossing, the most at ff_high_passives, whose two ten-cycle runs at 0.75 GHz and repeated settling run add about 15 minutes.

### Output period spread at lock

The loop bench reads the spread at lock from the tap spacings and combiner delays of the ten-cycle run's last four cycles. At 0.75 GHz those runs start 44 to 72 ps long and end 11 to 22 ps from lock, so the line is still 0.8 to 1.7 % off one period there. The tap spacing bench holds vctrl with an ideal source where tap 8 lands on the next tap 0, the null of the phase detector, and measures three settled cycles of the line, its tap loads, the combiner, the divider and the output buffer at a 1 ps step. It leaves out the pump's kick on vctrl once a cycle, which the loop bench includes.

| Crossing, 0.75 GHz | Commit | Band, vctrl at the null | Closing error (ps) | Delay drift (ps) | Spacing pk-pk (ps) | Combiner delay pk-pk (ps) | Period pk-pk, rising / falling / both (ps) | Predicted from spacings (ps) | Search runs | CPU seconds printed, last run |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 6918246 | 4, 0.34589 V | +0.24 | +0.19 | 0.56 | 0.23 | 0.45 / 0.86 / 0.86 | 0.84 | 3 | 181 |
| ss_cold_high_supply | 55679d3 | 5, 0.37155 V | +0.30 | +0.26 | 0.48 | 0.18 | 0.54 / 0.76 / 0.81 | 0.72 | 3 | 174 |
| ff_high_passives | 907a34f | 7, 0.38640 V | +0.27 | -0.28 | 0.39 | 0.15 | 0.55 / 0.58 / 0.65 | 0.46 | 3 | 271 |

At the null the output period spread is 0.86 ps at ss_cold, 0.81 ps at ss_cold_high_supply and 0.65 ps at ff_high_passives, under the plan's 2 ps, where the loop bench's tails read 2.98, 2.47 and 2.43 ps. The spacings spread by 0.56, 0.48 and 0.39 ps, against 1.93, 1.65 and 1.69 ps in the loop bench's tails, so the loop bench's figure comes from the line still 1.3 to 1.7 % off one period. The tap spacing bench ran on commits 6918246 and 55679d3, whose spacing bench is the same and takes a crossing, with the commands `build/venv/bin/python benches/spacing.py --corner ss_cold --end 750mhz --band 4 --first 0.3419` and `... --corner ss_cold_high_supply --end 750mhz --band 5 --first 0.3659` (the loop bench's bands and controls at lock as first guesses). At ff_high_passives it ran on commit 907a34f, with `--corner ff_high_passives --end 750mhz --band 7 --first 0.392`. The 1.0 GHz ends were not run with this bench, since the loop bench reads at most 0.80 ps there.

### Line bench

Each run is `build/venv/bin/python benches/line.py --short --corner NAME`, the bench's CI form. The place is 0 at the bottom of the window (0.2 V) and 1 at the top (vdd - 0.2 V). Kdl·I/T is in A/V, with I the total bias input current.

| Figure | Limit or budget | ss_cold | ss_cold_high_supply | ff_hot_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|
| Commit |  | 6918246 | 6918246 | 6918246 | 6918246 | 6918246 |
| Range, 4 / line delay (GHz) | 3.0 to 4.0 | 1.11 to 4.92 | 1.13 to 5.58 | 2.43 to 8.70 | 2.15 to 7.08 | 1.19 to 6.59 |
| Overlap of adjacent bands (%) | 10 | 89.2 | 89.9 | 80.5 | 76.4 | 91.1 |
| Band, place at 1.0 GHz | 0.2 to 0.8 | 0, 0.551 | 1, 0.487 | 10, 0.532 | 7, 0.566 | 3, 0.540 |
| Band, place at 0.75 GHz | 0.2 to 0.8 | 4, 0.531 | 5, 0.493 | 15, 0.418 | 12, 0.475 | 7, 0.528 |
| Kdl·I/T at 1.0 and 0.75 GHz (A/V) |  | 0.000171, 0.000182 | 0.000195, 0.000206 | 0.000207, 0.000215 | 0.000138, 0.000143 | 0.000276, 0.000282 |
| Reach margin (mV) |  | 95.4 | 122.5 | 92.1 | 69.5 | 131.7 |
| Band 0 and band 15 at mid-window (ns) |  | 1.030, 2.540 | 0.908, 2.347 | 0.525, 1.288 | 0.632, 1.539 | 0.791, 2.083 |
| Largest fall minus rise, band 15 (ps) | 5 (plan) | 5.24 | 4.37 | 1.97 | 0.40 | 3.97 |
| CPU seconds printed |  | 81 | 84 | 57 | 51 | 155 |

Every crossing covers 3.0 to 4.0 GHz with at least 76 % overlap, and every lock point lies in the middle 60 % of the window. The 0.75 GHz end at ff_hot_low_supply needs band 15, the slowest, at a place of 0.418, and band 15 at mid-window there (1.288 ns) is the fastest of any crossing. At ss_cold the 1.0 GHz end sits in band 0, the fastest, at 0.551. The short line's sweeps at 0.2 V reran one band with longer slots at ss_cold and ss_cold_high_supply, and three at ff_high_passives, as the bench allows. No transient stopped on its time step. The largest fall minus rise of a stage, always in band 15, is 5.24 ps at ss_cold, over the plan's 5 ps, as it is at tt (6.58 ps), ss and ff in the CI run (row fall_minus_rise_budget of `signoff/pending`).

### Phase detector bench

Each run is `build/venv/bin/python benches/pfd_block.py --corner NAME`, with the real pump and bias as the detector's load.

| Figure | Limit or budget | ss_cold | ss_cold_high_supply | ff_hot_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|
| Commit |  | 6918246 | 6918246 | 6918246 | 55679d3 | 55679d3 |
| False mask edges | 0 | 0 | 0 | 0 | 0 | 0 |
| Largest excursion after enable (ps) | 10 | 0.68 | 0.57 | 0.45 | 0.66 | 0.38 |
| False edges at enable, of 96 enables | 0 | 0 | 0 | 0 | 0 | 0 |
| Outputs still high 200 ps after pd_en falls | 0 | 0 | 0 | 0 | 0 | 0 |
| Clear time after pd_en falls (ps) |  | 63.2 | 57.1 | 50.9 | 67.4 | 43.9 |
| Enables taken one tap 4 edge late |  | 2 | 2 | 2 | 2 | 2 |
| Retiming flop clock to enable (ps) | below 25 | 18.0 | 16.2 | 14.6 | 18.5 | 13.1 |
| Largest tap 4 to enable delay (ps) |  | 31.3 | 27.5 | 24.9 | 31.7 | 22.1 |
| Up width at zero phase (ps) |  | 57.4 | 50.9 | 44.9 | 61.3 | 37.7 |
| Width gain over 5 ps |  | 0.888 | 0.885 | 0.916 | 0.917 | 0.872 |
| Charge gain near zero phase (µA) |  | 12.0 | 14.9 | 22.1 | 18.5 | 17.0 |
| Pump null, vctrl at mid window (ps) | 1.5 | -0.28 | -0.06 | +0.44 | -0.65 | +0.16 |
| Pump null at 0.2 V and vdd - 0.2 V (ps) | outside the lock range | -0.27, +0.04 | -0.31, +0.32 | -2.08, +2.15 | -3.34, +1.81 | +0.01, +0.40 |
| Sign correct | 1 | 1 | 1 | 1 | 1 | 1 |
| CPU seconds printed |  | 254 | 565 | 284 | 252 | 319 |

Every row holds at every crossing. At ss_cold_high_supply each of the six enable decks stopped on its 3 ps step and ran again at 1 ps, as the bench allows, and the CPU time counts both tries. At ff_high_passives no deck stopped this time (319 CPU seconds, against 1359 in the second round). The pump null reaches -3.34 ps at 0.2 V at ss_low_passives and ±2.1 ps at the window ends at ff_hot_low_supply, outside the lock range, while every mid-window null stays within 0.65 ps.

### Charge pump bench

Each run is `build/venv/bin/python benches/cp_block.py --corner NAME`. The middle of the window is the middle 60 % of 0.2 V to vdd - 0.2 V.

| Figure | Limit or budget | ss_cold | ss_cold_high_supply | ff_hot_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|
| Commit |  | 55679d3 | 6918246 | 55679d3 | 55679d3 | 55679d3 |
| Up and down current at mid window (µA) |  | 13.31, 13.31 | 16.59, 16.59 | 23.98, 23.97 | 20.12, 20.13 | 19.18, 19.18 |
| Largest mismatch in the middle of the window (%) |  | 0.10 | 0.10 | 0.41 | 0.50 | 0.12 |
| k in the window |  | 0.188 to 0.191 | 0.191 to 0.195 | 0.198 to 0.201 | 0.193 to 0.195 | 0.196 to 0.199 |
| Loop capacitance on vctrl (fF) |  | 461.1 | 461.1 | 341.5 | 341.5 | 461.2 |
| Predicted bandwidth in the middle of the window (MHz) | 10 to 40 | 10.8 to 17.4 | 12.2 to 18.6 | 24.0 to 32.0 | 18.2 to 26.5 | 15.5 to 21.2 |
| Leakage with the pump off (nA), as phase at 0.75 GHz (ps) | 1 ps | 0.025, 0.003 | 0.039, 0.004 | 2.652, 0.184 | 2.020, 0.165 | 0.069, 0.007 |
| Nulls at the low edge, middle and high edge of the middle share (ps) | 1.5 | +0.34, -0.25, -0.69 | +0.45, -0.09, -0.48 | +0.16, +0.44, +0.92 | -1.12, -0.63, +0.16 | +0.60, +0.13, -0.20 |
| Nulls at 0.2 V and vdd - 0.2 V (ps) | outside the lock range | +0.57, -0.27 | +0.50, +0.24 | -1.62, +1.80 | -3.04, +2.10 | +0.64, +0.14 |
| Slowest preset settling to 5 mV (ns) |  | 16.4 | 16.0 | 8.7 | 9.6 | 15.1 |
| CPU seconds printed |  | 86 | 87 | 83 | 89 | 82 |

The bench now runs to its end at ss_cold_high_supply by itself, with its leakage sweep in 1 mV steps (note on the pump leakage sweep at ss_cold_high_supply), and gives the figures of the earlier hand run. Every figure at every crossing but the CPU time equals that of the second round. The largest null in the middle share is 1.12 ps, at ss_low_passives, inside the pump's 1.5 ps share, and the lowest predicted bandwidth 10.8 MHz, at the low edge of the middle share at ss_cold.

### Combiner and false-lock detector

Each run is `build/venv/bin/python benches/comb_block.py --corner NAME`, with ideal tap phases of 85 ps edges through 50 ohm, or `build/venv/bin/python benches/fld_block.py --corner NAME`, with the nine taps of an ideal line of 0.98, 1.0, 1.02, 1.5 and 2 periods at 40, 50 and 60 % duty, 1.0 GHz. The combiner's mismatch seeds run at tt only and were not run here.

| Figure | Limit or budget | ss_cold | ss_cold_high_supply | ff_hot_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|
| Commit |  | 55679d3 | 55679d3 | 55679d3 | 95ea58a | 95ea58a |
| Output periods counted, rising and falling, 1.0 GHz | 30 or more | 32, 33 | 32, 33 | 32, 32 | 33, 32 | 32, 32 |
| Output periods counted, rising and falling, 0.75 GHz | 30 or more | 32, 32 | 32, 32 | 32, 33 | 32, 32 | 33, 32 |
| Output period at 1.0 GHz, mean of rising edges (ps) | 250 | 250.000 | 250.000 | 250.000 | 250.000 | 250.000 |
| Output period pk-pk at 1.0 GHz, rising and falling (ps) |  | 0.000, 0.000 | 0.000, 0.000 | 0.000, 0.000 | 0.000, 0.001 | 0.000, 0.002 |
| Output period pk-pk at 0.75 GHz, rising and falling (ps) |  | 0.006, 0.022 | 0.006, 0.023 | 0.004, 0.009 | 0.015, 0.002 | 0.005, 0.028 |
| Pulse width at the pulse generator (ps) |  | 36.85 | 32.93 | 34.49 | 41.83 | 27.75 |
| Merged pulse width (ps) |  | 47.12 | 41.16 | 42.19 | 52.24 | 33.92 |
| Least low time between merged pulses, 1.0 and 0.75 GHz (ps) |  | 77.75, 119.41 | 83.71, 125.37 | 82.67, 124.34 | 72.61, 114.26 | 90.96, 132.61 |
| Merged pulse spacing pk-pk at 1.0 GHz (ps) |  | 0.215 | 0.200 | 0.298 | 0.284 | 0.209 |
| Tap input capacitance (fF) |  | 1.125 | 1.173 | 1.478 | 1.161 | 1.516 |
| Logic-clock period at 1.0 GHz (ns) | 8.000 | 8.000 | 8.000 | 8.000 | 8.000 | 8.000 |
| CPU seconds printed |  | 113 | 113 | 113 | 112 | 118 |

| Figure | Limit or budget | ss_cold | ss_cold_high_supply | ff_hot_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|
| Commit |  | 55679d3 | 55679d3 | 55679d3 | 95ea58a | 95ea58a |
| Word errors against an ideal sampler, 15 cases | 0 | 0 | 0 | 0 | 0 | 0 |
| Tap input capacitance (fF) |  | 0.188 | 0.195 | 0.246 | 0.194 | 0.253 |
| CPU seconds of the bench and its runs, from /usr/bin/time |  | 174 | 179 | 186 | 178 | 182 |

The combiner works at every crossing. The narrowest merged pulse is 33.9 ps at ff_high_passives, against 32.8 ps at ff in the combiner guide, and the shortest low time between merged pulses 72.6 ps at ss_low_passives, against 70.7 ps at ss, so the fast and slow corners still set both. At every crossing every word and early bit of the detector equals the detector guide's table at tt, ss and ff.

### Interpolator and rail detector

Each run is `build/venv/bin/python benches/pi.py --corner NAME` or `build/venv/bin/python benches/rail_detect.py --corner NAME` (the CI form, without `--full`).

| Figure | Limit or budget | ss_cold | ss_cold_high_supply | ff_hot_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|
| Commit |  | 95ea58a | 95ea58a | 95ea58a | 95ea58a | 95ea58a |
| Monotonic over all 128 codes | 1 | 1 | 1 | 1 | 1 | 1 |
| INL (ps) | 3 (stretch row) | 6.70 | 4.41 | 2.50 | 2.55 | 3.52 |
| Worst code |  | 0 | 0 | 115 | 0 | 0 |
| Step, smallest, mean and largest (ps) |  | 5.36, 7.78, 11.99 | 5.96, 7.78, 11.41 | 6.01, 7.80, 9.37 | 6.05, 7.79, 10.61 | 5.86, 7.79, 10.81 |
| Band and control of the line |  | 0, 0.3507 V | 1, 0.3642 V | 10, 0.3453 V | 7, 0.3564 V | 3, 0.3905 V |
| CPU seconds printed |  | 153 | 154 | 179 | 166 | 192 |

| Figure | Limit or budget | ss_cold | ss_cold_high_supply | ff_hot_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|
| Commit |  | 907a34f | 907a34f | 907a34f | 907a34f | 907a34f |
| Window against the model's 0.2 V to vdd - 0.2 V (mV) | 25 | 10.5 | 10.5 | 10.4 | 10.1 | 9.9 |
| Thresholds (V) |  | 0.1895, 0.4745 | 0.2095, 0.5245 | 0.1904, 0.4754 | 0.1899, 0.4751 | 0.2096, 0.5251 |
| Held lines of 1.1 and 0.85 periods at both ends flagged | 4 | 4 | 4 | 4 | 4 | 4 |
| Lock points flagged | 0 | 0, of 3 | 0, of 2 | 0, of 3 | 0, of 3 | 0, of 4 |
| Smallest lock point margin inside the thresholds (mV) |  | 127.2 | 153.5 | 113.1 | 104.2 | 135.3 |
| Leakage from vctrl, 0 V to vdd (pA) | 50 | 2.34 | 2.43 | 7.55 | 6.90 | 2.75 |
| CPU seconds printed |  | 126 | 125 | 129 | 126 | 155 |

The interpolator is monotonic at every crossing. Its INL misses the stretch row's 3 ps at ss_cold (6.70 ps), ss_cold_high_supply (4.41 ps) and ff_high_passives (3.52 ps), with the worst code 0 at all three. The stretch row gates nothing, and it is open at ss already (row pi_inl_stretch of `signoff/pending`). Why code 0 is the worst at the cold crossings was not traced.

The rail detector bench's first run at ss_cold flagged three of the four held lines, where the row rail_held_flagged asks for four. The lock level of its map deck for the 1.1 line at 1.0 GHz was measured while the pump's replica amplifier still came up from `uic` (note on the rail detector map at ss_cold). The bench's map now starts four cycles later, and the table gives the runs after the fix, on commit 907a34f, at every crossing. The runs before the fix (commit 95ea58a) gave every printed figure of these runs but the CPU time at the other four crossings, and at ss_cold every figure but the held lines and the CPU time. Every rail detector row is met at every crossing, and the ten-cycle runs of the loop bench saw the detector high in no reference cycle.

### Failures met in this round

| Failure | Where | Cause | Fix | Note |
|---|---|---|---|---|
| Loop benches of two crossings overwrote each other's run folders | every crossing, first start | the loop bench's folder names carried no corner by hand | run folders under `build/runs/CORNER/` by hand (commit 55679d3), every loop bench run again | this note, section Running a bench at a crossing |
| Ten-cycle run at 0.75 GHz failed its fill check, `locked = 0` | ff_high_passives | the line still moved 0.201 ps over the two cycles before enable, limit 0.2 ps | the run repeats with two more fill launches (commit efbfdd4) | note on the ten-cycle fill at ff_high_passives |
| Three of four held lines flagged, row rail_held_flagged | ss_cold | the map's lock level was measured during the pump's start-up from `uic` | the map starts four cycles later (commit 907a34f) | note on the rail detector map at ss_cold |
| Pump bench stopped in its leakage sweep (earlier rounds) | ss_cold_high_supply | no DC solution at vctrl 0.27 V with 5 mV steps | leakage sweep in 1 mV steps (commit 6918246) | note on the pump leakage sweep at ss_cold_high_supply |
| Settling G 20.1 % under the transistors' steady decay at 0.75 GHz | ff_high_passives | the whole top decays faster than the settling top and the model, as at ff | not fixed, row settling_gain_ff_750 of `signoff/pending` | note on the settling gain at ss_cold |
| Interpolator INL over the stretch row's 3 ps | ss_cold, ss_cold_high_supply, ff_high_passives | worst at code 0, not traced | not fixed, the stretch row gates nothing, row pi_inl_stretch | note on the interpolator |
| Fall minus rise of a stage over the plan's 5 ps | ss_cold, band 15 | not traced, as at tt, ss and ff | not fixed, row fall_minus_rise_budget | band plan note |

## Earlier rounds

Two earlier rounds ran the block benches on older trees, the first before the four-times bias and the second with it, both on the stage before the pulse generator of gate loads and, for the line, in the line bench's former `--ends` form. The loop bench ran four times at ss_cold and twice at ff_hot_low_supply on the scaled stage. The third round replaces their tables, which this note held until commit be7dd61. In one line each:

- Line bench (`--ends` form, first and second rounds): every crossing covered 3.0 to 4.0 GHz with its lock points in the middle 60 % of the window, and the largest fall minus rise was 4.55 ps (first round, ff_high_passives) and 2.62 ps (second round). At ff_high_passives every transient stopped on its 2 ps step and ran at 1 ps, and the first mid-window sweeps lost edges and ran again with longer holds (note on the line time step at high passives).
- Phase detector bench (first and second rounds): every row met at every crossing, largest excursion 0.68 ps, longest retiming flop clock to enable 18.4 ps. The enable decks at ss_cold_high_supply and ff_high_passives stopped on their 3 ps step and ran at 1 ps.
- Pump bench (second round): every budget met at every crossing, the leakage sweep at ss_cold_high_supply by a hand copy of the bench with 1 mV steps (note on the pump leakage sweep at ss_cold_high_supply).
- Combiner and detector benches (first and second rounds): every crossing met, with the pulse generator of wire loads then in place (merged pulse 39.4 to 71.9 ps).
- Loop bench at ss_cold (commits a6453ad, 27a8449, 86eb74c and 0888441) and ff_hot_low_supply (c7f5011, 27a8449): locked at both ends in every run. At ss_cold the output period spread at lock read 2.9 to 3.19 ps at 0.75 GHz from a tail still 20 to 22 ps from lock, and the settling G at 1.0 GHz read 53 % above the transistors' steady decay on 86eb74c until the settling run's enable moved after the fill on 0888441 (note on the settling gain at ss_cold).
- Band 0 and band 15 alone, before the fixed load was set: ss_cold was 11 % slower than ss at band 0, which set the 0.4 fF cut of the fixed load.

## Open items

| Item | State | Proposed mend |
|---|---|---|
| Settling G at 0.75 GHz at ff_high_passives | 20.1 % under the transistors' steady decay (0.1281 against 0.1604) and 12.1 % under the model run, over the plan's 20 % | the smooth line's bias loads and the delay of the correction through the bias (note on the settling gain at ss_cold, section Left open) |
| Slow settling of the line at ff_high_passives | eight fill launches left 0.201 ps of movement, the bench now repeats such a run with ten | trace which bias node settles slowly with 15 % larger passives at ff and -40 °C |
| Output period spread at lock with the pump's kick | below 2 ps at the null at ss_cold, ss_cold_high_supply and ff_high_passives (0.86, 0.81 and 0.65 ps at 0.75 GHz), from the tap spacing bench with vctrl held by an ideal source | a ten-cycle run started within a few ps of lock at 0.75 GHz, where the loop bench's tail still stands 11 to 22 ps off |
| PFD enable decks at ss_cold_high_supply | each of the six stopped on its 3 ps step and ran again at 1 ps, in the second round and this one | not traced, the retry costs up to twice the CPU time of a deck |
| Interpolator INL at the cold crossings | 6.70 ps at ss_cold and 4.41 ps at ss_cold_high_supply, worst at code 0 | check whether code 0 carries a start-up of the bench's first deck |
| Fall minus rise delay of a stage at ss_cold | 5.24 ps in band 15, over the plan's 5 ps | as for tt, ss and ff (band plan note) |
| Operating point of the pump bench's decks | found by gmin stepping at every crossing and at tt, with singular matrix warnings in the ngspice logs, and at ss_cold_high_supply one point of the leakage sweep by ngspice's fallback transient operating point | none while the decks converge, watch the logs after a change of the pump or bias |
| Loop runs of the earlier rounds | the loop bench's run folders carried no corner until commit 55679d3, and whether two earlier loop runs by hand overlapped was not checked | none, this round replaces their figures |

This round closed the items of the earlier rounds on the pump bench at ss_cold_high_supply (the bench runs to its end), the spread at lock at ss_cold (0.86 ps at the null), the lock point at ff_hot_low_supply (place 0.418 at 0.75 GHz in the line bench, inside the middle 60 % by 0.22) and the line bench's time step at ff_high_passives (no transient of the short form stopped there).
