# Two-run loop form

## Design

The loop bench (`benches/dll.py loop`) checks lock at each corner with the specification's two runs in
place of the whole transistor loop, which costs more than 30 CPU minutes a corner. Both runs are made at
each reference end, 1.0 GHz with 40 % duty and 0.75 GHz with 60 % duty. You run the whole transistor
loop at typical with `benches/dll.py whole` (`make sim`).

| Step | Circuit | What it gives |
|---|---|---|
| Line fit | The model bench's short line at the quarter, middle and three quarters of the window, then the smooth line in the settling top | Band nearest one period at mid-window, the control where the short line spans one period, the smooth line's parameters, its fit error and its delay gain at lock |
| Settling run | Smooth behavioural line and divide-by-eight, combiner, output buffers and tap dummies as their tap loads, PFD, pump, bias and detector on transistors | locked (settling part), spe_ps, bandwidth_mhz |
| Ten-cycle run, one an end | Whole top on transistors, the control held for a short line 3 % short at 1.0 GHz and 3 % long at 0.75 GHz until pd_en rises | locked (transistor part), the short line's error, G of the transistor loop, tap spacings, combiner delays, output period spread, power_mw |

The smooth line has two inverting halves a stage. Each half is a B source current into a node
capacitance. The pull-down current is exp of a quadratic in vbn, and the pull-up current exp of a
quadratic in vdd_line - vbp, fitted through the three points of the short line. A tanh of the input
chooses the direction, and a tanh of the node's distance to its rail ends the swing, so no source
switches within a time step. The current scale and the mid-node capacitance are then set from one or two
runs of the smooth line in the settling top, so that the line delay matches the short line and the tap 4
rise time matches the short line's tap 1, whose taps carry the same loads. The fit error must stay within
2 % over the three controls.

The short line is the model bench's own line measurement. Stage 0 takes the reference, stage 1 is
measured, and stages 2 and 3 are its loads, with the real tap loads. Every band runs at mid-window and the
bands the search can keep at every control point, in one transient a control. Its delay is eight times that of stage 1.
The loop bench takes from it the delay, the tap 1 rise time and the mean vbn and vbp of each point. The
band of each end is the measured band whose delay at mid-window is nearest one period. The whole top's
line runs of earlier versions of the bench, about 700 CPU s a corner, are gone. The short line stands for
the whole top only where it is within 2 % of the whole top's line delay, which each ten-cycle run
measures before pd_en rises. Where it is further off, the end fails.

The bench prints two checks of the smooth line. The fit error is the largest delay error over the three
swept controls. The slope error compares the delay gain of the smooth line at its own lock with that of
the short line at its lock, each from a quadratic in log delay through its three points. G of the
settling run against G of the ten-cycle run is the check of the whole settling loop at lock.

The settling run starts 1 % of a period short at 1.0 GHz and 2 % long at 0.75 GHz, so that both ends
start their decay from about 16 ps after the first pairing (cost note, third round). Its reference stays
low for 1.5 ns and eight launches fill the line before pd_en rises, because the
pump's replica amplifier settles from the uic start more slowly than the bias. Enabled after the third
launch, the unsettled pump raised the settling G at ss_cold from 0.069 to 0.0975 (note on the settling
gain at ss_cold). Its length comes from
the model's G at the lock point. It is the number of cycles for the decay from the starting offset to
0.4 ps, times a margin of 1.1, plus the 20-cycle lock window and four cycles, at most 160. The run halts
every two cycles from three fifths of that length on, the bench judges the settling criterion on the
waves so far at each halt, and the run ends at the first halt where it is met (cost note, fourth round).
Its static phase error is the asymptote of its decay (section Static phase error at its asymptote).
Where it does not settle at its full length, it runs once
more, with its length taken the same way from the slower of its own G and the G of the ten-cycle run,
and from its fitted amplitude. G of a run is fitted from its largest
phase error after the first pairing, because the first pairing carries a start-up step (see the note on
the slow-corner settling run). The whole transistor loop (`make sim`) runs 55 cycles, and where it has not
locked, once more with its length set the same way from its own decay, at most 160 cycles. A loop with
G of 0.06 from a 25 ps start then runs about 100 cycles.

Each end has one ten-cycle run, started short at 1.0 GHz and long at 0.75 GHz, the plan's one run a
reference end. The run holds the control where the short line spans 0.97 or 1.03 of a period, through
10 Ω from a source that the bench releases along a raised cosine over 200 ps as pd_en rises. The whole
top's line ran 0.5 to 1.3 % longer than the short line at tt and ss, and a start planned 2 % short began
only 7 ps short at ss, from which G and the static phase error of one series could not be told apart
(G 0.039 against 0.052 of the model). The planned 3 % keeps the measured start near 2 % or more on
either side. The bias and pump start at their own operating point, the bias is held there until launch
1.5 at 1.0 GHz and 2.5 at 0.75 GHz, the reference stays low for 0.3 ns, then seven launches fill the line,
and pd_en rises a quarter period after launch 6 leaves tap 0. The PFD retimes the enable on tap 4. The
line must move by less than 0.2 ps over the two cycles before pd_en rises (see the note on the start of the ten-cycle runs). The phase error
before pd_en rises is the measured start offset e_0, which differs from the planned 3 % by the short
line's error. G and the static phase error of the transistor loop come from one fit to the ten pairings
after enable, anchored at e_0, in which each correction reaches the next launch in part and the later
launches in a falling tail (see the note on the fit of one ten-cycle run). The first pairing's launch left tap 0
before the PFD was released, so it carries no correction.

## Model comparison

