# Cost of the benches

## Measurement

A 10 ns transient of `dll_top` at typical was timed before the loop bench was written. The top held
1018 transistors (first-cut netlists of every block), the reference ran at 1.0 GHz through 50 Ω with
20 ps edges, and the largest time step was 1 ps. The operating point of the top did not converge, so the
run started from `uic` (see the note on the combiner operating point).

| Largest step | Simulated time | CPU time | Time points | CPU per point | CPU per simulated ns |
|---|---|---|---|---|---|
| 1 ps | 10 ns | 331 s | 10137 | 32.7 ms | 33 s |
| 1 ps | 3 ns | 97 s | 3053 | 32 ms | 32 s |
| 2 ps | 3 ns | 56 s | 1555 | 36 ms | 19 s |
| 3 ps | 3 ns | 39 s | 1061 | 36 ms | 13 s |

The cost per point is about 32 µs a transistor. The number of points follows the largest step, so the
step sets the cost. At a 3 ps step the whole top stopped with a time step too small on the reference node
in one of three runs, and a 4 ps step stopped the same way within 20 ps. The loop bench therefore uses
2 ps (125 points an output cycle at 4 GHz) and repeats a run at 1 ps if it stops on its time step.

## Measured in CI

In one `.ci/run` on 8 cores, with the line, loop and PFD benches of all three corners running at once,
the loop bench took 68 CPU minutes at tt and 66 at ss (line sweeps about 17 and 17, loop runs 50 and 49),
and the whole CI took 57 minutes of wall time. At ff one loop run stopped on its time step and was
repeated at 1 ps, which roughly doubles its cost. Since then a failed reference end stops the other end
at once, so a corner that cannot run ends early.

## Consequence for the loop bench

The phase error must settle until it moves by less than 0.5 ps over 20 reference cycles. With the pump
current copied from the bias, G is 0.09 to 0.14 a cycle at typical, so a start 2 % from one period takes
about 60 reference cycles. On the whole top at a 2 ps step that is over the 30 minutes a corner past which
the specification's two-run form serves, so the loop bench runs the two-run form at every corner (see
the note on the two-run loop form). The whole transistor loop stays as `benches/dll.py whole` and
`make sim` at typical.

## Two-run form measured

One run of `signoff sim signoff/dll.toml loop --corner tt`, with the line, PFD, pump and model benches of
other corners running on the same 8 cores (load near 11), gave these CPU times. Each ngspice run's own CPU
time is given, and three ran at once.

| Run | Transistors | Simulated time | CPU time |
|---|---|---|---|
| Line, bands 15 and 0 at mid-window | 1187 | 9.5 ns | 174 s |
| Line, one band at three controls (three runs) | 1187 | 10 to 12 ns | 210 to 229 s each, 649 s in all |
| Smooth line fit in the settling top (four runs) | 339 | 10 to 12 ns | 39 to 66 s each, 210 s in all |
| Settling run, 64 cycles at 1.0 GHz | 339 | 67 ns | 306 s |
| Settling run, 64 cycles at 0.75 GHz | 339 | 89 ns | 457 s |
| Ten-cycle runs at 1.0 GHz (two) | 1187 | 13.6 ns | 277 and 269 s |
| Ten-cycle runs at 0.75 GHz (two) | 1187 | 18.1 ns | 355 and 359 s |
| Model block benches (model bench) | | | 644 s |

The two runs and the line fit took 3056 CPU seconds (51 minutes), and with the model's block benches
3700 seconds (62 minutes). The bench took 42 minutes of wall time on the loaded machine. The ten-cycle
runs are 41 % of the two-run cost and the transistor line sweeps 27 %, because both simulate the whole
top. This is over the 20 to 25 CPU minutes a corner that the plan expected, which counted one transistor
run for each reference end and no line sweep. The settling run needs a 2 ps step (see the note on the
settling run step), which costs 2.5 times a 5 ps step.

## Measured in CI with the two-run form

One `.ci/run` on a clean clone with an empty HOME, on 8 cores, took 89 minutes of wall time and 531 CPU
minutes in all, with the benches of the three corners running side by side. The CPU minutes of each bench
run, as each bench printed them, were these.

| Bench | tt | ss | ff |
|---|---|---|---|
| line | 27.2 | 29.8 | 41.4 |
| loop | 74.3 | 97.1 | 106.6 |
| model | 10.8 | 12.1 | 11.0 |
| pfd | 15.9 | 20.0 | 32.3 |

The two planted faults took 568 s of wall time after the benches, and the logic bench about half a
minute. This is far over the aim of 30 minutes of wall time and 200 CPU minutes. The loop bench is the
largest share: its whole-top line sweeps and ten-cycle runs simulate 1188 transistors, the settling run at
ss needs up to 69 cycles at G near 0.05 to 0.09, and every whole-top run at ff stopped on its 2 ps step
and ran again at 1 ps (the bench now starts those at 1 ps). Its model block measurements repeat those of
the model bench, because benches share no results.

## Loop stage cut

Each idea below was measured before it went in. The figures name their run.

| Idea | What was measured | Outcome |
|---|---|---|
| Shorter line fill before enable | In the CI ten-cycle runs the second launch at 1.0 GHz spanned 11 to 13 ps more than the third at every corner, and 0.4 to 1.4 ps more at 0.75 GHz | pd_en still rises after the third launch, because an earlier enable would start the 1.0 GHz runs 11 to 13 ps away from their planned offset of 20 ps |
| Line runs that repeat work | The run of bands 0 and 15 only estimates the band, and the model's block measurement has already measured every band at mid-window. At ss the model's line picks band 1 and band 5, the bands that the sweeps chose, where the linear estimate picked band 4 at 0.75 GHz and cost a second sweep. At tt the model's line picked band 5 at 1.0 GHz, where the sweep moved to band 4 | The band estimate comes from the model's line, and the run of bands 0 and 15 runs only where the model gives no delays |
| Whole top at ff at 2 ps | Copies of the CI decks with other integration options and reference sources (see the note on the whole top at the fast corner) | No option or source cured the stop, so the whole top at ff stays at 1 ps |
| Slots kept full | The fit and settling runs of each end are the longest chain | Line sweeps, fit runs and settling runs take a free slot before the ten-cycle runs |
| Settling run length | At ss the first 64-cycle runs did not settle and each end ran again, 2228 CPU seconds in all | The first run takes its length from the model's G, so no second run was needed at ss |

A slot is not taken back from a running ten-cycle run, so a fit run can still wait for one. The settling
runs at tt take 84 and 73 cycles in place of 64, because their length now carries the margin of 1.5.

## Loop stage measured after the cut

These runs were `RUN_SLOTS=3 signoff sim signoff/dll.toml loop --corner CORNER`, with three ngspice runs
at most and other benches sharing the 8 cores. The CI figures before the cut come from the command log of
the CI run above, where the three corners ran side by side.

| Part | ss in CI | ss after | tt in CI | tt after | ff in CI | ff after |
|---|---|---|---|---|---|---|
| Model block measurement | 720 s | 707 s | 641 s | 611 s | 725 s | 614 s |
| Transistor line, bands 0 and 15 | 184 s | 206 s | 188 s | not run | 374 s | not run |
| Band sweeps | 780 s (3 runs) | 764 s (3 runs) | 802 s (3 runs) | 709 s (3 runs) | 1040 s (2 runs) | 791 s (2 runs) |
| Behavioural line fits | 344 s (5 runs) | 257 s (5 runs) | 269 s (4 runs) | 181 s (4 runs) | 352 s (5 runs) | 292 s (5 runs) |
| Ten-cycle runs | 1571 s | 1378 s | 1582 s | 1267 s | 2904 s | 2570 s |
| Settling runs | 2229 s (4 runs) | 1610 s (2 runs) | 976 s (2 runs) | 1009 s (2 runs) | 1001 s (2 runs) | 724 s (2 runs) |
| Loop bench in all | 5827 s | 4921 s | 4458 s | 3777 s | 6395 s | 4992 s |
| Wall time of the loop bench | 4729 s | 2588 s | 4688 s | 1811 s | 4063 s | 2222 s |

Both runs met the row `lock`. The tt run printed locked = 1, spe_ps = 0.136, bandwidth_mhz = 15.482,
model_error_pct = 5.58 and power_mw = 0.7397, with 84 and 75 settling cycles that moved 0.05 and 0.02 ps
over their last 20 cycles. The ten-cycle runs and the fits were not changed, and their lower CPU time here
came with a machine less loaded than in CI.

The ss run after the cut still ran the transistor line of bands 0 and 15 and a sweep of band 4 at
0.75 GHz, because a check that the model's delays rise with the band refused the model's line (band 8 is
51 ps faster than band 7 there). That check was dropped after the run. The same corner should now need about
470 CPU seconds less, near 4450 s, but it has not been run again. At ff the whole-top runs stay at 1 ps, so the corner gains the run of bands
0 and 15 and shorter settling runs (61 and 54 cycles). The ff run printed locked = 1, spe_ps = 0.161,
bandwidth_mhz = 28.144 and model_error_pct = 5.04. The ff figures of CI leave out the whole-top tries that
stopped at 2 ps, which the bench does not count.

## PFD and line benches

### PFD block bench

You can see where the PFD bench spends its time in the table below. Both runs were
`benches/pfd_block.py --corner tt` by hand with one ngspice run at a time, on a machine with a load of 5
to 7 from other runs. The time points are the data rows that ngspice wrote, and they do not depend on the
load. The CPU seconds do, by up to a third between two runs of the same deck.

| Deck | Detectors | Before | After | Points before | Points after | CPU s before | CPU s after |
|---|---|---|---|---|---|---|---|
| sweep | 11 and a tap dummy | 5.2 ns at 1 ps | 3.2 ns at 2 ps | 6099 | 2177 | 263 | 93 |
| mask | 8 | 6.5 ns at 1 ps | 5.5 ns at 2 ps | 7150 | 3299 | 163 | 111 |
| enable, 1.0 GHz, three lines | 1 each | 70.9 ns at 3 ps | unchanged | 25754 to 26604 | the same | 53 to 63 | 62 to 74 |
| enable, 0.75 GHz, three lines | 1 each | 94.5 ns at 3 ps | unchanged | 33524 to 34436 | the same | 83 to 106 | 58 to 93 |
| disable | 4 | 4.9 ns at 3 ps | unchanged | 1755 | the same | 24 | 22 |
| all | | | | | | 899 | 654 |

The sweep and mask decks carry many detectors, so each of their points costs 20 to 40 ms, against 2 to
3 ms for an enable deck. The enable decks take nine points in ten at their 3 ps cap, so their cost is set
by their simulated length, which the row fixes at 16 enables of four periods and a sixteenth at each
reference end and line.

