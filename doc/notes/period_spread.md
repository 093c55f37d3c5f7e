# Output period spread of the combiner path

## What was seen

With nominal devices at lock, the first loop's output period spread by 6.3 ps pk-pk at tt (1.0 GHz), 6.1 ps at 0.75 GHz and 7.8 ps at ss, on both edges of the divided clock. The plan budgets 1.5 ps of systematic spacing, and this note aims below 2 ps at every corner.

## Bench

You run the tap spacing bench from the project root.

```
build/venv/bin/python benches/spacing.py --corner tt            # both reference ends, or ss, ff, all
build/venv/bin/python benches/spacing.py --corner tt --end 750mhz --band 9 --first 0.35
build/venv/bin/python benches/spacing.py --corner tt --end 1000mhz --band 5 --vctrl 0.37629
```

The deck holds the delay line with its bias, every real tap load (detector, phase detector enabled, its dummies, combiner), the combiner's divider, the output buffer on its 20 fF spine and an equal buffer and spine on qb. The reference enters through 50 Ω with 20 ps edges, at 1.0 GHz with 40 % duty and at 0.75 GHz with 60 % duty, as in the loop bench. The devices are nominal and vctrl is held by an ideal source. The bench searches vctrl by secant steps until tap 8 lands within 0.3 ps of the next tap 0, which is the null of the phase detector. With `--vctrl` it runs once at the given point, and with `--first` it starts the search there. Each run starts from `uic`, waits at least 3.5 ns for the bias, and measures three reference cycles at a 1 ps step, which is 250 steps an output cycle at 4.0 GHz.

| Figure | Meaning |
|---|---|
| spacingK_CORNER_END_ps | tap K to tap K+1, and for K = 7 tap 7 to the next tap 0, mean of three cycles |
| spacing_pp_CORNER_END_ps | pk-pk of the eight spacings |
| comb_delayK_CORNER_END_ps | tap K edge to the merged pulse edge it makes |
| period_rise_pp, period_fall_pp, period_pp | pk-pk of the divided clock's period on rising edges, on falling edges, and on both |
| period_pp_predicted | the same figure computed from the spacings and the combiner delays |
| closing_error_CORNER_END_ps | next tap 0 minus tap 8, left over by the search |
| delay_drift_CORNER_END_ps | tap 0 to tap 8 delay of the last measured cycle minus that of the first, a check of settling |
| vbn_ripple, vbp_ripple | pk-pk of the bias nodes over one reference cycle |

A run costs 200 to 450 CPU seconds, and a corner with its search takes 10 to 30 minutes with its two reference ends side by side.

## What the figures showed

The first run held the eleven-stage line of the previous revision at the null at tt and 1.0 GHz (closing error 0.49 ps). Command: the bench above with `--corner tt --end 1000mhz --band 5 --vctrl 0.37629`, run on the previous `dl_line.sp` while the bench waited 3.0 ns for the bias.

| Tap K | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Spacing, ps | 123.76 | 124.28 | 125.47 | 124.49 | 124.84 | 126.55 | 126.35 | 124.27 |
| Combiner delay, ps | 39.83 | 39.72 | 39.89 | 39.81 | 39.93 | 39.87 | 40.01 | 39.88 |

The spacings spread by 2.79 ps and the combiner delays by only 0.29 ps. The divided clock's period spread by 5.05 ps, and the spacings and combiner delays predict 5.05 ps, so the divider and the output buffer add nothing. Both bias nodes rippled by 10 to 12 mV over each reference cycle.

Further runs at tt and 1.0 GHz then told the causes apart. The first four ran on an earlier band plan of the stage with vctrl at 0.35 V, where the line was 3 % long, so only the delays of stages 1 to 8 compare. They were made with the bench deck and one netlist line changed by hand for each row.

| Run | Stage delays 1 to 8, pk-pk |
|---|---|
| Eleven stages on the bias, as designed | 3.13 ps |
| vbn and vbp from ideal sources at their mean | 0.13 ps |
| Stages 0, 9 and 10 on ideal sources, stages 1 to 8 on the bias | 0.93 ps |
| Stages 0, 9 and 10 fed through 50 kΩ and 10 fF from the bias | 0.71 ps, but the line delay drifted 2.7 ps over the three measured cycles |
| Sixteen stages on the bias, dummies unloaded, line 4 % long | 0.41 ps |
| Sixteen stages, dummies loaded, the last with 4.3 fF of gates, at the null | 0.23 ps |

## Cause