The row `model_agreement` (`model_error_pct`) compares like with like. After each ten-cycle run the bench
runs the phase-domain model's own cycle equations (`Plant`) with the corner's measured parameters, in the
same band at the same reference frequency and duty. The model's control starts where its line gives the
start offset that the transistor run measured before pd_en rose. Seven launches pass with the PFD off, and
pd_en rises before the eighth, which releases the PFD at its tap 4 edge, as in the transistor run. Both
sides give a steady decay G = 1 - r, where r is the ratio by which the phase errors e_n fall a cycle from
pairing 1 on toward a static phase error e_s, from a least-squares line through log |e_n - e_s| over the
same ten pairings. Pairing 0 carries no correction. The transistor side takes e_s from the settling run,
which holds the same PFD, pump and bias on transistors (the row `static_phase_error`, the asymptote of
its decay). The model side
takes its own, the error it reaches after 800 more cycles. The row is the larger of
|G_model_run - G_steady| / G_steady over the two ends, with its limit of 20 %. The model's line takes each
pump correction through the bias shares that the model bench measures (section Delay of the correction
through the bias). The bench prints `gain_model_run_END`, the model's start
control and static phase error, and the model run's errors beside the row.

Before this form the row compared the model's G at the lock point with the steady transistor decay. The
run does not sit at the lock point. It holds its control 11 to 22 mV from lock before pd_en rises and
moves toward lock over its ten cycles, where the model's G differs by 5 to 8 %, so the model's run from the
same start takes that part in.

The fit of one series reads G, the first share, the tail and its own e_s together from ten errors, and its
G moved with the reference frequency while the loop did not (the run at 0.87 GHz below). A correction that
reaches the next launch only in part, with the rest on later launches, makes the loop's steady decay
faster than the fit's G, because the later part acts on the larger error of an earlier cycle. For the
shares and tails fitted so far (0.48 to 0.58 and 0.02 to 0.14) the largest root of the lagged decay lies
3 to 19 % above the fitted G. The bench prints the fit's G, share, tail and static phase error beside the
row and does not judge them, and prints `gain_steady_END`, `decay_ratio_END` and `gain_model_held_END`,
the model's G at the control that the ten-cycle run holds before enable, and logs the smallest and largest
ratio of successive errors.

A first form took r from the corrections e_n+1 - e_n from pairing 2 on, which hold no static phase error.
In the run at 0.87 GHz below it read G 0.0889 and 15.1 %, where the errors fell by a steady 0.900 to
0.908 a cycle. The corrections fell by 0.900 to 0.934 a cycle, noisier than the errors and slower on the
whole. That fits a G that grows as the control moves toward lock, since the errors fell by 0.909 a cycle
at first and 0.902 at the end, and each correction is G times its error. The row therefore takes the
errors.
`tests/test_loop_runs.py` checks the model's run on a line with a flat G from starts of either sign, its
static phase error from a pump mismatch, the worst end in both orders, and a garbled start or a model that
does not settle, which give no figure. It checks the steady decay against known decays, the largest root of lagged decays
within 2 %, the 0.87 GHz run and the ss series of the fit note, half and double G, the static phase error
it is measured against, and garbled input.

## Static phase error at its asymptote

The settling run ends at the first halt where its phase error moved by less than 0.5 ps over the last
20 reference cycles. The mean of those 20 errors, the row's figure before, still holds part of the
decay. In the CI run at commit 273b7bb it read 1.066 ps at ss, where runs of the full planned length had
read 0.719 to 0.727 ps, and 0.271 ps at 0.87 GHz against 0.188 and 0.190 ps. The runs of the planned
length, about 99 cycles at ss, still held part of the decay as well. At 1.0 GHz the errors of the full
run at ss below average 0.707 ps over pairings 80 to 99 and 0.504 ps over the last 20 of 160. The row
`static_phase_error` now reads the error that the decay settles to, the constant c of a fit of
e_n = c + a r^n to the settling run's errors (`decay_asymptote` in `benches/dll.py`, with
`measure.settling`). The bench prints the window mean beside it.

| Printed figure | What it is |
|---|---|
| `spe_ps` | The row, the larger magnitude of the asymptotes of both ends |
| `spe_settling_END_ps` | Asymptote of the end's settling run |
| `spe_window_END_ps`, `spe_window_ps` | Mean of the last 20 errors of the end, and its larger magnitude over both ends |
| `spe_fit_first_END` | Pairing after enable where the fit of the asymptote begins |
| `settling_cycles_early_END`, `spe_early_END_ps`, `spe_window_early_END_ps` | Full runs by hand only. The cycle of the first halt where a run halted as under signoff ends, and both forms there |

A fit that fails, a series too short or with an error that is not a number, or a constant that is not
finite leaves the end without a static phase error. The end then has not settled, so `locked` is 0, the
bench prints no `spe_ps`, and the steady decay of the ten-cycle run, which is measured toward the
asymptote, gives no `model_error_pct`. The window mean never stands in for the asymptote. `make sim`
(`benches/dll.py whole`) gives the same asymptote with the window mean beside it, and has run with it once,
at commit 73381fa (subsection Both forms in CI).

### Where the fit begins

G of the settling run still comes from the fit over the whole decay from its largest error after the
first pairing (`decay_fit`), because it sets the bandwidth and the run lengths. The asymptote comes from
a second fit of the same form that begins at the first pairing after the largest error whose distance
from the mean of the last 20 errors has fallen to a quarter of the largest distance. The ratio of the
decay moves as the control moves toward lock, and the first cycles carry the part of each correction
that reaches the later launches. One ratio fitted over the whole decay is set by its large early errors,
and its constant takes up the difference in the tail. The table gives c of each start of the fit on the
errors up to the first settled halt of the full runs below, against the window mean of the same run at
160 cycles, which moved by at most 0.013 ps. These figures were worked out from the errors that the runs
logged, with `decay_asymptote` and `measure.settling`.