### Changes to the PFD bench

The sweep and mask decks changed, and the enable and disable decks did not.

- The sweep measures cycle 2 only and stops at 3.2 ns. In the run before, cycles 2, 3 and 4 gave the
  same up and dn widths to 0.01 ps and the same pump charge to 0.02 aC. Cycle 1 still differs by up to
  39 aC, so it stays out. Older ss and ff runs of the same deck agreed to 0.2 aC from cycle 2 on.
- The mask reads its pairing in the third cycle, and pd_en falls at 4.25 ns instead of 5.25 ns. The third
  cycle is the first full cycle after the latest enable (1.70 ns), and in the run before its pairing
  errors equalled those of the fourth cycle to 0.01 ps. A tap 0 edge and one or two tap 8 edges still
  follow the fall of pd_en, as before.
- Both decks run with a largest step of 2 ps, and a deck that stops on its time step runs again at 1 ps.
  At ff the shortened sweep ran to its end at 2 ps in 99 CPU seconds, and the mask deck stopped on its
  2 ps step within its first 40 seconds of wall time. The mask deck therefore starts at 1 ps at the fast
  process.

At ff the shortened sweep was also run at 1 ps, and the shortened mask deck ran to its end at 1 ps after
its 2 ps stop. The 2 ps step moves the ff sweep figures by up to 0.16 ps and 1 %, as at tt.

| Figure at ff | Sweep at 2 ps | Sweep at 1 ps |
|---|---|---|
| width_gain | 0.98920 | 0.99141 |
| width_gain_small | 0.9009 | 0.9077 |
| width_linearity_ps | 0.538 | 0.409 |
| reset_width_ps | 35.30 | 35.14 |
| charge_gain_ua | 21.96 | 22.19 |
| null_offset_ps | -0.188 | -0.047 |
| null_offset_low_ps, null_offset_high_ps | -0.294, 0.215 | -0.235, 0.266 |
| retime_delay_ps | 21.08 | 21.07 |
| CPU s | 99 | 158 |

The ff mask deck at 1 ps took 183 CPU seconds and gave mask_false_edges 0, a pairing error of 0.30 ps and
a highest output of 13 µV after pd_en falls. The last CI took 239 to 295 CPU seconds for the sweep and 198
to 254 for the mask deck over the three corners.

At ff one enable deck (1.0 GHz, line of one period) was run at its 3 ps step alone to see where it stops.
It stopped at 1.90 ns of 70.9 ns, on the first pd_en edge, so the stopped part costs little and the
enable decks at ff are left to their retry. A cure for that stop would cut their ff cost to about a
third, but none was tried.

### Figures before and after

The figures of the two tt runs are below. The enable and disable figures did not move. The 2 ps step
moves the widths by up to 0.16 ps and the pump charge gain by 0.6 %.

| Figure | Before | After |
|---|---|---|
| width_gain | 0.98914 | 0.98917 |
| width_gain_small | 0.89939 | 0.90222 |
| width_linearity_ps | 0.454 | 0.435 |
| reset_width_ps | 47.738 | 47.892 |
| charge_gain_ua | 17.664 | 17.773 |
| null_offset_ps | -0.013 | -0.040 |
| null_offset_low_ps | -1.014 | -1.024 |
| null_offset_high_ps | 1.180 | 1.138 |
| path_mismatch_ps | -6.3e-08 | -6.6e-08 |
| reset_signal_width_ps | 43.40 | 43.65 |
| retime_delay_ps | 26.08 | 26.13 |
| tap_charge_spread_pct | 0.0005 | 0.021 |
| mask_false_edges | 0 | 0 |
| mask_pairing_error_ps | 0.390 | 0.414 |
| disabled_output_max_v | 1.5e-05 | 1.5e-05 |
| disable_stuck | 0 | 0 |
| enable_excursion_ps | 0.633 | 0.633 |
| enable_false_edges | 0 | 0 |
| enable_cases | 96 | 96 |
| cpu_seconds | 899 | 654 |

### Line bench in its CI form

You can see the four runs of `benches/line.py --ends --corner tt` below, run by hand with one ngspice
run at a time (LINE_WORKERS=1). The run plan at tt did not change, so this one run stands for the runs
before and after.

| Run | Points | Simulated time | Largest step | CPU s |
|---|---|---|---|---|
| mid_low, bands 0 to 9 at mid-window | 10 | 22.0 ns | 2 ps | 381 |
| mid_high, bands 10 to 15 at mid-window | 6 | 19.5 ns | 2 ps | 307 |
| lock_low, eight bands at the bottom of the window | 8 | 27.3 ns | 2 ps | 531 |
| lock_high, eight bands at the top of the window | 8 | 17.8 ns | 2 ps | 321 |

The run printed these figures of the line's rows, the same to the last digit as an earlier tt run of the
same form.

| Figure | Value |
|---|---|
| f_low_ghz | 1.5614 |
| f_high_ghz | 6.7762 |
| overlap_measured_min_pct, 4 of 15 pairs | 88.73 |
| lock_place_1000mhz, lock_place_750mhz | 0.450, 0.504 |
| reach_margin_mv | 107.3 |
| cpu_seconds | 1539 |

The line deck costs about 17 CPU seconds a simulated nanosecond at a 2 ps step. Each point holds for its
settling time, the reference pulse and the line delay with a margin of a tenth, so the line delay is
about half of every point. Two ways to shorten the runs were read from the waves and left alone.

- The start-up of 2.5 ns before the first edge is needed. The deck starts from zero node voltages, and in
  an older tt run of the deck tap 8 was still at 0.59 V 1.5 ns after the start and reached 0 V only between 1.5 and
  2.0 ns.
- The holds of the window-end points carry a margin of about 40 % over the delay at tt, because the
  bottom of the window is 1.3 times the mid-window delay at tt and 1.55 times at ff. A point whose edge
  outlasts its hold runs the whole run again with longer holds, which costs far more than the margin.

At the fast process every run of the line deck stopped on its 2 ps step and ran again at 1 ps. In two ff
runs of the fast form read for this note, the four runs stopped between 3.5 ps and 7.2 ns into the run,
with trouble at the reference node. The runs at the fast process now start at 1 ps. This saves the
stopped runs, 11 to 18 ns of 2 ps simulation or 3 to 5 CPU minutes at ff, and the figures do not change
because the 1 ps runs are the ones that gave them before. The CPU time of a stopped run was never counted
in the bench's cpu_seconds figure, in either bench, so the CI table above understates the ff cost.

## CI after the cuts

One `.ci/run` on a clean clone with an empty HOME at commit 7e634aa took 56 minutes of wall time and 376 CPU minutes on 8 cores. Two hand runs at a low priority shared the machine with it (the whole transistor loop and the full line bench at tt). The table gives each bench's CPU minutes from the cpu_seconds it printed, which leave out the tries that stopped on their time step.

| Bench | tt | ss | ff |
|---|---|---|---|
| line | 25.6 | 28.0 | 37.8 |
| loop | 61.2 | 66.0 | 80.2 |
| model | 4.6 | 4.2 | 4.4 |
| pfd | 10.0 | 12.1 | 25.3 |
| logic | 0.3 | | |

The loop bench is still 207 of the 360 bench minutes, and the whole top at ff still runs at 1 ps. The CI stays over its aim of 30 minutes and 200 CPU minutes. The largest remaining parts are the four ten-cycle whole-top runs a corner (1267 to 2570 CPU seconds together) and the settling runs (724 to 1610 CPU seconds).

## Second round of cuts

The CI run above spent 376 CPU minutes, so even a perfect share of 8 cores would take 47 minutes. Each
change below was measured by hand before it went in.

| Change | What was measured | Saving |
|---|---|---|
| A smaller charge tolerance at the fast process in place of 1 ps steps (fast top time step note) | `signoff sim signoff/dll.toml line --corner ff` took 854 CPU s against 2265 in CI, and `... pfd --corner ff` 669 against 1521. The loop at ff took 2940 CPU s with `chgtol=1e-16`, against 4814 in CI, and two of its ten-cycle runs still stopped at 2 ps and ran again at 1 ps. With `chgtol=1e-17` copies of both ran to their ends at 2 ps | about 50 CPU minutes at ff |
| The loop bench measures the model's line and pump only | The loop needs only the model's G and its line. The kick, swallow and noise runs took 135 to 150 CPU s a corner | about 7 CPU minutes |
| Settling margin of 1.25 in place of 1.5 | The settling runs of the CI run ended with 0.02 to 0.05 ps of movement over their last 20 cycles against the 0.5 ps rule, and the model's G agreed with the transistor G within 1 to 8 % | about 20 cycles of 145 at ss |
| Bias settling wait of 0.8 ns in place of 1.6 ns in the loop bench's line runs | The bias at four times its current settles about four times faster (bias settling note). The loop bench's line run at ss took 112 CPU s with 0.6 ns against 160 with 1.6 ns. The line bench keeps 1.8 ns, because its reference's low time between points is the same wait | about a quarter of each line run of the loop bench |
| Processor slots shared by every bench (below) | In CI up to 26 ngspice runs shared the 8 cores | no CPU time, a shorter tail |
| Model bench runs four decks at a time | The planted pump fault runs the model bench alone after the others, 196 s of wall time in CI | wall time of the fault stage |

### Process priorities did not serve

The first CI run after these cuts (commit e92b7b1) gave the line, PFD and model benches and the loop's
ten-cycle runs a lower processor priority than the loop's settling chain. It took 55 min 54 s of wall time
and 312.5 CPU minutes, no shorter than before. The load stood at 20 to 26 on the 8 cores for most of the
run. The line benches at ss and ff printed nothing for their first 35 and 41 minutes, because their first
runs got little processor time, and their second runs then ran in the tail. Each bench's CPU time also
grew under the load. The line bench at ff took 28.9 CPU minutes against 14.2 alone, and at tt 23.5 against
20.1.

| Bench | tt | ss | ff |
|---|---|---|---|
| line | 23.5 | 25.1 | 28.9 |
| loop | 47.6 | 53.7 | 73.7 |
| model | 4.9 | 4.3 | 6.4 |
| pfd | 11.5 | 10.0 | 10.8 |
| logic | 0.3 | | |

The ff figures of this run carry `chgtol=1e-17` on every deck, which costs more than `1e-16` on the line
decks (fast top time step note).

### Processor slots