Every switching stage kicks vbn and vbp through the gate capacitance of its starving devices. The line had eleven stages on the bias, stage 0, the eight timing stages and two dummies, which span 1.375 periods. The rising and falling edges under way at a moment were therefore two in some eighths of the cycle and one in others, so the bias ripple repeated once a period and not once a stage. Stages that ran while stage 0 or a dummy also switched took a different delay. The combiner, the divider, the output buffer and the tap loads were not the cause.

## Fix

The line now has sixteen stages on the bias, stage 0, the eight timing stages and seven dummies, which span two periods at lock. Two rising and two falling edges are then under way at every moment, and the ripple repeats once a stage. Each dummy output carries the tap load as a capacitor (1 fF wire times wfac and 1.8 fF of gates), so each dummy takes one stage delay. Stage 0 is 8 to 10 ps faster than a timing stage at tt because its input edge is sharp, so the last dummy carries 7 fF of gates in place of 1.8 fF and makes up the difference. With unloaded dummies the sixteen stages spread the output period by 1.79 ps at 1.0 GHz and 2.20 ps at 0.75 GHz at tt, which is why the loads matter.

A resistor from the bias to stages 0, 9 and 10 also cut the spread, but it slowed the settling of the bias, so it was not taken. The fix lies in `circuits/dl_line.sp` only. The stage, the bias and the tap loads are unchanged.

## Results after the fix

Nominal devices, vctrl held at the null, figures in ps.

| Corner | Reference | Band | vctrl, V | Spacing pk-pk | Combiner delay pk-pk | Period pk-pk, rising / falling / both | Closing error | Delay drift |
|---|---|---|---|---|---|---|---|---|
| tt | 1.0 GHz | 5 | 0.376 | 0.20 | 0.16 | 0.23 / 0.26 / 0.26 | 0.00 | 0.05 |
| tt | 0.75 GHz | 9 | 0.350 | 0.34 | 0.17 | 0.41 / 0.55 / 0.55 | -0.08 | 0.27 |
| ss | 1.0 GHz | 0 | 0.291 | 0.44 | 0.17 | 0.50 / 0.51 / 0.51 | 0.01 | -0.17 |
| ss | 0.75 GHz | 4 | 0.299 | 0.47 | 0.22 | 0.49 / 0.49 / 0.49 | 0.06 | 0.29 |
| ff | 1.0 GHz | 10 | 0.389 | 0.35 | 0.16 | 0.77 / 0.29 / 0.77 | -0.02 | -0.32 |
| ff | 0.75 GHz | 15 | 0.366 | 0.25 | 0.14 | 0.72 / 0.53 / 0.72 | 0.01 | 0.29 |

Before the fix the same bench gave 5.05 ps at tt and 1.0 GHz. Every figure after the fix lies below 2 ps, and the largest is 0.77 ps at ff and 1.0 GHz.

| Rows | Command |
|---|---|
| tt, 1.0 GHz | `build/venv/bin/python benches/spacing.py --corner tt --end 1000mhz --band 5 --first 0.37629` |
| tt, 0.75 GHz | `build/venv/bin/python benches/spacing.py --corner tt --end 750mhz --band 9 --first 0.3501` |
| ss and ff, 1.0 GHz | `build/venv/bin/python benches/spacing.py --corner ss` and `--corner ff`, with 2.5 ns of settling |
| ss, 0.75 GHz | `build/venv/bin/python benches/spacing.py --corner ss --end 750mhz --band 4 --first 0.29842` |
| ff, 0.75 GHz | `build/venv/bin/python benches/spacing.py --corner ff --end 750mhz --band 15 --first 0.36559` |

The ss and ff rows at 1.0 GHz ran while the bench waited 2.5 ns for the bias. At 0.75 GHz that wait left the line delay moving by 4.1 ps (ss) and 4.7 ps (ff) across the three measured cycles, which read as a period spread of 6.1 and 7.7 ps. Those two ends were run again with the present wait of 3.5 ns or more, and the rows above come from the second runs. A search given `--first` starts from the control that an earlier search found, which only saves runs.

## Costs of the fix

The five added stages add 160 transistors to every deck that holds the line, about 16 % more CPU time in the whole loop. Sixteen switching stages in place of eleven draw about 45 % more line current by count, which was not measured, and load vbn and vbp with 45 % more gate. From a `uic` start the line took about 4.4 ns to settle within 0.3 ps at ss and 0.75 GHz, where the eleven-stage line at tt had settled within 0.03 ps after 3.2 ns. The settling after a control step was not measured.

## Limits

The bench holds vctrl with an ideal source, so it leaves out the charge pump's kick on vctrl once a cycle, which the loop bench includes. Mismatch is not drawn here. The wire loads at ss with wfac of 2 were not run.