| Fit begins at | ss 1.0 GHz | ss 0.75 GHz | tt 1.0 GHz | tt 0.75 GHz |
|---|---|---|---|---|
| Largest error after the first pairing (the fit of G) | 0.584 ps | 0.051 ps | 0.020 ps | -0.247 ps |
| Half the largest distance | 0.533 ps | 0.131 ps | -0.052 ps | -0.179 ps |
| A quarter, the bench's choice | 0.531 ps | 0.170 ps | -0.099 ps | -0.107 ps |
| An eighth | 0.518 ps | 0.189 ps | -0.102 ps | -0.092 ps |
| Window mean of the last 20 errors at the halt | 1.066 ps | -0.162 ps | 0.207 ps | -0.300 ps |
| Window mean of the last 20 errors at 160 cycles | 0.504 ps | 0.196 ps | -0.003 ps | -0.123 ps |

The fit over the whole decay lies up to 0.145 ps from the settled error, and the later starts lie within
0.1 ps at every end. Half leaves 0.065 ps at ss and 0.75 GHz. A quarter and an eighth differ by at most
0.019 ps, and a quarter keeps more of the decay in the fit. The quarter was chosen before these runs. At
tt and 1.0 GHz the later starts lie 0.05 to 0.1 ps off, because the ratio of the decay falls from 0.92 a
cycle at pairing 25 to 0.88 at pairing 60 and 0.85 at pairing 70, after the halt at 59, which no fit of
the errors before the halt can follow. The tests in `tests/test_static_phase_error.py` hold decays whose
G moves by 8 to 9 %, where the fit over the whole decay misses c by more than twice the later fit.

### Both forms on full settling runs

A full settling run does not halt. It runs 160 cycles, the bench's longest, and the bench also judges
its waves at the halts of the run that signoff would make, so the early-ending figures come from the same
waves. The runs below are `build/venv/bin/python benches/dll.py loop --corner CORNER --full-settling`
(ss on commit d015a9e, tt on b3581f2) and `signoff sim signoff/dll.toml loop --corner CORNER` (ss on
d015a9e, tt on 7723ed9), with the schematic netlists (1405 transistors in the top, 361 in the settling
run). The bench code of the three commits differs only in how `spe_ps` is printed. The option
`--full-settling` is refused under signoff and outside `loop`.

| Figure | ss 1.0 GHz | ss 0.75 GHz | tt 1.0 GHz | tt 0.75 GHz |
|---|---|---|---|---|
| Window mean of the last 20 errors, full run of 160 cycles | 0.504 ps | 0.196 ps | -0.003 ps | -0.123 ps |
| Asymptote, full run | 0.494 ps | 0.194 ps | -0.014 ps | -0.121 ps |
| Movement over the last 20 cycles, full run | 0.013 ps | 0.002 ps | 0.000 ps | 0.000 ps |
| Cycle and asymptote at the full run's first settled halt | 78, 0.531 ps | 74, 0.170 ps | 59, -0.099 ps | 50, -0.107 ps |
| Window mean at that halt | 1.066 ps | -0.162 ps | 0.207 ps | -0.300 ps |
| Cycles and asymptote of the signoff run (`spe_settling_END_ps`) | 78, 0.531 ps | 74, 0.170 ps | 59, -0.099 ps | 50, -0.107 ps |
| Window mean of the signoff run (`spe_window_END_ps`) | 1.066 ps | -0.162 ps | 0.207 ps | -0.300 ps |
| Asymptote at the halt against the full run's window mean | 0.027 ps | 0.026 ps | 0.096 ps | 0.016 ps |
| Window mean at the halt against the full run's window mean | 0.562 ps | 0.358 ps | 0.210 ps | 0.177 ps |

| Row or figure | ss, signoff run | ss, full run | tt, signoff run | tt, full run |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| spe_ps (asymptote) | 0.531 | 0.494 | 0.107 | 0.121 |
| spe_window_ps | 1.066 | 0.504 | 0.300 | 0.123 |
| bandwidth_mhz | 8.349 | 8.206 | 15.027 | 14.628 |
| model_error_pct | 5.59 | 5.52 | 8.71 | 8.77 |
| rail_flagged_cycles | 0 | 0 | 0 | 0 |
| CPU of the bench | 994.9 s | 1418.5 s | 1161.6 s | 1597.3 s |

At ss both forms agree within 0.027 ps at both ends, inside the 0.1 ps that finding 41 of the design
review asks for, where the window mean at the halt lay 0.36 to 0.56 ps off. At tt the 1.0 GHz end agrees within 0.096 ps, for the reason
given above. The signoff runs halted at the same cycles as the full runs judged, with the same figures.
The signoff run at ss ran once more on commit 46fdff2, which holds the final bench code, and printed
the same figures in 1001.9 CPU s.
model_error_pct moved from 6.45 % at ss and 9.41 % at tt in the CI run at 273b7bb to 5.59 and 8.71 %,
because the steady decay of each ten-cycle run is now measured toward the asymptote. The figures of this
form at ff and ss_wire are those of the CI run at commit 73381fa in the subsection Both forms in CI below.
The loop bench has not run with this form at the crossings.

### Both forms in CI

The CI run at commit 73381fa (`.ci/run`, schematic netlists) is the first with the asymptote, the bias
shares and the later enable of the settling run (note on the settling gain at ss_cold) together. Its loop
benches ran under signoff, with `signoff/dll.toml` at tt, ss and ff and `signoff/dll_wire.toml` at
ss_wire, so their settling runs halted as under signoff, with no full runs.