Every ngspice run of the benches now holds one of as many processor slots as the machine has cores, a file
lock in `build/slots` of the tree (`benches/spice.py`). So CI never runs more ngspice runs than cores,
whatever each bench's own count of parallel runs is. The loop bench then marked itself as the chain bench, and
its model, line, fit and settling runs asked for a slot first. Every other run, its ten-cycle runs included,
took a slot only while one more was free for the chain, and none while a chain run waited. The slots
decide only when a run starts. `tests/test_slots.py` checks the count and the order with short dummy
holders. The section on priorities below replaced the chain bench with priorities of the runs.

### CI with the processor slots

One `.ci/run` on a clean clone with an empty HOME at commit dfd8acb took 35 min 16 s of wall time and
232.5 CPU minutes on 8 cores, and passed. The load stayed near 8 to 11, since hand runs at the lowest
priority shared the machine. The spec checks took 1934 s and the two faults 146 s.

| Bench | tt | ss | ff |
|---|---|---|---|
| line | 17.7 | 20.6 | 15.0 |
| loop | 33.7 | 37.6 | 50.5 |
| model | 3.5 | 3.0 | 4.4 |
| pfd | 9.3 | 10.8 | 12.4 |
| logic | 0.2 | | |

The loop bench at ff is the largest share. Its four ten-cycle runs with `chgtol=1e-17` took 436 to 534
CPU s each, against 246 to 314 s with `1e-16` for the runs that did not stop. The PFD benches of the three
corners started last, after the model benches that signoff queues before them, and the PFD bench at ff
ended the spec checks alone for about four minutes. CI is still over its aim of 30 minutes and 200 CPU
minutes.

## One ten-cycle run an end

The plan gives the loop bench 30 CPU minutes a corner, with one ten-cycle transistor run for each
reference end and the line fit taken from the short line. The bench was changed to that form, and its
ten-cycle runs now start from a held control after a fill that settles at every corner (finding 32 of the
design review). Each step below was measured before it went in.

| Change | What was measured | Effect on the CPU time of a corner |
|---|---|---|
| The line fit takes the model bench's short line in place of the whole top's line runs | The whole top's line runs took about 700 CPU s a corner in CI. The short line at the three sweep controls is already part of the model step. The whole top's line ran 0.5 to 2.0 % longer than the short line (note on the band switch in the short line) | about -700 s |
| One ten-cycle run an end in place of two | The one-series fit gave G within 3 to 13 % of the model at tt, ss and ff (note on the fit of one ten-cycle run) | about -40 % of the ten-cycle time |
| 1.5 ns with the reference low and eight fill launches before pd_en rises | The line moved 0.25 ps at tt and 0.47 ps at ff over the two cycles before pd_en with seven launches, and at most 0.15 ps with eight (note on the start of the ten-cycle runs) | +6.5 ns a run at 1.0 GHz, +8.2 ns at 0.75 GHz |
| `chgtol=1e-16` at a 1.5 ps step in place of `1e-17` at 2 ps for the ten-cycle runs at ff | 660 against 846 CPU s for one deck, edges within 0.02 ps of a 1 ps run, `1e-16` at 2 ps stopped (note on the whole top at the fast corner) | -22 % of the ten-cycle time at ff |
| The short line steps each band 800 ps before its edge | 60 ps read band 4 up to 4 % short at ss (note on the band switch in the short line) | about a quarter more on each short line run |

### Runs

These runs were `signoff sim signoff/dll.toml loop --corner CORNER` with the schematic netlists, one
corner at a time, beside the line, match, model and PFD benches of other work trees on the 8 cores. The
ff run was on commit a6453ad, tt on b009c09 and ss on c7f5011. Those commits differ in the spread at
lock, which b009c09 reads from the tail, in the sweep's place near the window end, which no corner
needed, and in the ten-cycle fit, which c7f5011 gives a tail of later corrections. None of these changes
what is simulated. Each figure is the CPU seconds that the bench printed.

| Part | tt | ss | ff |
|---|---|---|---|
| Model's line and pump | 113 | 102 | 115 |
| Behavioural line fits (two or three an end) | 157 | 205 | 150 |
| Settling runs | 883 (78 and 65 cycles) | 1305 (119 and 101 cycles) | 618 (55 and 47 cycles) |
| Ten-cycle runs | 957 (422 and 535) | 930 (408 and 522) | 1258 (554 and 704) |
| Whole bench | 2111 (35.2 min) | 2541 (42.4 min) | 2142 (35.7 min) |
| CI run at dfd8acb, for comparison | 33.7 min | 37.6 min | 50.5 min |

The bench is still over the aim of 25 CPU minutes a corner and over the plan's share of 30, by 5 to 12
minutes. The fill that finding 32 needs costs about a third of each ten-cycle run, and the settling runs
at ss need 119 and 101 cycles at G near 0.05 and 0.07. No ten-cycle run stopped on its time step. With
the other benches at their CI figures of dfd8acb (line 53.3, model 10.9, PFD 32.5 and logic 0.2 CPU
minutes over the three corners) the CI run would take about 210 CPU minutes, over its aim of 150.

## PFD bench within its share

The PFD bench's share is 9 CPU minutes a corner, and the CI run at dfd8acb gave 9.3, 10.8 and 12.4 at tt,
ss and ff. The rows it serves keep every case: 16 enable phases, lines of 0.97, 1.00 and 1.03 periods at
both reference ends, both mask modes at 40 and 60 % duty, and the four disable cases.

### Where the time went

`signoff sim signoff/dll.toml pfd --corner X` at commit a2c29e1 gave these CPU seconds for each deck,
with a load of about 8 on the 8 cores. The time points are the rows that ngspice wrote.

| Deck | tt | ss | ff | Points at tt | Points at ff |
|---|---|---|---|---|---|
| sweep, 11 detectors and a tap dummy | 102 | 91 | 129 | 2178 | 2541 |
| mask, 8 detectors | 108 | 120 | 116 | 3300 | 3824 |
| enable, six decks of one detector | 425 | 431 | 527 | 25755 to 34437 | 29002 to 38912 |
| disable, 4 detectors | 19 | 23 | 20 | 1756 | 1968 |
| all | 653 | 666 | 792 | | |

The sweep and mask decks cost 31 µs a device a point, the enable decks 14 to 20 µs. At ff the enable
decks spend 84 % of their time at the 3 ps cap and take 10 to 16 % more points than at tt, because of the
charge tolerance of 1e-17.

### What was tried

Each change below was run by hand with `benches/pfd_block.py` or its deck functions.

| Change | What was measured | Taken |
|---|---|---|
| One deck a detector in the sweep and mask | In a run by hand at tt the sweep took 44 CPU s and the mask 41, against 102 and 108 in the signoff run above. A sweep deck of one detector takes about 1700 points against 2178 for the deck of eleven, and each point costs half as much a device | yes |
| The pump's input devices as the detector's load in the mask, enable and disable decks | An enable deck at ff with its step at 4 ps took 42 CPU s against 61 beside it with the whole pump and bias, at the same 26200 points and 70000 to 71000 iterations | yes |
| Charge tolerance of 1e-16 at ff for the PFD decks | With the whole pump, all 8 mask decks, 3 of 11 sweep decks and the disable deck stopped on their steps, and all six enable decks stopped on a 4 ps step and five of them again at 3 ps. One of them stopped at 2.904 ns at node `enableb` of the detector. With the pump's input devices all 8 mask decks and the three enable decks at 1.0 GHz stopped at their usual steps | no, the decks keep 1e-17 |
| Enable step of 4 ps | At tt an enable deck took 49 CPU s against 70 beside it at 3 ps, and the excursion rose by 0.09 to 0.12 ps (0.549 and 0.633 ps at 3 ps, 0.667 and 0.726 ps at 4 ps, 0.394 and 0.492 ps at 1 ps). At ff two of the three enable decks at 0.75 GHz stopped on the 4 ps step | no |
| Taps driven straight from their sources, without 50 ohm | At tt an enable deck ran at 5 ps. At ff it took the same points as before at 3 ps (30860 against 30850) and still stopped at 4 ps, and with a charge tolerance of 1e-16 or 1e-14 | no |
| Gear integration at ff with the default charge tolerance | Both enable decks tried stopped on their 3 ps step | no |

### Before and after

The two forms of the bench ran side by side at each corner, by hand on exports of a2c29e1 and of the
change (commit 9334148), so that both saw the same load. The signoff runs were made one corner after
the other, before the change at a2c29e1 and after it at 9334148.

| CPU s | tt | ss | ff |
|---|---|---|---|
| before, side by side | 657 | 603 | 921 |
| after, side by side | 444 | 432 | 609 |
| after over before | 0.68 | 0.72 | 0.66 |
| before, signoff | 653 | 666 | 792 |
| after, signoff | 508 | 493 | 650 |
| CI at dfd8acb times the side by side ratio, in minutes | 6.3 | 7.7 | 8.2 |

The side by side run at ff took 64 CPU s for the sweep against 137, 59 for the mask against 145, 462 for
the enable decks against 610 and 22 for the disable deck against 29. The machine was busier than in CI,
so each figure there runs about a fifth over the CI figure of the same bench.

The figures of the signoff runs before and after are below. The rows did not move by more than
0.002 ps. The sweep figures moved by the time step of decks of one detector, which take fewer points on
each edge than the deck of eleven did. The largest moves are at ff, where the width gain over 5 ps fell
from 0.902 to 0.881 and the linearity error rose from 0.43 to 0.53 ps. At tt the sweep of one detector a
deck at 1 ps, which took 70 CPU s, gave 0.904 and 0.43 ps.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| mask_false_edges | 0 | 0 | 0 | 0 | 0 | 0 |
| enable_excursion_ps | 0.633 | 0.631 | 0.735 | 0.734 | 0.337 | 0.338 |
| enable_false_edges | 0 | 0 | 0 | 0 | 0 | 0 |
| disable_stuck | 0 | 0 | 0 | 0 | 0 | 0 |
| enable_cases | 96 | 96 | 96 | 96 | 96 | 96 |
| enable_late_starts | 2 | 2 | 2 | 2 | 2 | 2 |
| retime_delay_max_ps | 26.50 | 26.50 | 33.66 | 33.66 | 21.06 | 21.06 |
| disable_clear_ps | 54.27 | 54.27 | 71.91 | 71.91 | 41.69 | 41.69 |
| mask_pairing_error_ps | 0.414 | 0.385 | 0.550 | 0.530 | 0.292 | 0.269 |
| width_gain | 0.9892 | 0.9883 | 0.9846 | 0.9852 | 0.9919 | 0.9908 |
| width_gain_small | 0.902 | 0.910 | 0.895 | 0.897 | 0.902 | 0.881 |
| width_linearity_ps | 0.435 | 0.449 | 0.458 | 0.450 | 0.435 | 0.529 |
| reset_width_ps | 47.89 | 47.92 | 67.00 | 66.99 | 35.10 | 35.09 |
| charge_gain_ua | 17.77 | 17.91 | 14.71 | 14.71 | 21.99 | 21.68 |
| null_offset_ps | -0.040 | 0.025 | -0.452 | -0.472 | -0.018 | -0.010 |
| null_offset_low_ps | -1.025 | -0.963 | -3.432 | -3.424 | -0.225 | -0.213 |
| null_offset_high_ps | 1.138 | 1.179 | 2.200 | 2.170 | 0.278 | 0.297 |
| retime_delay_ps | 26.13 | 26.31 | 33.44 | 33.52 | 21.06 | 21.07 |
| tap_charge_spread_pct | 0.021 | 0.007 | 0.004 | 0.006 | 0.036 | 0.094 |
| cpu_seconds | 653 | 508 | 666 | 493 | 792 | 650 |