| Figure, CI run at 73381fa | tt | ss | ff | ss_wire |
|---|---|---|---|---|
| Row `static_phase_error`, spe_ps (asymptote) | 0.108 ps | 0.531 ps | 0.143 ps | 0.507 ps |
| Window mean, spe_window_ps | 0.301 ps | 1.054 ps | 0.286 ps | 1.040 ps |
| Row before, the window mean (CI run at 273b7bb) | 0.300 ps | 1.066 ps | 0.286 ps | 1.05 ps |
| 1.0 GHz: asymptote, window mean | -0.099, 0.206 ps | 0.531, 1.054 ps | 0.143, 0.286 ps | 0.507, 1.040 ps |
| 0.75 GHz: asymptote, window mean | -0.108, -0.301 ps | 0.170, -0.162 ps | 0.106, -0.005 ps | 0.128, -0.216 ps |
| Settling cycles, 1.0 and 0.75 GHz | 59 and 50 | 80 and 74 | 42 and 34 | 82 and 75 |

On the full runs at ss recorded above, both forms agree within 0.1 ps (0.494 against 0.504 ps at 1.0 GHz
and 0.194 against 0.196 ps at 0.75 GHz), and the asymptote at the first settled halt lies within 0.027 ps
of the full run's window mean. That is the check of finding 41 of the design review, to which the plan's
section Two-run loop form points. The CI run gives the same asymptotes at tt and ss as the signoff runs
above within 0.001 ps. At ss and 1.0 GHz it halted at cycle 80 in place of 78, with the later enable,
and its window mean read 1.054 in place of 1.066 ps. The forms were not checked on a full run at ff or
ss_wire. At ss_wire the asymptote lies 0.53 and 0.34 ps from the window mean at 1.0 and 0.75 GHz, as at ss
(0.52 and 0.33 ps), and at ff 0.14 and 0.11 ps from it.

`make sim` ran at commit 73381fa beside the CI run (the whole transistor loop at tt, 3735.3 CPU s). It
locked at both ends. At 1.0 GHz the first run of 55 cycles had not locked, and the second, of 74 cycles
from the first run's decay, gave an asymptote of -0.082 ps and a window mean of 0.007 ps. At 0.75 GHz the
first run of 55 cycles gave -0.179 and -0.223 ps. It printed spe_ps 0.179.

## Results of the model-run comparison

These figures come from `signoff sim signoff/dll.toml loop --corner CORNER` (tt on commit c42da9c, ff on
827f052, ss on 08083cc) and `signoff sim signoff/dll_wire.toml loop --corner ss_wire` (on 08083cc), with
the schematic netlists (1405 transistors in the top, 361 in the settling run). The bench code of the three
commits is the same. The model side comes from the phase-domain model with the parameters that the model
bench measured in the same run. The steady-decay figures of the section below stand beside them.

| Figure | tt | ss | ff | ss_wire |
|---|---|---|---|---|
| Row `lock` (and `lock_tt`) | 1 (1) | 1 (1) | 1 (1) | 1 |
| Row `static_phase_error`, spe_ps | 0.154 | 0.727 | 0.166 | 0.712 |
| Row `bandwidth_loop`, bandwidth_mhz | 14.937 | 8.241 | 25.594 | 8.092 |
| Row `model_agreement`, model run against steady decay | 8.88 | 5.91 | 15.93 | 7.23 |
| Row `model_agreement` of the steady-decay form below | 13.79 | 12.81 | 19.09 | 12.61 |
| Row `power`, power_mw | 2.6147 | 2.0126 | 3.3789 | 2.0495, no row |
| Row `rail_flagged_cycles` | 0 | 0 | 0 | 0 |
| 1.0 GHz: start offset, model start control, control at lock | +19.26 ps, 0.3671 V, 0.3575 V | +22.30 ps, 0.3578 V, 0.3416 V | +14.19 ps, 0.3738 V, 0.3673 V | +22.05 ps, 0.3656 V, 0.3501 V |
| 1.0 GHz: steady G of the model run, its ratios of successive errors | 0.0879, 0.912 to 0.913 | 0.0464, 0.953 to 0.954 | 0.1540, 0.846 | 0.0462, 0.953 to 0.954 |
| 1.0 GHz: steady G of the transistor run, its ratios | 0.0873, 0.911 to 0.919 | 0.0459, 0.953 to 0.958 | 0.1567, 0.839 to 0.854 | 0.0451, 0.953 to 0.959 |
| 1.0 GHz: error of the model run | 0.6 % | 1.1 % | 1.7 % | 2.4 % |
| 1.0 GHz: G of the model at lock, at the held control | 0.0888, 0.0844 | 0.0477, 0.0444 | 0.1547, 0.1499 | 0.0475, 0.0438 |
| 1.0 GHz: fit's G, first share, tail | 0.0839, 0.50, 0.11 | 0.0441, 0.46, 0.12 | 0.1504, 0.53, 0.10 | 0.0443, 0.48, 0.16 |
| 0.75 GHz: start offset, model start control, control at lock | -49.92 ps, 0.3190 V, 0.3384 V | -50.59 ps, 0.3156 V, 0.3422 V | -49.35 ps, 0.3347 V, 0.3522 V | -51.84 ps, 0.3210 V, 0.3500 V |
| 0.75 GHz: steady G of the model run, its ratios | 0.1344, 0.863 to 0.868 | 0.0721, 0.926 to 0.929 | 0.2288, 0.767 to 0.774 | 0.0704, 0.928 to 0.931 |
| 0.75 GHz: steady G of the transistor run, its ratios | 0.1475, 0.851 to 0.859 | 0.0767, 0.923 to 0.925 | 0.2721, 0.719 to 0.754 | 0.0759, 0.923 to 0.926 |
| 0.75 GHz: error of the model run | 8.9 % | 6.0 % | 15.9 % | 7.2 % |
| 0.75 GHz: G of the model at lock, at the held control | 0.1272, 0.1355 | 0.0669, 0.0724 | 0.2203, 0.2318 | 0.0663, 0.0708 |
| 0.75 GHz: fit's G, first share, tail | 0.1402, 0.56, 0.05 | 0.0759, 0.56, 0.02 | 0.2386, 0.56, 0.07 | 0.0765, 0.57, 0.04 |
| Static phase error of the model run, 1.0 and 0.75 GHz | 0.002, 0.012 ps | 0.000, -0.000 ps | 0.005, 0.009 ps | -0.011, -0.011 ps |
| CPU of the bench | 1350.1 s | 1017.9 s | 1685.7 s | 1249.1 s |