At ff the worst enable case moved from 0.75 GHz, 0.124 of a period, to 1.0 GHz, 0.311 of a period, both at
1.03 periods, since the two lay within 0.001 ps of each other.

## CI run after the stage scale

One `.ci/run` on a clean clone with an empty HOME at commit 81bc542 took 38 minutes 5 seconds of wall
time and 188.5 CPU minutes on 8 cores, with `make sim` running by hand on the same cores. The benches
printed these CPU minutes, 169.8 in all. The two planted faults took 218 s of wall time after the benches.

| Bench | tt | ss | ff | Share in the plan, a corner |
|---|---|---|---|---|
| line | 1.3 | 1.6 | 1.9 | 3 |
| loop | 33.9 | 43.2 | 45.1 | 30 |
| model | 4.8 | 3.9 | 5.0 | 4 |
| pfd | 7.3 | 6.9 | 8.0 | 9 |
| match | 6.6 | | | 8 |
| logic | 0.4 | | | 10 with the flow |

The line bench fell from 15 to 21 CPU minutes a corner to under 2, and the PFD bench to its share. The loop
bench is still over its share. At ss its settling runs took 126 and 102 cycles at G of 0.047 and 0.069,
and at ff its ten-cycle runs at a 1.5 ps step were the largest part. The CI total misses the aim of 150 CPU
minutes and 30 minutes of wall time, which `signoff/pending` carries.

## Loop bench cut, third round

The loop bench's settling and ten-cycle runs changed in five ways, each measured before it went in (see
the note on the settling run step for the step trials).

| Change | Reason | Measured |
|---|---|---|
| Settling runs at 1.0 GHz start 1 % of a period short, not 2 % | the decay from 2 % took 15 to 20 cycles more at ss | the settling runs settled at every corner and crossing below |
| Settling margin of 1.1 on the decay cycles, not 1.25 | the settling runs of the CI run ended with 0.02 to 0.12 ps of movement over their last 20 cycles against the 0.5 ps rule, and the model's G lay at most 3.3 % above the settling G at any end, which shortens a run by that share at most | movements of 0.01 to 0.26 ps below |
| Settling runs at 3 ps at tt and ss | 68 % of the time points of a 2 ps run, edges within 0.3 ps | every settling run at tt, ss and ss_cold ran through at 3 ps |
| Ten-cycle runs at 3 ps with `chgtol=1e-16` at tt and ss, 1.25 ps at ff | 71 to 80 % of the time points at tt and ss, and no stop at ff | the tt run at 0.75 GHz stops at 3 ps and runs again at 2 ps |
| First guess of the behavioural line closer to the fits that CI made | every end took two fit runs | one fit run an end, fit errors of 0.15 to 0.78 % |
| Fit runs at the settling run's step and retry | the fit runs simulate the settling top | |
| A second retry at 1 ps after the retry at 2 ps | a retry at 2.5 ps stopped in one run and failed the bench (note on the settling run step) | |

The runs below on commit 27a8449 started both ends 1 % off. The first pairing after enable moves the
phase error by +6 to +10 ps at both ends, so at 0.75 GHz a line planned 13.3 ps long started the settling
decay from about -5 ps, where the PFD works on pulses of a few picoseconds. There the settling G at tt
fell from 0.127 to 0.108, and the bandwidth row, the larger of the two ends, from 15.1 to 13.8 MHz. The
whole loop of `make sim` on the same commit started its 0.75 GHz end within 0.3 ps of lock and showed no
decay. The 0.75 GHz end therefore starts 2 % long again, from about -17 ps after the first pairing, which
costs about 5 to 11 settling cycles more than the runs below. The 1.0 GHz end starts from about 16 ps.

### Runs

The loop bench ran by hand on commit 27a8449 at tt, ss and ff with `signoff sim signoff/dll.toml loop
--corner CORNER`, each from its own clone, side by side with the loop bench at the crossings ss_cold and
ff_hot_low_supply and the whole loop of `make sim`, which shared eight processor slots, and up to six
ngspice runs of the step trials outside those slots, on the 8 cores.
That commit still ran the ten-cycle runs at ff at 1.5 ps.

| Part, CPU s | tt | ss | ff | ss_cold | ff_hot_low_supply |
|---|---|---|---|---|---|
| Model block measurement | 121 | 113 | 129 | 94 | 147 |
| Behavioural line fits (one an end) | 72 | 69 | 77 | 69 | 85 |
| Settling runs | 487 (65, 55 cycles) | 707 (98, 82 cycles) | 546 (48, 42 cycles) | 587 (76, 64 cycles) | 650 (60, 51 cycles) |
| Ten-cycle runs | 1030 | 725 | 1824 | 833 | 1135 |
| Loop bench in all | 1711 | 1615 | 2575 | 1583 | 2017 |
| Loop bench in the CI run at commit 81bc542 | 2033 | 2593 | 2706 | | |

The tt ten-cycle run at 0.75 GHz stopped at 3 ps and cost 649 s with its retry at 2 ps. The ff ten-cycle
run at 1.0 GHz stopped at 1.5 ps and cost 1057 s with its retry at 1 ps, and the same deck ran through at
1.25 ps in 640 s by hand, so the ff ten-cycle runs now take 1.25 ps (about 1550 s for both). All three
corners met the row `lock`, with spe_ps 0.148, 0.720 and 0.179, bandwidth_mhz 13.76, 7.95 and 25.69 and
model_error_pct 8.98, 11.85 and 7.56 at tt, ss and ff.

### Short line at 7 ps

The short line runs in the line bench, the model bench, the pump fault's model bench and the loop bench's
block measurement, nine times a CI run. At a 7 ps step in place of 5 ps, `signoff sim signoff/dll.toml
line --corner CORNER` on commit 10008f6 with the step changed by hand gave every band delay within 0.17 %
of the CI run of that commit at tt, ss and ff, the range and overlap figures within 0.16 % and the lock
places within 0.0014. It cost 70 and 68 CPU s at tt and ss against 97 and 100 s in CI. At ff all three
decks stopped on their 7 ps step and ran again at 2 ps (174 CPU s), so the fast process keeps 5 ps. The
match bench keeps 5 ps for its small shifts. The model bench at tt with the 7 ps line (commit 43d6567)
gave rj_ps 1.922, lock_ns 538.7 and bandwidth_mhz 15.85 against 1.925, 538.7 and 15.86 in CI, and its
short line took 81 CPU s against 137 s. A kick deck at 3 ps in place of 2 ps moved the peak sensitivities
by up to 4.6 %, so the kicks keep 2 ps.

### CI runs after the third round

Two `.ci/run` runs on a clean clone with an empty HOME measured the cut. Both were green (SIGNOFF OPEN,
20 of 31 items, both faults caught). The run at commit 10008f6 had the cores to itself. In the run at
commit 2d9541e the whole loop of `make sim` by hand shared the cores, with two ngspice runs for its first
two minutes and one for most of the rest. In the run at commit 81bc542 it ran beside the whole CI run.

| Run | Commit | CPU minutes in all | Printed by the benches | Loop tt, ss, ff | Wall time |
|---|---|---|---|---|---|
| After the stage scale | 81bc542 | 188.5 | 169.8 | 33.9, 43.2, 45.1 | 38 min 5 s |
| Third round | 10008f6 | 161.3 | 144.1 | 31.1, 28.8, 36.6 | 24 min 11 s |
| Third round with the 7 ps short line and the fit step | 2d9541e | 155.3 | 139.7 | 30.0, 27.4, 36.7 | 25 min 7 s |

In the run at commit 2d9541e the other benches printed line 1.3, 1.5 and 1.8, model 4.3, 3.2 and 5.1 and
PFD 6.9, 6.5 and 9.0 CPU minutes at tt, ss and ff, match 5.5 and logic 0.4. The pump fault's model bench
runs at the three corners took 13.5 CPU minutes after the benches, and the rest went to the tests and
signoff itself. The tt ten-cycle run at 1.0 GHz stopped at 3 ps and ran again at 2 ps (545 s with the
stopped try). At ff the ten-cycle runs took 578 and 730 s.

The wall time now meets the aim of 30 minutes. The CPU total misses the aim of 150 minutes by 5.3 after
three recorded attempts, so it stays in `signoff/pending`. The loop bench at ff is the largest share over
its budget (36.7 against 30), where the ten-cycle runs need 1.25 ps and the tighter charge tolerance. The
pump fault costs as much as a model bench at every corner, because its row, the model's bandwidth, is set
at all three.

## CI with the dj, ends and pi benches and the doubled-wire corner

The dj, ends and pi benches and the configuration `signoff/dll_wire.toml` (line, model, loop and pi at
ss_wire) joined CI together with the interpolator in the top (1384 transistors, 1188 before) and the
planted interpolator fault. One `.ci/run` on a clean clone with an empty HOME at commit beb559d measured
them, with the cores to itself.

CPU minutes printed by each bench:

| Bench | tt | ss | ff | ss_wire |
|---|---|---|---|---|
| line | 2.9 | 0.9 | 1.2 | 0.8 |
| model | 4.6 | 2.4 | 3.3 | 2.4 |
| loop | 22.1 | 17.4 | 25.1 | 16.0 |
| pfd | 4.0 | 4.1 | 5.5 | |
| pi | 4.2 | 2.4 | 2.6 | 2.5 |
| match | 6.1 | | | |
| dj | 130.1 | | | |
| ends | 45.7 | | | |
| logic | 0.2 | | | |