Every row of the loop bench is met at all four corners, and the rail detector flagged none of the 18
reference cycles of each ten-cycle run. The model run's start control differs from the control that the
transistor run holds, because it gives the start offset that the whole top measured, and the whole top's
line runs 0.7 to 1.6 % longer than the short line. At 1.0 GHz the model run lies within 0.6 to 2.4 % of
the transistor decay. At 0.75 GHz it lies 6.0 to 15.9 % under it and still sets the row at every corner,
with 4.1 % of the limit left at ff. The model run takes in the movement of the control toward lock, which
the model's G at lock missed. What is left at 0.75 GHz grows with G (6.0 % at ss, 8.9 % at tt and 15.9 %
at ff). The delay of the correction through the bias, which the model does not hold, may account for
it, but no run measured that delay apart.

## Delay of the correction through the bias

The model bench measures at each corner how a change of the control reaches the line (see the model guide,
section Block benches). On the short line at the 0.75 GHz lock point, with all sixteen stages of the line
on vbn and vbp and the loop capacitance on vctrl, a charge step of 10 mV goes in 1.5 stage delays before a
tap 0 edge, and one back down 5.5 stage delays before a later one. Stage 1 then sees the delays after the
pump that stages 1 to 4 and 5 to 8 of the line see, and the mean of the two steps gives the share of the
final change that each launch from the pump's own on sees. The model's line takes every change of the
control through these shares, and the model run from the ten-cycle start holds them, as do the lock time,
the ends run, the loop response of the random jitter and the model's bandwidth.

The shares come from `signoff sim signoff/dll.toml model --corner C` at tt, ss and ff and `signoff sim
signoff/dll_wire.toml model --corner ss_wire` on commit b67e63f, on the schematic netlists. The loop bench
measures them again in the same way and gave the same figures.

| Launch after the pump pulse | tt | ss | ff | ss_wire |
|---|---|---|---|---|
| 1, the pulse's own | 0.696 | 0.692 | 0.685 | 0.693 |
| 2 | 0.938 | 0.941 | 0.930 | 0.942 |
| 3 | 0.994 | 0.994 | 0.992 | 0.995 |
| 4 | 1.006 | 1.006 | 1.008 | 1.005 |
| Stage 1's shares for the step 1.5 stage delays ahead | 0.566, 0.917, 0.992, 1.008 | 0.556, 0.922, 0.992, 1.008 | 0.553, 0.904, 0.989, 1.011 | 0.557, 0.926, 0.992, 1.008 |
| Stage 1's shares for the step 5.5 stage delays ahead | 0.827, 0.958, 0.997, 1.003 | 0.828, 0.960, 0.997, 1.003 | 0.816, 0.955, 0.995, 1.005 | 0.828, 0.959, 0.997, 1.003 |

The figures after come from `SPICE_SLOT_FOLDER=/work/slots signoff sim signoff/dll.toml loop --corner C` at
tt, ss and ff and `signoff sim signoff/dll_wire.toml loop --corner ss_wire` on commit b67e63f, with the
schematic netlists. The model side is the phase-domain model with the parameters that the bench measured
in the same run. The row before is that of the CI run at commit 273b7bb. The model runs before come from
`scripts/bias_share_replay.py`, which read the same run's decks again and ran the model's run with the shares
set to (1.0), as the model ran before. Its errors, worked out from the four-digit G, give the CI rows to
within 0.1 %. The transistor runs do not depend on the shares.

| Figure | tt | ss | ff | ss_wire |
|---|---|---|---|---|
| Row `model_agreement` before (CI at 273b7bb) | 9.41 % | 6.45 % | 16.61 % | 7.77 % |
| Row `model_agreement` with the shares | 4.35 % | 3.97 % | 5.87 % | 5.37 % |
| 1.0 GHz: steady G of the transistor run | 0.0880 | 0.0468 | 0.1595 | 0.0460 |
| 1.0 GHz: steady G of the model run before, with the shares | 0.0879, 0.0906 | 0.0464, 0.0470 | 0.1540, 0.1648 | 0.0462, 0.0468 |
| 1.0 GHz: error before, with the shares | 0.1 %, 2.9 % | 0.9 %, 0.4 % | 3.4 %, 3.3 % | 0.4 %, 1.6 % |
| 0.75 GHz: steady G of the transistor run | 0.1484 | 0.0771 | 0.2743 | 0.0763 |
| 0.75 GHz: steady G of the model run before, with the shares | 0.1344, 0.1419 | 0.0721, 0.0740 | 0.2288, 0.2582 | 0.0704, 0.0722 |
| 0.75 GHz: error before, with the shares | 9.4 %, 4.4 % | 6.5 %, 4.0 % | 16.6 %, 5.9 % | 7.7 %, 5.4 % |
| Other rows with the shares: lock, spe_ps, bandwidth_mhz, power_mw | 1, 0.300, 15.027, 2.6147 | 1, 1.066, 8.349, 2.0126 | 1, 0.286, 26.044, 3.3789 | 1, 1.053, 8.295, no row |
| Rail detector flags in the ten-cycle runs | 0 | 0 | 0 | 0 |
| CPU s of the bench, of the model's blocks in it | 1093.8, 106.8 | 1059.0, 102.3 | 1431.8, 134.0 | 972.0, 115.8 |