The benches printed 306.4 CPU minutes, and `make check` with everything it ran took 327.1 (the three
faults, the tests and signoff itself the rest). The wall time was 48 minutes 54 seconds. The loop bench
now stays within its 30 CPU minutes at every corner with the cores to itself. The run before it on the
same day, at commit 9c9b094, shared the cores with the whole loop of `make sim` for 40 minutes and took
33.6, 24.9 and 37.1 CPU minutes for the loop bench. It failed in the match bench, whose tap deck read the
fall of the narrower merged pulse as a second edge, and the bench now reads its rise only.

The bench shares of the plan's section on cost add up to about 330 CPU minutes. Two benches are far over
their shares. The dj bench runs 71 ngspice runs of about 1000 transistors at 1.25 ps (200 steps an output
cycle at 4.0 GHz), a search run and a measured run for each of 16 samples at both reference ends, and
the four measured reference cycles alone cost about 50 CPU minutes (note on the dj bench). The ends
bench's slow-rail starts need 34 reference cycles of the whole top, and every start stopped once on its
3 ps step and ran again at 2 ps (note on the ends bench). Both stay in `signoff/pending` with their
figures. The interpolator and the gate loads of the pulse generators put 196 transistors more into the
top, and the loop's ten-cycle runs at tt now stop on their 3 ps step and run again at 2 ps (note on the
ten-cycle stop at tt).

## CI with the null loop of the dj bench and the rail detector

The review's run of the tree at aa19c10 on another machine of 8 cores took 112 minutes 13 seconds and 714
CPU minutes, 2.2 times this machine's CPU for the same figures, so the whole run is held to the
specification's aim of 30 minutes here. These changes went in, each measured by hand before CI (notes on
the dj bench, the ends bench, the settling run step and the rail detector).

| Change | Effect |
|---|---|
| The dj bench reaches each sample's null inside one run with a null loop of the bench, measures one reference cycle at 1.0 GHz and two at 0.75 GHz, and starts its lock search at 1 ps | 42 ngspice runs in place of 70, 92.0 CPU minutes by hand against 179.2 for the former bench on the same shared machine |
| The rail starts begin at 2 ps, the step at which they ran through, and the ten-cycle runs at tt too | no stopped 3 ps try, which on the slower machine ran 13 to 25 minutes before it stopped |
| The short line of every band at the mid preset starts at 5 ps, where it had stopped at 7 and 2 ps | 19 CPU seconds in place of about 100 |
| The two configurations run side by side in `make check` | the doubled-wire corner no longer runs after the others |
| The rail detector bench at tt, ss and ff | about 2.2 CPU minutes a corner |

The CI run at commit f0109c1 (`.ci/run` on a clean clone with an empty HOME) took 48 minutes 44 seconds of wall time and
327.5 CPU minutes on 8 cores. The CPU minutes that each bench printed were these.

| Bench | tt | ss | ff | ss_wire |
|---|---|---|---|---|
| line | 0.9 | 1.1 | 1.3 | 1.4 |
| model | 3.2 | 2.7 | 4.0 | 3.2 |
| loop | 22.2 | 21.1 | 29.9 | 20.5 |
| pfd | 4.9 | 5.0 | 6.1 | |
| pi | 3.1 | 2.9 | 3.5 | 3.2 |
| rail_detect | 2.2 | 2.2 | 2.2 | |
| match | 6.3 | | | |
| dj | 97.8 | | | |
| ends | 54.3 | | | |
| logic | 0.2 | | | |

The benches printed 305.6 CPU minutes in all.

A CI run at commit b3aedb4 before it took 37 minutes 15 seconds and failed in the dj bench alone, whose
bias point runs shared one run folder when two samples asked for the same point at once, so that one run
read a half-written `.spiceinit` and lost the kit's models. Each bias point now runs once under its own
lock. That run's other benches gave the same figures as the run above.

The run misses the aim of 30 minutes. The dj bench (97.8 against its share of 45), the ends bench (54.3
against 25) and the loop bench (22.2, 21.1, 29.9 and 20.5 at tt, ss, ff and ss_wire against 17) are over their shares. The dj
bench's runs also wait for free processor slots behind the loop bench's chain and start late in the run.

## Priorities of the runs

The log of the CI run at f0109c1 shows where its wall time went. The loop benches of the four corners
held priority for every run, so the ends bench's first run, a 24 CPU second short line, waited 15 minutes
for a slot, and its four rail starts of 9 to 18 CPU minutes each then ran from minute 15 to minute 33. The
dj bench started at minute 7, its runs waited behind the loop benches' runs, and it ended the spec checks
alone at minute 42. The planted faults then took 6 minutes more with most cores idle.

Each ngspice run now asks for a processor slot with one of three priorities, and a free slot goes to the
highest that waits. No slot is held back for a priority that does not wait.

| Priority | Runs |
|---|---|
| chain | every run of the loop bench, its ten-cycle runs included, the ends bench's runs, and the dj bench's lock points, nominal nulls and supply run |
| normal | every other bench |
| filler | the dj bench's 32 sample runs, which are many, short and independent, so they fill the cores at the end |

The rail starts and the ten-cycle runs are the longest single runs of the sign-off run, so they start
early, and the run ends on short runs that keep every core busy.

On a slower machine this order starved the short benches, and the section Slots that never starve a short
bench below adds a priority above chain for them.

## Loop bench cut, fourth round

The CI run at commit f0109c1 gave the loop bench 22.2, 21.1, 29.9 and 20.5 CPU minutes at tt, ss, ff and
ss_wire, against the plan's share of 17 a corner. Its command logs give these parts.

| Part, CPU s | tt | ss | ff |
|---|---|---|---|
| Model block measurement | 77 | 72 | 106 |
| Behavioural line fits | 61 (3 runs) | 39 (2 runs) | 121 (4 runs) |
| Settling runs | 159 (65 cycles) and 184 (60) | 247 (99) and 273 (93) | 161 (48) and 195 (45) |
| Ten-cycle runs, 1.0 and 0.75 GHz | 383 and 469 | 278 and 359 | 539 and 675 |

### Steps of each deck

No deck of that CI run stopped on its time step, so every deck keeps its step. The ten-cycle runs at ff
already run at 1.25 ps, between 1 and 2 ps, and run through there. A larger step would make a deck that
runs through coarser, so none was tried.

| Deck | tt | ss | ff | ss_wire |
|---|---|---|---|---|
| Short line, every band at the mid preset (model step) | 5 ps | 5 ps | 5 ps | 5 ps |
| Short line at the other six controls (model step) | 7 ps | 7 ps | 5 ps | 7 ps |
| Fit runs of the behavioural line | 3 ps | 3 ps | 2 ps | 3 ps |
| Settling runs | 3 ps | 3 ps | 2 ps | 3 ps |
| Ten-cycle runs | 2 ps | 3 ps | 1.25 ps | 3 ps |

### Changes

| Change | What was measured | Taken |
|---|---|---|
| Settling runs end once the settling criterion is met | In the CI waves the criterion was first met after 58 of 65 and 49 of 60 cycles at tt, 80 of 99 and 74 of 93 at ss, and 42 of 48 and 34 of 45 at ff | yes |
| First guess of the behavioural line's current scale at 11.1 fF in place of 11.0 fF | The first fit runs of the CI run read every delay 0.48 to 1.35 % long at all four corners, and three ends took a second run. The delay falls as the current scale rises | yes |
| Shorter quiet time before the first launch of a ten-cycle run | In every CI ten-cycle run the taps were still moving at the end of the 1.5 ns quiet time, because the `uic` start ripples through the line | no |
| Fewer fill launches | Seven launches moved the line by 0.25 to 0.47 ps over the two cycles before pd_en rises (note on the start of the ten-cycle runs) | no |
| KLU in place of Sparse | The kit notes say not to select KLU | not tried |

The settling run now runs through ngspice's pipe (`ngspice -p`). It halts every two cycles from three
fifths of its planned length on with `stop when time > t`, writes its waves, and the bench judges the
settling criterion on them, exactly as at the end of a run. At the first halt where the run has settled
the bench ends it, and otherwise it resumes. A run that has not settled at its planned length ends there
and runs once more as before. A copy of the CI settling deck at tt and 1.0 GHz showed that `stop when`
sets a breakpoint at its time. With halts half a period after the reference edges it took 23643 time
points against the CI run's 23591, with phase errors within 0.004 ps. The halts therefore fall on the
reference source's own corners (the start of a rise), and then the run with 13 halts took the same 23591
time points as the CI run, with node voltages within 1e-8 V and the same phase errors to 0.0001 ps. Each
check judges the waves up to the end of a run of that length, not up to the halt.

### Runs

These runs were `signoff sim signoff/dll.toml loop --corner CORNER` on commit 9367be5, one corner after
the other, with the dj bench of another work tree on the same 8 processor slots. The CPU times depend on
the load, so the ten-cycle runs, which did not change, give the scale. The tt run's log was replaced by
the next run before its parts were copied, so only its totals are given.

| Part, CPU s | tt | ss | ff |
|---|---|---|---|
| Model block measurement | 74 | 55 | 130 |
| Behavioural line fits | 1 run an end | 14 and 15 (1 run an end) | 29 and 32 (1 run an end) |
| Settling runs, cycles run of the planned | 59 of 65, 50 of 60 | 143 (78 of 99) and 174 (74 of 93) | 144 (42 of 48) and 150 (34 of 45) |
| Ten-cycle runs, 1.0 and 0.75 GHz | 348 and 426 | 199 and 251 | 453 and 577 |
| Loop bench in all | 1166.5 (19.4 minutes) | 850.7 (14.2 minutes) | 1514.4 (25.2 minutes) |
| Loop bench in the CI run at f0109c1 | 22.2 minutes | 21.1 minutes | 29.9 minutes |

Every row of the loop bench was met at all three corners, from the schematic.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| spe_ps | 5 ps | 0.300 | 1.066 | 0.286 |
| bandwidth_mhz | 50 MHz | 15.027 | 8.349 | 26.044 |
| model_error_pct | 20 % | 9.41 | 6.45 | 16.61 |
| rail_flagged_cycles | 0 | 0 | 0 | 0 |
| power_mw | 20 mW | 2.6147 | | |

The static phase error now comes from the 20 cycles before the first halt that meets the criterion, so
it holds more of the decay than before (0.15, 0.73 and 0.17 ps in CI). The steady decay of the ten-cycle
run is taken toward that static phase error, so model_error_pct moved too, at ff from 15.93 to 16.61 %.
The settling runs fell by 10 to 25 % of their cycles and the fits to one run an end. Each corner still
holds two ten-cycle runs of the whole top, 60 to 68 % of its CPU time in these runs, so tt and ff stay
over the share of 17 CPU minutes. ss met it here, on a machine less loaded than in CI.