Every row of the loop bench is met at all four corners. With the shares the 0.75 GHz end still sets the row
at every corner in these runs, and the model now lies 4.0 to 5.9 % under the transistors there, against
6.5 to 16.6 % before. The shares took 10.7 points off at ff, where G is largest, and 2.4 to 5.1 points at the other
corners. At 1.0 GHz the model now lies 0.4 to 3.3 % above the transistors. The model applies the shares
measured at 0.75 GHz at 1.0 GHz too, where a launch leaves after a shorter period. What is left at 0.75
GHz (4 to 6 %) was not traced. The model's settling run length still comes from G, which with the shares
is the smaller figure, so no settling run is shorter for them.

### Shares in CI

The CI run at commit 73381fa (`.ci/run`, schematic netlists) measured the shares with the model bench
and ran the loop bench at every corner, with the asymptote of the settling decay as the static phase
error. The row before is that of the CI run at commit 273b7bb, without the shares. The error of each end
is |G_model_run - G_steady| / G_steady worked out from the four-digit G that the run printed, so it
differs from the row by up to 0.11 points.

| Figure, CI run at 73381fa | tt | ss | ff | ss_wire |
|---|---|---|---|---|
| bias_share_1 to bias_share_4 | 0.696, 0.938, 0.994, 1.006 | 0.692, 0.941, 0.994, 1.006 | 0.685, 0.930, 0.992, 1.008 | 0.693, 0.942, 0.995, 1.005 |
| Row `model_agreement` before (CI at 273b7bb) | 9.41 % | 6.45 % | 16.61 % | 7.77 % |
| Row `model_agreement` with the shares (CI at 73381fa) | 5.36 % | 3.48 % | 5.53 % | 4.82 % |
| 1.0 GHz: G of the settling run, steady G of the model run, steady G of the transistor run | 0.0870, 0.0906, 0.0860 | 0.0468, 0.0470, 0.0454 | 0.1616, 0.1648, 0.1562 | 0.0463, 0.0468, 0.0446 |
| 1.0 GHz: error of the model run | 5.35 % above | 3.52 % above | 5.51 % above | 4.93 % above |
| 0.75 GHz: G of the settling run, steady G of the model run, steady G of the transistor run | 0.1260, 0.1419, 0.1473 | 0.0700, 0.0740, 0.0764 | 0.2182, 0.2582, 0.2718 | 0.0695, 0.0722, 0.0756 |
| 0.75 GHz: error of the model run | 3.67 % under | 3.14 % under | 5.00 % under | 4.50 % under |
| End that sets the row | 1.0 GHz | 1.0 GHz | 1.0 GHz | 1.0 GHz |

The shares and the model run's steady G are those of the runs by hand on b67e63f above at every end. The
transistors' steady G lies 0.7 to 3.0 % under that of those runs, because it is now measured toward the
asymptote of the settling run, where the runs on b67e63f measured it toward the window mean. The ten-cycle
runs themselves do not depend on the shares or on the settling run's enable. So in CI the 1.0 GHz end sets
the row at every corner, where the model run lies 3.5 to 5.5 % above the transistors, and at 0.75 GHz it
lies 3.1 to 5.0 % under them. The row reads 3.48 to 5.53 % against 6.45 to 16.61 % before, and ff leaves
14.47 points of the 20 % limit.

## Results of the steady-decay comparison

These figures come from `signoff sim signoff/dll.toml loop --corner CORNER` (tt on commit efc386d, ss and
ff on 3023667) and `signoff sim signoff/dll_wire.toml loop --corner ss_wire` (on 3023667), with the
schematic netlists (1384 transistors in the top, 340 in the settling run). The bench code of the two
commits is the same. The CI run at commit beb559d read model_error_pct from the fit's G.

| Figure | tt | ss | ff | ss_wire |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| spe_ps | 0.155 | 0.723 | 0.163 | 0.708 |
| bandwidth_mhz | 14.969 | 8.249 | 25.733 | 8.100 |
| model_error_pct, steady decay | 13.79 | 12.81 | 19.09 | 12.61 |
| model_error_pct in the CI run at beb559d, fit's G | 9.1 | 12.2 | 7.7 | 13.6 |
| 1.0 GHz: G of the model at lock, at the held control | 0.0888, 0.0844 | 0.0477, 0.0444 | 0.1547, 0.1499 | 0.0475, 0.0438 |
| 1.0 GHz: steady G, ratios of successive errors | 0.0873, 0.911 to 0.919 | 0.0459, 0.953 to 0.958 | 0.1567, 0.839 to 0.853 | 0.0451, 0.953 to 0.959 |
| 1.0 GHz: fit's G, first share, tail | 0.0840, 0.50, 0.11 | 0.0442, 0.46, 0.12 | 0.1505, 0.53, 0.10 | 0.0443, 0.48, 0.16 |
| 0.75 GHz: G of the model at lock, at the held control | 0.1272, 0.1355 | 0.0669, 0.0724 | 0.2203, 0.2318 | 0.0663, 0.0708 |
| 0.75 GHz: steady G, ratios of successive errors | 0.1476, 0.851 to 0.859 | 0.0767, 0.923 to 0.925 | 0.2723, 0.719 to 0.754 | 0.0759, 0.923 to 0.926 |
| 0.75 GHz: fit's G, first share, tail | 0.1402, 0.56, 0.05 | 0.0759, 0.56, 0.02 | 0.2387, 0.56, 0.07 | 0.0766, 0.56, 0.04 |