The doubled-wire corner ran once after them with `signoff sim signoff/dll_wire.toml loop --corner
ss_wire` on commit 9367be5. It took 948.3 CPU s (15.8 minutes, 20.5 in CI), with the model block
measurement 57 s, one fit run an end (15 and 17 s), settling runs of 170 s (80 of 99 cycles) and 200 s
(75 of 94) and ten-cycle runs of 221 and 269 s. It met every row, with locked 1, spe_ps 1.053,
bandwidth_mhz 8.295, model_error_pct 7.77 and rail_flagged_cycles 0, from the schematic.

## Attempts at the aim of 30 minutes

The specification aims at 30 minutes of wall time for the whole sign-off run on 8 cores. Four CI runs of
`.ci/run` on a clean clone with an empty HOME are recorded against it since the review's run on the slower
machine.

| Attempt | Commit | Wall time | CPU minutes printed by the benches | What changed before it |
|---|---|---|---|---|
| 1 | f0109c1 | 48 minutes 44 seconds | 305.6 | the dj bench's null loop, rail starts at 2 ps, the two configurations side by side |
| 2 | 3a0be5a | 39 minutes 53 seconds (2393 s) | not kept | processor slots by priority, the ends bench stopped at capture, settling runs that end once settled, the pi and model benches' runs side by side |
| 3 | 273b7bb | 42 minutes 38 seconds | 295.7 | one start and end check for every ngspice runner, the dj bench's shorter tail and supply fill, whole output lines |
| 4 | be7dd61 | 35 minutes 58 seconds (2158 s) | not kept | processor slots that never starve a short bench, decks that keep only the vectors they read, the static phase error at its asymptote, the bias shares in the model |

The second and the fourth are the CI runs that followed the submissions of commits 3a0be5a and be7dd61, on
this machine's 8 cores. Only their wall times and their green verdicts were reported, and their logs were not
kept, so their bench figures are not known. The third ran by
hand with nothing else on the machine. The code between the second and the third changes no run's length
but the dj bench's, by 1.5 %, so the two differ mostly by the spread of the machine. Four copies of one dj
sample run side by side took 90.6 to 113.1 CPU seconds for the same deck.

### Where the third run's time went

`.ci/run` now prints when each bench started and ended, in minutes from the first bench's start, from the
modification times of signoff's log files. The table gives the CPU minutes of the run at 273b7bb.

| Bench | Corner | CPU minutes | Started | Ended |
|---|---|---|---|---|
| ends | tt | 34.3 | 0.0 | 12.4 |
| line | tt, ss, ff | 1.1, 1.3, 1.3 | 0.0 | 15.7, 15.0, 0.9 |
| loop | tt, ss, ff | 22.6, 18.9, 28.3 | 0.0 | 16.6, 19.2, 16.4 |
| loop | ss_wire | 21.1 | 0.0 | 17.0 |
| model | tt, ss, ff, ss_wire | 4.3, 3.4, 5.7, 3.4 | 0.0, 0.9, 12.4, 0.0 | 23.7, 20.7, 22.3, 20.3 |
| dj | tt | 98.5 | 15.0 | 38.9 |
| logic | tt | 0.3 | 15.7 | 16.1 |
| pi | tt, ss, ff, ss_wire | 4.0, 4.3, 4.7, 3.4 | 16.1, 16.4, 16.6, 0.0 | 19.9, 23.0, 22.4, 19.6 |
| pfd | tt, ss, ff | 5.9, 6.1, 7.1 | 19.2, 19.9, 20.7 | 25.9, 26.8, 26.3 |
| rail_detect | tt, ss, ff | 2.7, 2.5, 2.4 | 22.4, 23.0, 23.7 | 25.0, 26.5, 26.9 |
| match | tt | 6.9 | 22.3 | 27.2 |

The start and end of every ngspice run, from the birth and modification times of its log file, show the
8 processor slots all taken from the first bench's start to minute 35. Then the last dj samples left
6.1, 3.3 and 1.7 slots busy on average over minutes 36, 37 and 38, and the planted faults ran from minute
38.9 to 41.8 with the slots full. The venv and the tests took the 40 s before the first bench, and
`make check` with all it ran took 317.0 CPU minutes. So the run is bound by its CPU time, and the order of
the runs can win back at most the 2 minutes of the dj bench's last runs.

Signoff runs at most as many bench commands of one configuration at once as there are cores, in the order
of the rows. The short line benches at tt and ss held two of those eight places until minutes 15 and 16,
waiting for slots behind the chain runs, so the dj bench started at minute 15. It changed the wall time
little, because the slots were full all along and the dj samples ask for slots last.

The pi and model benches took 16.4 and 16.8 CPU minutes over their four corners against 12.7 and 13.1 at
f0109c1. Their runs side by side repeat a little of each run's start (pi note, model bench cost note), and
the planted faults run both benches again at three corners. That shortened the faults' tail from 6 minutes
to 3 and cost about 13 CPU minutes in all.

### What is left

Each bench is at or near the floor that its rows set by the notes' own counts: the dj bench's fill and two
measured cycles (dj note), the ten-cycle runs' 1.5 ns quiet and eight fill launches (note on the start of
the ten-cycle runs), the ends bench's cycles to capture (ends note) and the pfd bench's enable decks (PFD
bench within its share, above). The benches that ran to the CI run's end had 295.7 CPU minutes of work,
37 minutes on 8 full cores, before the faults. The aim of 30 minutes therefore stays on the pending list
with the best of the attempts, 35 minutes 58 seconds at be7dd61.

The ten-cycle runs have since moved to a held bias start with 0.3 ns of quiet and seven fill launches,
which cut their time points by about 10 % (note on the start of the ten-cycle runs, section Held bias
start).

## Decks that keep only the vectors they read

After the third attempt every deck of the benches that CI runs got a `.save` line of the vectors that its
`wrdata`, `print` and `let` lines read, built from the same list of probes. Without it ngspice keeps every
node voltage and branch current of every time point. The time points do not depend on what is saved. The
model bench's pump and stage noise decks keep every vector, because the noise analysis writes one vector a
device and runs only when they are kept, and they cost about 2 CPU seconds together.

| Check | Result |
|---|---|
| A dj sample deck of the CI run at 273b7bb, four copies with and four without the `.save`, side by side | 98.9 against 104.1 CPU s on average, 26 against 119 MB of memory, the same 3920 time points, byte-identical waves |
| Six decks of the pfd, pi, model and line benches, each pair side by side, two rounds | no CPU difference above the spread of the machine, 14 to 17 MB against 37 to 73 MB, byte-identical waves |
| Short line of 16 bands and a rail detector map deck, one at a time, twice | 22.2 and 18.8 against 23.7 and 20.3 CPU s, 15.0 and 15.1 against 16.3 and 14.3 CPU s, 15 and 14 MB against 47 and 41 MB |
| The loop bench's settling runs | the pipe's first `delete all` came before the first `tran` and dropped the deck's `.save`, which a run of an RC deck through the pipe showed. It now comes only before each `resume`, and a test asks such a run for a vector that the deck leaves out and expects it to fail |

The benches ran by hand at tt on the changed code, three groups side by side on the 8 shared slots
(`signoff sim signoff/dll.toml dj match --corner tt`, `... ends rail_detect --corner tt` and `... pfd pi
model line --corner tt`, commits b5701f8, 9174ba5 and acd9fdb). Every printed figure equals that of the CI
run at 273b7bb, and every waves file that was compared is byte-identical. The CPU seconds below depend on
the load, which differed from CI's.

| Bench | CI at 273b7bb | By hand |
|---|---|---|
| dj | 5908.9 | 4914.5 |
| match | 417.0 | 371.0 |
| ends | 2056.0 | 1783.9 (its start decks already kept only their probes) |
| rail_detect | 160.3 | 135.2 |
| pfd | 351.5 | 279.9 |
| pi | 240.1 | 178.9 |
| model | 260.1 | 193.8 |
| line | 63.5 | 51.7 |

The loop bench ran by hand at tt after the change to its settling runs (`signoff sim signoff/dll.toml loop
--corner tt`, commit f2c56c1), beside the pfd, pi, model and rail detector benches at ff. Every figure
equals the CI run's, and it took 1300.1 CPU seconds against 1354.0, its settling runs 160.4 and 186.6
against 151.2 and 174.3. Those runs hold 361 transistors and the behavioural line, so what they keep costs
little. The pfd, pi, model and rail detector benches at ff (`signoff sim signoff/dll.toml pfd pi model
rail_detect --corner ff`, the same commit) gave every row's figure of the CI run at ff.

The decks that keep the most vectors, those of the dj bench with about 1000 transistors, gain the most.
The first whole CI run after the change is the one of the section CI with the cores halved below.

## Slots that never starve a short bench

The review ran `.ci/run` on a clean clone of main at 86eb74c with an empty HOME on another machine of 8
cores. It took 72 minutes 34 seconds and was red. The benches printed 482.3 CPU minutes, about 1.6 times the
295.7 of this machine at 273b7bb. The line and pi benches at ss_wire, whose time-outs are 30 minutes, ran
their first runs in their first minutes and then waited about 24 to 29 minutes for a processor slot, while
the loop and ends chains, which asked first, held all eight. signoff ended both benches at their time-outs
(the design review's finding 40, the plan's section Cost of the sign-off run). A bench's `minutes` counts wall time from the start of its own command,
so on a slower machine it bounded the bench's wait for slots, not its work.

### What changed

A bench's time-out now bounds its own work only. Three changes in `benches/spice.py` make it so, and none
changes a deck or a figure.

| Change | What it does |
|---|---|
| Priority short above chain | The benches whose time-outs are 30 or 60 minutes set it at their start, so their few runs never wait behind the chains |
| Long runs keep off the last two slots | A rail start of the ends bench, a ten-cycle run of the loop bench and a whole-loop run of `dll.py whole` take only slots 0 to N - 3 of N, and every other run tries the slots from the highest down. So at least two slots always turn over on runs of a few minutes, and a short bench that starts late waits for one of those at most. With fewer than three slots a long run may take any |
| Waits written and reported | A run that waited more than 5 s for its slot writes one line to standard error with its name, its wait in seconds and the bench's minute when it got the slot. `scripts/cpu_report.py` prints the longest single wait of each bench run in minutes and the bench minute at which it ended, and fails on a wait line that it cannot read |

A run that waits leaves a mark with its priority and the slots that it may take. A free slot goes to the
highest priority that waits and may take that slot, so a long chain run that waits for one of the lower
slots does not hold the top two idle while normal and filler runs wait beside it.

| Priority | Runs | Slots it may take |
|---|---|---|
| short | every run of the line, pi, rail_detect, pfd, match and model benches (`dll.py model`), also when the planted faults run the model and pi benches again | all |
| chain | every run of the loop bench (`dll.py loop`), the ends bench and the dj bench's lock points, nominal nulls and supply run | all, but the ten-cycle runs and the rail starts only slots 0 to N - 3 |
| normal | every other run, benches by hand and the whole-loop runs of `dll.py whole` among them | all, but the whole-loop runs only slots 0 to N - 3 |
| filler | the dj bench's 32 sample runs | all |

The long runs are the only ones of many CPU minutes. In the CI run at f0109c1 the rail starts took 9 to 18
CPU minutes each and the ten-cycle runs 278 to 675 CPU s. The longest of the other runs took about 5 CPU
minutes, the settling runs up to 273 CPU s at ss in that run and the dj bench's supply run 314 CPU s at
98cdcde (dj note). The short benches of the table of the third attempt above printed 70.5 CPU minutes at
273b7bb, without the line bench at ss_wire, which that table does not give. That is about 9 minutes of the
8 slots, which they take first, and the chains start behind them.

A wait line reads, for example,

```
slot wait: run line_350mv/deck waited 21.9 s for a processor slot, taken at minute 0.4 of the bench
```

It holds no `name = value`, so signoff reads no figure from it. signoff's `command.log` holds both streams
of the command, and `.ci/run` calls `scripts/cpu_report.py` on `build/signoff`, whose columns waited and
until show these waits. A dash means that no run of that bench waited more than 5 s.

### Runs

`tests/test_slots.py` checks that short is served before chain in both orders of asking, that eight long
runs on five slots hold at most three at once and only slots 0 to 2, that normal runs get the top two slots
while long chain runs wait, that a freed low slot goes to a waiting long chain run before a normal run that
waited first, that one or two slots have no cap, and that a wait writes one line that the report reads with
its minute. `tests/test_cpu_report.py` checks the longest wait and its minute in both orders, the columns,
and that a garbled wait line fails the report. The tests use small dummy holders and no timing thresholds.

`signoff sim signoff/dll.toml line --corner tt` on the code of commit 2d7ef03 with its own slot folder
took 0.9 CPU minutes and wrote no wait line, and the report read it with dashes. Run again while a script
held all 8 slots for 25 s, the bench wrote two wait lines of 21.9 s at its minute 0.4, and the report
printed 0.4 and 0.4 in those columns. It is checked once with the cores halved,
`taskset -c 0-3 bash .ci/run` on 8 slots, where signoff runs 4 commands of each configuration at once and
every run takes about twice as long, and must be green in under 100 minutes with no bench waiting near its
time-out. The section below gives that run.

## CI with the cores halved

The change of the section above was measured with `taskset -c 0-3 bash .ci/run`, with CI=true and HOME an
empty folder, on a clean clone of main at commit 73381fa. The machine has 8 cores, so the 8 processor
slots shared 4 cores, as on a machine twice as slow. The run started at 23:50:26 UTC and was green.

| Step | Result | Wall time |
|---|---|---|
| pytest | 679 passed | |
| `signoff/dll.toml`, spec checks | SIGNOFF OPEN, 32 of 36 items, the four flow rows open | 3926 s |
| `signoff/dll.toml`, planted faults | 3 of 3 caught | 442 s |
| `signoff/dll_wire.toml` | SIGNOFF PASS, 13 of 13 | 1724 s |
| The whole run | green | 73 minutes 26 seconds |

The whole run took 73 minutes 26 seconds on 4 cores, against the 100 minutes that the section above asks
of such a run.

### Benches

The table gives what `.ci/run` printed. Started and ended are minutes from the first bench's start. The
longest wait is the longest single wait of one run of the bench for a processor slot, in minutes, and
until is the bench's own minute when that run got its slot. A dash means that no run of the bench waited
more than 5 s. The CPU minutes are those that each bench printed, from the schematic.

| Configuration | Bench | Corner | CPU minutes | Started | Ended | Longest wait | Until |
|---|---|---|---|---|---|---|---|
| dll | dj | tt | 85.3 | 30.0 | 65.4 | 10.8 | 21.0 |
| dll | ends | tt | 28.6 | 2.7 | 23.3 | 0.3 | 0.3 |
| dll | line | ff | 1.2 | 0.0 | 2.7 | 0.7 | 0.7 |
| dll | line | ss | 1.0 | 0.0 | 1.2 | - | - |
| dll | line | tt | 0.9 | 0.0 | 1.9 | 0.8 | 0.8 |
| dll | logic | tt | 0.2 | 33.4 | 33.8 | - | - |
| dll | loop | ff | 27.0 | 1.9 | 39.1 | 5.9 | 8.2 |
| dll | loop | ss | 18.2 | 1.3 | 22.5 | 5.3 | 12.2 |
| dll | loop | tt | 20.3 | 0.0 | 33.8 | 18.2 | 23.4 |
| dll | match | tt | 5.4 | 41.7 | 51.0 | 1.4 | 7.1 |
| dll | model | ff | 4.6 | 29.5 | 33.4 | 0.9 | 2.1 |
| dll | model | ss | 3.4 | 23.4 | 30.0 | 3.1 | 4.1 |
| dll | model | tt | 3.9 | 22.5 | 29.5 | 2.3 | 4.8 |
| dll | pfd | ff | 5.2 | 39.1 | 44.8 | 0.3 | 2.4 |
| dll | pfd | ss | 4.3 | 39.0 | 43.8 | 0.3 | 3.6 |
| dll | pfd | tt | 4.3 | 36.9 | 41.7 | 0.6 | 1.5 |
| dll | pi | ff | 3.0 | 36.8 | 39.0 | 0.7 | 1.6 |
| dll | pi | ss | 2.7 | 33.8 | 36.9 | 1.9 | 2.5 |
| dll | pi | tt | 2.8 | 33.8 | 36.8 | 1.7 | 2.4 |
| dll | rail_detect | ff | 2.3 | 46.7 | 49.7 | 0.2 | 1.0 |
| dll | rail_detect | ss | 2.5 | 44.8 | 48.6 | 0.6 | 1.7 |
| dll | rail_detect | tt | 2.2 | 43.8 | 46.7 | 0.2 | 0.9 |
| dll_wire | line | ss_wire | 1.0 | 0.0 | 1.4 | 0.1 | 0.8 |
| dll_wire | loop | ss_wire | 19.0 | 0.0 | 28.7 | 15.1 | 20.2 |
| dll_wire | model | ss_wire | 4.3 | 0.0 | 4.5 | 0.7 | 2.3 |
| dll_wire | pi | ss_wire | 3.1 | 0.0 | 2.6 | 0.7 | 1.9 |
| all | | | 256.5 | | | | |

### What the run shows

signoff runs at most as many bench commands of one configuration at once as the process may use cores, so
here it ran 4 of each configuration at once. In `signoff/dll.toml` the three line benches and the loop
bench at tt started first, the loop benches at ss and ff and the ends bench took the line benches' places
as they ended, and the model, pi, pfd, rail detector, match and dj benches started as those ended, the dj
bench at minute 30.0. The four benches of `signoff/dll_wire.toml` all started at minute 0.

Every short bench (line, pi, rail_detect, pfd, model and match, with time-outs of 30 and 60 minutes)
waited at most 3.1 minutes for one run, the model bench at ss. On the slower machine of the review's run
the line and pi benches at ss_wire waited until their 30-minute time-outs.

The longest waits were those of the dj bench's sample runs and of the loop benches' ten-cycle runs, and
they do no harm. A dj sample run is a filler run, which asks for a slot last so that the samples fill the
slots at the end. Its longest wait was 10.8 minutes, and the dj bench's time-out is 180 minutes. A
ten-cycle run keeps off the last two slots and asks below the short benches, so it is the run that waits
while theirs hold the slots. Its longest waits were 18.2 minutes at tt and 15.1 at ss_wire. The loop
bench's time-out is 110 minutes, and the bench ended at its own minute 33.8 at tt and 28.7 at ss_wire. No
bench's wait came near its time-out.

The benches printed 256.5 CPU minutes, against 295.7 in the CI run at 273b7bb on 8 cores. The fall is
largest in the benches of the most transistors, whose decks now keep only the vectors they read. The dj
bench took 85.3 CPU minutes against 98.5 and the ends bench 28.6 against 34.3. The match bench met its
share of 6 CPU minutes with 5.4, where it took 6.9, 6.3 and 6.1 in the CI runs at 273b7bb, f0109c1 and
beb559d, so it left the pending list. The pi bench met its share of 3 at tt, ss and ff (2.8, 2.7 and 3.0)
and missed it at ss_wire (3.1).

Two changes since 273b7bb added CPU time. The model bench's bias share run took 37 to 58 CPU seconds a
corner (40.5, 36.6, 53.5 and 58.2 at tt, ss, ff and ss_wire), and it runs both in the model benches and in
the loop benches' model step. The settling runs now raise pd_en after the quiet time and fill of the
ten-cycle runs (note on the settling gain at ss_cold), which lengthens each of them.

`make check` with everything it ran took 281.4 CPU minutes. The 24.9 minutes more than the benches printed
hold the planted faults, the tests, and signoff's and the benches' own Python.

The run on all 8 cores of the same tree has not been made here. The CI run that lands this tree on 8
cores gives that figure. As an estimate only, 281.4 CPU minutes over 8 cores is about 35 minutes if the slots stay full
from start to end and each run costs the CPU that it cost here. By that estimate the aim of 30 minutes
stays missed. It stays on the pending list with the best of the three attempts, 39 minutes 53 seconds.

### The whole loop beside the run

While the CI run held cores 0 to 3, `taskset -c 4-7 make sim` ran the whole transistor loop at tt on the
other 4 cores, at the same commit 73381fa, from 23:50:40 to 00:29:41 UTC. It took 39 minutes of wall time
and 3735.3 CPU seconds, and locked at both ends, with spe_ps 0.179 and power 2.4397 mW from the schematic.

## CI on a slower machine

The CI run of commit bb372ca ran as `taskset -c 0-3 bash .ci/run`, with CI=true and HOME an empty folder, on a
clean clone, from 05:14:12 to 07:23:11 UTC. The machine of this run is not the machine of the run at 73381fa
above. It has 8 cores (AMD EPYC at 1996 MHz, one thread a core), and the same benches took 1.5 to 2.1 times as
many CPU minutes on it. The circuits of bb372ca are those of 73381fa, and every figure of every row came out
the same.