At 1.0 GHz the steady decay lies within 1.7 to 5.3 % of the model. At 0.75 GHz it lies 14 to 24 % above
the model's G (12.6 to 19.1 % of the steady G), which sets the row at every corner, and at ff it leaves
0.9 % of the limit. Two causes show in these figures, and neither was measured apart. The run starts long
at 0.75 GHz with the control 11 to 22 mV under lock, where the model's G is 5 to 8 % higher than at lock.
The later share of each correction, a delay through the bias that the model does not hold, puts the
steady decay 5 and 14 % above the fit's G at tt and ff, and within 1 % of it at ss and ss_wire. The plan's other form, the model run from the
same start through its own cycle equations with the bias's delay of the correction, would take both in.
The model-run comparison above takes in the first, and the section Delay of the correction through the
bias adds the second.

### Run at 0.87 GHz

The loop bench ran by hand at tt with one reference end of 0.87 GHz and 45 % duty, started short as the
1.0 GHz end is, with `build/venv/bin/python benches/dll.py loop --corner tt --reference 0.87 0.45`, on
commit efc386d (schematic netlists). The option is refused under signoff and leaves the signoff ends as
they were. A first run on commit 48b5769 took the steady decay from the corrections and read 15.1 %. Both
runs gave the same phase errors.

| Figure | Value |
|---|---|
| Band and control at lock | 7, 0.3584 V |
| Settling run | settled in 61 cycles, static phase error 0.188 ps, G 0.1037, bandwidth 14.36 MHz |
| Ten-cycle run, start offset | +28.31 ps, held at 0.3782 V, four output cycles and the one-period word in every cycle, right sign |
| Phase errors of pairings 0 to 9 | 28.31, 26.84, 24.39, 22.12, 20.00, 18.09, 16.33, 14.75, 13.30, 11.99 ps |
| Steady decay from pairing 1, toward +0.19 ps | 0.9030 a cycle, G 0.0970, each cycle 0.900 to 0.908 |
| G of the model at lock, at the held control | 0.1023, 0.0970 |
| model_error_pct | 5.46 |
| Fit of one series: G, first share, tail, static phase error | 0.0853, 0.58, 0.04, -1.52 ps |
| model_error_pct from the fit's G, as before | 19.9 |
| Supply power at 3.48 GHz out | 2.571 mW |
| CPU s, first run and this run | 735.9 and 652.0 (ten-cycle run 447.7 and 405.4) |

The steady decay agrees with the finding of the design review, 0.902 to 0.909 a cycle and G about 0.097,
and lies 5.5 % from the model, where the fit's G lay 19.9 % from it. The fit's G is 12 % under the steady
decay here, against 3.8 % under it at 1.0 GHz in the tt run above, so the fit's G moves with the reference
frequency while the steady decay follows the model.

### Run at 0.87 GHz with the model run

The same command ran once more on commit b3aedb4, with the model-run comparison and the rail detector in
the top (schematic netlists, 1405 transistors in the top). The transistor runs gave the same figures as
above to within 0.01 ps.

| Figure | Value |
|---|---|
| Settling run | settled in 61 cycles, static phase error 0.190 ps, G 0.1036, bandwidth 14.35 MHz |
| Ten-cycle run | start offset +28.31 ps held at 0.3782 V, errors 28.31, 26.84, 24.39, 22.12, 20.01, 18.09, 16.34, 14.75, 13.30 and 12.00 ps, four output cycles, the one-period word and the right sign in every cycle, rail detector flagged in 0 of 18 cycles |
| Steady decay of the ten-cycle run | 0.9030 a cycle, G 0.0970 |
| Model run from +28.31 ps at 0.3708 V | errors 28.31, 25.49, 22.94, 20.64, 18.56, 16.69, 15.00, 13.49, 12.12 and 10.89 ps, 0.8991 a cycle, G 0.1009 |
| model_error_pct | 4.07 |
| Fit of one series: G, first share, tail | 0.0852, 0.58, 0.03 |
| Supply power at 3.48 GHz out | 2.577 mW |
| CPU s | 724.5 (ten-cycle run 437.8) |

The row reads 4.1 % here, against 0.6 % at 1.0 GHz and 8.9 % at 0.75 GHz at tt in the run of the section
above, where the fit's G had read 19.9 % at this reference.

## Results of the one-run form

These figures come from `signoff sim signoff/dll.toml loop --corner CORNER` with the schematic netlists
(1188 transistors in the top, 340 in the settling run), ff on commit a6453ad, tt on b009c09 and ss on
c7f5011. The tt and ff runs fitted their ten-cycle runs with each correction on two launches, and printed
model_error_pct = 12.94 and 6.72. The G, share and static phase error of the ten-cycle fit given here for
tt and ff come from the fit of c7f5011 applied to the cycle tables those runs printed, which gives 10.4
and 4.7 %. The cost of each part is in the design note on cost.

| Figure | tt | ss | ff |
|---|---|---|---|
| locked, both ends and both runs | 1 | 1 | 1 |
| spe_ps, settling run | 0.205 | 0.615 | 0.196 |
| bandwidth_mhz, settling run | 15.28 | 8.28 | 26.29 |
| model_error_pct as printed, and from the fit of c7f5011 | 12.94, 10.4 | 12.32 | 6.72, 4.7 |
| power_mw at 4.0 GHz out, no interpolator | 2.606 | 2.001 | 3.335 |
| Band and control at lock, 1.0 GHz | 7, 0.3589 V | 3, 0.3247 V | 12, 0.3666 V |
| Band and control at lock, 0.75 GHz | 11, 0.3420 V | 7, 0.3414 V | 15, 0.3218 V |
| Fit error of the behavioural line, 1.0 and 0.75 GHz | 0.61, 0.81 % | 0.44, 0.09 % | 0.56, 0.46 % |
| Settling cycles, movement over the last 20 | 78 and 65, 0.13 and 0.05 ps | 119 and 101, 0.10 and 0.08 ps | 55 and 47, 0.06 and 0.02 ps |
| Short line against the whole top, 1.0 and 0.75 GHz | -1.07, -0.68 % | -1.15, -0.65 % | -1.60, -0.84 % |
| Movement over the two cycles before pd_en rises | 0.054, 0.090 ps | 0.037, 0.053 ps | 0.079, 0.146 ps |
| Measured start offset | +19.5, -49.4 ps | +18.8, -49.0 ps | +14.2, -51.7 ps |
| G of the ten-cycle run, share of the first launch | 0.0855 and 0.51, 0.1411 and 0.57 | 0.0474 and 0.48, 0.0775 and 0.57 | 0.1525 and 0.53, 0.2377 and 0.57 |
| G of the model | 0.0900, 0.1264 | 0.0515, 0.0680 | 0.1574, 0.2266 |
| G of the settling run | 0.0897, 0.1280 | 0.0495, 0.0694 | 0.1652, 0.2117 |
| Static phase error of the ten-cycle fit | 0.22, -0.87 ps | 0.48, -1.23 ps | 0.40, -0.25 ps |
| Tap spacing spread in the tail, combiner spread | 0.33 and 0.17 ps, 1.04 and 0.24 ps | 0.24 and 0.14 ps, 1.06 and 0.28 ps | 0.34 and 0.14 ps, 0.66 and 0.16 ps |
| Output period spread at lock from the tail's spacings and combiner delays | 0.45, 1.43 ps | 0.42, 1.57 ps | 0.5, 0.8 ps |