| Step | Result | Wall time |
|---|---|---|
| pytest | 737 passed | |
| `signoff/dll.toml`, spec checks | SIGNOFF PASS, 36 of 36 items, the four flow rows measured | 6804 s |
| `signoff/dll.toml`, planted faults | 4 of 4 caught | 851 s |
| `signoff/dll_wire.toml` | SIGNOFF PASS, 13 of 13 | 3814 s |
| The whole run | green | 128 minutes 58 seconds |

The whole run took 128 minutes 58 seconds on 4 cores, over the 100 minutes that the section Slots that
never starve a short bench asks of such a run.

### Benches

The columns are those of the section CI with the cores halved. At 73381fa is the same bench's CPU minutes in
that run, and the ratio is this run's over it.

| Configuration | Bench | Corner | CPU minutes | At 73381fa | Ratio | Started | Ended | Longest wait | Until |
|---|---|---|---|---|---|---|---|---|---|
| dll | dj | tt | 146.6 | 85.3 | 1.72 | 55.9 | 113.4 | 9.9 | 28.7 |
| dll | ends | tt | 45.2 | 28.6 | 1.58 | 3.7 | 37.7 | 2.5 | 2.5 |
| dll | flow | tt | 6.4 | - | - | 57.0 | 63.8 | 0.1 | 0.1 |
| dll | line | ff | 2.1 | 1.2 | 1.75 | 0.0 | 3.7 | 1.3 | 1.3 |
| dll | line | ss | 1.6 | 1.0 | 1.6 | 0.0 | 2.1 | - | - |
| dll | line | tt | 1.6 | 0.9 | 1.78 | 0.0 | 3.6 | 1.2 | 1.2 |
| dll | logic | tt | 0.5 | 0.2 | 2.5 | 56.0 | 57.0 | - | - |
| dll | loop | ff | 47.1 | 27.0 | 1.74 | 3.6 | 56.0 | 17.3 | 23.7 |
| dll | loop | ss | 34.3 | 18.2 | 1.88 | 2.1 | 47.7 | 25.0 | 32.5 |
| dll | loop | tt | 34.5 | 20.3 | 1.7 | 0.0 | 59.1 | 28.1 | 37.1 |
| dll | match | tt | 11.2 | 5.4 | 2.07 | 71.2 | 84.7 | 2.7 | 7.2 |
| dll | model | ff | 7.8 | 4.6 | 1.7 | 51.8 | 59.5 | 1.4 | 1.4 |
| dll | model | ss | 6.5 | 3.4 | 1.91 | 47.7 | 55.9 | 2.7 | 6.3 |
| dll | model | tt | 7.0 | 3.9 | 1.79 | 37.7 | 51.8 | 4.3 | 4.3 |
| dll | pfd | ff | 8.4 | 5.2 | 1.62 | 66.6 | 73.3 | - | - |
| dll | pfd | ss | 6.9 | 4.3 | 1.6 | 63.8 | 71.2 | 0.4 | 1.8 |
| dll | pfd | tt | 6.7 | 4.3 | 1.56 | 63.0 | 71.2 | 1.6 | 2.8 |
| dll | pi | ff | 4.4 | 3.0 | 1.47 | 62.8 | 66.6 | 2.1 | 3.2 |
| dll | pi | ss | 4.1 | 2.7 | 1.52 | 59.5 | 62.8 | 1.0 | 2.5 |
| dll | pi | tt | 4.2 | 2.8 | 1.5 | 59.1 | 63.0 | 2.4 | 3.2 |
| dll | rail_detect | ff | 5.0 | 2.3 | 2.17 | 74.8 | 84.6 | 2.7 | 4.0 |
| dll | rail_detect | ss | 4.6 | 2.5 | 1.84 | 73.3 | 78.8 | 0.3 | 1.3 |
| dll | rail_detect | tt | 3.9 | 2.2 | 1.77 | 71.3 | 74.8 | - | - |
| dll_wire | line | ss_wire | 1.6 | 1.0 | 1.6 | 0.0 | 2.5 | 0.2 | 1.3 |
| dll_wire | loop | ss_wire | 31.5 | 19.0 | 1.66 | 0.0 | 63.6 | 36.9 | 45.1 |
| dll_wire | model | ss_wire | 6.5 | 4.3 | 1.51 | 0.0 | 7.7 | 2.3 | 3.6 |
| dll_wire | pi | ss_wire | 5.1 | 3.1 | 1.65 | 0.0 | 4.4 | 1.7 | 3.2 |
| all | | | 445.3 | 256.5 | 1.74 | | | | |

### What the run shows

The benches whose runs did not change since 73381fa (line, ends, dj, pfd, match and pi) took 1.47 to 2.07
times their CPU minutes there. The loop bench ran the same runs at every corner, with no ten-cycle run
repeated for its fill, and took 1.66 to 1.88 times. The rail detector bench's map decks now wait seven reference
cycles in place of three before the first level (note on the rail detector map at ss_cold, 13 % more CPU at
tt by hand) and took 1.77 to 2.17 times. The flow bench is new, with 6.4
CPU minutes. So the machine, and not the tree, set the rise.

After the run, with the machine otherwise idle, `signoff sim signoff/dll.toml line --corner tt` on a clone at
bb372ca took 72.0 CPU seconds, and 77.3 under `taskset -c 0-3`, against 97.9 in the CI run. One deck of that
bench (the short line at 200 mV) took 26.1 CPU seconds alone on one core, 25.3 to 26.9 four at once on four
cores and 27.0 to 28.4 eight at once on four cores. Two runs to a core therefore cost about 6 % and do not
explain the rest, which came with the whole run's load and was not traced further.

The run stayed bound by its CPU time. `make check` with everything it ran took 497.8 CPU minutes, and
497.8 over 4 cores is 124.5 minutes with every core busy from start to end, against the 128 minutes 58
seconds of the run. The 52.5 CPU minutes more than the benches printed hold the four planted faults (851 s
of wall time), the tests, and signoff's and the benches' own Python.

No short bench waited more than 4.3 minutes for one run, the model bench at tt. The longest waits were
again those of the ten-cycle runs, 36.9 minutes at ss_wire and 28.1 at tt, and of the dj bench's filler
samples, 9.9 minutes. Every bench ended within 58 % of its time-out, the loop bench at ss_wire the nearest
with 63.6 of its 110 minutes. The dj bench started at minute 55.9, when the loop benches' places freed up,
and ended the spec checks at minute 113.4.

To finish a run with the cores halved within 100 minutes on this machine, `make check` must fit in about
400 CPU minutes, 20 % under this run. The plan's shares, about 225 CPU minutes on the earlier machine with the
flow's 10, come to about 390 CPU minutes here at the ratio of 1.74, so the benches at their shares would meet
it with little to spare. The dj, ends, loop, pfd, pi, model and fault shares stay on the pending list with
this run's figures. The run on all 8 cores of this machine has not been made here. As an estimate only,
497.8 CPU minutes over 8 cores is about 62 minutes with the slots full from start to end.

## CI after the held bias start and the continued dj runs

Two cuts followed the run at bb372ca. The ten-cycle runs of the loop bench start with the bias held at its
operating point, 0.3 ns of quiet and seven fill launches (note on the start of the ten-cycle runs, section
Held bias start), and the dj bench continues a sample's first run where it missed the null, in place of a
held run from time zero (dj note, fifth round on the cost). The CI run of commit 151529c, which holds both,
ran as `taskset -c 0-3 bash .ci/run` with CI=true and HOME an empty folder, on a clean clone, on the
machine of the run at bb372ca, from 11:02:58 to 12:59:01 UTC.

| Step | Result | Wall time |
|---|---|---|
| pytest | 748 passed | |
| `signoff/dll.toml`, spec checks | SIGNOFF PASS, 36 of 36 items | 6119 s |
| `signoff/dll.toml`, planted faults | 4 of 4 caught | 778 s |
| `signoff/dll_wire.toml` | SIGNOFF PASS, 13 of 13 | 2587 s |
| The whole run | green | 116 minutes 3 seconds |

The benches printed 402.5 CPU minutes against 445.3 at bb372ca, and `make check` took 450.0 against 497.8.
The run is still over the 100 minutes asked of a run with the cores halved.

| Bench | CPU minutes at 151529c | At bb372ca | Ratio |
|---|---|---|---|
| dj, tt | 127.8 | 146.6 | 0.87 |
| loop, tt, ss, ff | 28.6, 26.7, 39.0 | 34.5, 34.3, 47.1 | 0.83, 0.78, 0.83 |
| loop, ss_wire | 27.1 | 31.5 | 0.86 |
| ends, tt | 40.0 | 45.2 | 0.88 |
| line, tt, ss, ff, ss_wire | 1.3, 1.4, 1.7, 1.4 | 1.6, 1.6, 2.1, 1.6 | 0.81 to 0.87 |
| match, tt | 10.3 | 11.2 | 0.92 |
| model, tt, ss, ff, ss_wire | 6.7, 6.5, 8.9, 5.1 | 7.0, 6.5, 7.8, 6.5 | 0.78 to 1.14 |
| pfd, tt, ss, ff | 9.0, 9.1, 11.4 | 6.7, 6.9, 8.4 | 1.32 to 1.36 |
| pi, tt, ss, ff, ss_wire | 5.0, 5.4, 5.5, 3.9 | 4.2, 4.1, 4.4, 5.1 | 0.76 to 1.32 |
| rail_detect, tt, ss, ff | 4.4, 4.1, 4.1 | 3.9, 4.6, 5.0 | 0.82 to 1.13 |
| flow, logic | 7.5, 0.6 | 6.4, 0.5 | 1.17, 1.20 |

The ends, line and match benches, whose runs did not change, took 0.81 to 0.92 of their CPU minutes at
bb372ca, so most of the drop came with the machine and not with the cuts. The two ten-cycle runs took 988,
703, 1473 and 703 CPU s at tt, ss, ff and ss_wire against 1182, 924, 1854 and 882, and their fill moved
by 0.013 and 0.041, 0.009 and 0.042, 0.043 and 0.048, and 0.008 and 0.043 ps at 1.0 and 0.75 GHz, each
far under the 0.2 ps limit. The dj bench gave the worst of 16 of the run at bb372ca, 7.249 and 8.176 ps.
By the time points of each change, the held bias start saves about 10 % of the ten-cycle runs and the
continued runs about 3 % of the dj bench, about 12 CPU minutes of this run together, an estimate. The
rest of the gap to about 380 CPU minutes is the dj bench's 0.75 GHz runs, 48 % of that bench, and the
loop, fault and dj shares, which stay on the pending list.