Every ten-cycle run showed four output cycles and the one-period word in each of its ten cycles and a
correction of the right sign. The ff run printed its spread at lock from the fill, with the line 3 % off
one period (1.05 and 3.45 ps), so the figures above for ff were worked out by hand from its printed tail
spacings. The tail ends 3 to 13 ps from lock, and the spacing pattern at 0.75 GHz (stages 4, 5 and 8
shorter by 1 to 2 ps at 1.03 periods, falling to 0.7 to 1.0 ps near lock) moves with the line's distance
from one period, so the figure is an estimate. A settled whole transistor loop gives the spread at lock.

## What stopped before

The first settling run used a B source that slewed each stage node at a rate set by vbn and a sharp
comparator on each tap, with the XSPICE combiner and divide-by-eight. At typical it stopped with a time
step too small, first on the comparator source of tap 8 when pd_en rose, and, with that source made a
200 Ω Norton source, on the preset_fast source 26 ns into the run. A 1 ps step did not cure it. The stops
came only where sharp behavioural sources and XSPICE bridges shared nodes with the kit's transistors.

## What the smooth line fixed

With every behavioural stage smooth and no XSPICE bridge in the settling top, no settling run at typical
stopped at a 2 ps step. Larger steps stopped at the PFD's retiming latch (see the note on the settling run step),
not at the smooth line. The results below name their run.

## Results at typical, joint form before the stage scale

These figures come from `signoff sim signoff/dll.toml loop --corner tt` with the schematic netlists
(1187 transistors in the top, 339 in the settling run). G of the transistor runs is the joint fit of
both signs from the second pairing on, recomputed from the printed cycle table after that run. The run
itself still fitted from the first pairing and gave 0.0886 and 0.1159, and a model error of 8.9 %.

| Figure | 1.0 GHz | 0.75 GHz | Run |
|---|---|---|---|
| Band, control where the transistor line spans one period | 4, 0.337 V | 9, 0.353 V | line fit |
| Fit error of the smooth line over 0.27 to 0.43 V | 0.80 % | 0.71 % | line fit |
| Settled, movement over the last 20 cycles | yes, 0.34 ps | yes, 0.08 ps | settling run, 64 cycles |
| Static phase error | 0.25 ps | 0.00 ps | settling run |
| G, bandwidth | 0.094, 15.0 MHz | 0.141, 16.8 MHz | settling run |
| Four output cycles, one-period word, right sign, both offsets | yes | yes | ten-cycle runs |
| G, static phase error | 0.092, 0.42 ps | 0.123, 0.62 ps | ten-cycle runs |
| G of the model at the same lock point | 0.097 (5.3 %) | 0.121 (2.1 %) | model |
| Tap spacing spread, combiner delay spread | 0.35 ps, 0.25 ps | 0.74 ps, 0.20 ps | ten-cycle runs |
| Supply power, 4.0 GHz out, no interpolator | 0.74 mW | | ten-cycle runs |

The output period spread of the ten-cycle runs (8 to 19 ps on both edges of the divided clock) follows
the phase error still left after ten cycles (6 to 12 ps), which lands on the period that closes each
reference cycle. The tap spacings and combiner delays show no systematic spread above 0.8 ps, so the
spread at lock must be read from a run that has settled on transistors.

## Slow corner, partial, joint form before the stage scale

One run of `signoff sim signoff/dll.toml loop --corner ss` was stopped before its end, because the
settling runs needed more cycles than at typical. At 1.0 GHz it chose band 1 (lock at 0.356 V) with a fit
error of 0.68 %, and both ten-cycle runs showed four output cycles, the one-period word and a correction
of the right sign. G of the transistor runs was 0.047 (static phase error 0.77 ps), and the first
settling run of 64 cycles gave the same G of 0.047 but had not settled (1.95 ps over the last 20
cycles), so the bench started a second one of 112 cycles, which settled (0.21 ps over the last 20
cycles, static phase error 0.68 ps, G 0.047). At 0.75 GHz it chose band 5 (lock at 0.359 V) with a fit
error of 0.68 % after three fit runs, and both ten-cycle runs passed with G 0.065 (static phase error
1.02 ps). Its first settling run of 64 cycles had not settled (0.81 ps over the last 20 cycles, G 0.089
from the settling against 0.065 from the transistor runs), and the run was stopped during the second.
G at 1.0 GHz is half that at typical, so the settling run at ss costs about twice the CPU time of tt.
The fast corner was not run.
The full run at ss that met the row `lock` is in the note on the slow-corner settling run.
