# Phase interpolator

This note gives the design choices of the interpolator `pi`, the runs that set its sizes, and its
figures in its own bench and in the top. The README's section on the interpolator has the codes, and the datasheet has the ports.

## Design

| Part | Choice | Reason |
|---|---|---|
| Tap inputs | One inverter of 1 fin a side on each tap, feeding its leaf of both trees | The tap sees the same gate whether it is selected or not, at the least load. The selected leaf only loads the inverter's output |
| Muxes | Two 8:1 trees of 1-fin transmission gates on sel, mux B's leaf i on tap i+1 (mod 8) | 56 devices for both muxes, and mux B needs no adder for sel+1 |
| Shaping | A 2-fin inverter after each tree into 20 kΩ and 4 fF | The blend is linear only while its inputs are slower than the 125 ps spacing. An RC spreads over the corners as rfac and cfac do, less than a starved device |
| Blend | Binary slices of 1, 2, 4 and 8 fins on each mux, one of each pair on, enables at the rails, a constant 1-fin slice on mux A, 20 fF on the blend node | The weights add to 16, so code (k, 15) steps to (k+1, 0) by one unit. An enabled slice holds its inner node at the rail |
| Dummy slice | An always-off 1-fin slice on mux B | Both mux outputs carry the same gates |
| Output | Inverters of 1, 1 and 2 fins | Restores the slow blend edge and drives 1 fF of wire and the 4 fF load |
| Decode | One 1-fin inverter a code bit | Binary slices need only the complements |

The cell has 136 transistors. Each tap's interpolator input loads it with 0.11 fF at typical (charge over
the swing of a 0 to 0.7 V edge on `pi_dummy`, by hand), so the stand-in gate load of the line's dummy
stages grew from 1.8 to 1.91 fF, and the settling run's load-only swaps `pi_load` and `pi_dummy_load`
carry 0.11 fF a tap.

## Bench

The pi bench runs the short line of the model bench at mid-window in all 16 bands, takes the band nearest
T/8 a stage at 1.0 GHz, runs that band at both window ends, and interpolates the 20 to 80 % time of tap 1
at one period. The eight tap sources are linear ramps with that 20 to 80 % time, through 50 Ω, at 1.0 GHz
and 50 % duty.

The bench runs at 1.0 GHz, where the steps are smallest in picoseconds, so that is the end nearer a
step of zero for the binding row. The 0.75 GHz end bends the code more, so the stretch row reads low at
1.0 GHz. By-hand runs of codes 0 to 17 on the committed cell with a 1336 ps period and a 177 ps tap ramp
gave these steps and INL over those codes, against the same runs at 1.0 GHz with a 133 ps ramp.

| Corner | 1.0 GHz, steps | 1.0 GHz, INL | 0.75 GHz, steps | 0.75 GHz, INL |
|---|---|---|---|---|
| tt | 6.1 to 10.5 ps | 2.70 ps | 7.9 to 12.1 ps | 3.32 ps |
| ss | 6.1 to 11.7 ps | 3.71 ps | 8.2 to 14.0 ps | 3.24 ps |
| ff | 6.0 to 9.3 ps | 2.20 ps | 6.2 to 14.3 ps | 8.82 ps |

A copy of the bench with a 1328 ps period (0.753 GHz, so that T/8 stays on the picosecond grid) ran all
128 codes at ff by hand on commit 5e17b43 (`benches/pi.py --corner ff` in the copy). It locked the short
line in band 15 with a tap edge of 105.3 ps from 20 to 80 %, and gave monotonic 1, an INL of 9.07 ps
at code 99, steps of 6.31 to 14.13 ps with a mean of 10.38 ps, in 305 CPU seconds.

Each code changes a quarter period before a rising edge of tap sel, when every tap that the old and new
codes select is low, and is held two periods. Its edge is the first rising edge of clk_retime after the
second launch, which must come before the next change. The phase of each edge is taken from the last
rising edge of tap 0 before it. Successive phases give the steps, wrapped into half a period either way,
and the steps with the closing one from code 127 to code 0 must turn once around the period. The INL is
the largest distance from the line of slope T/128 with a least-squares offset. The tests are in
`tests/test_pi.py`.

On the first form of the cell the steps from code 0 to code 17 at 4 ps came within 0.1 ps of a run at
2 ps at tt, in about half the CPU time, so the bench runs at 4 ps and repeats a run that stops on its
step at 2 and then 1 ps.

## Runs side by side

The bench first ran all 128 codes in one transient of 259.9 ns. It took about 3 CPU minutes a corner and,
as one ngspice run, about 3 minutes of wall time after the lock point, which set the wall time of the
planted interpolator fault in the sign-off run. The codes now run as eight transients of 16 consecutive
codes, codes 0 to 15, 16 to 31 and so on, side by side. Each is 33.0 to 33.9 ns long, 268 ns in all.

| Choice | Reason |
|---|---|
| Eight runs of 16 codes | Each run then takes about a ninth of the old transient's wall time, and all eight fit the 8 processor slots of the machine |
| The first code of each run stands from time zero and is measured on its second launch, like every code | The code's own two periods stay as they were |
| One period from the start to the first launch, in place of three | The supply ramps up in 100 ps and the shaping nets settle in about 80 ps, so one period leaves the first launch of each run settled. The one-period runs gave the same phase at the first code of each run to 0.006 ps (below) |
| Each run has its own retry at 2 and then 1 ps | A run that stops on its time step repeats only its own 16 codes |

Every code keeps its two reference periods, the 4 ps step and the measurement on its second launch. The
phases of the eight runs join in code order, and the steps across a run boundary (code 15 to 16 and so
on) come from two runs whose tap sources are the same, so every phase is taken from tap 0 as before.

These runs were `signoff sim signoff/dll.toml pi --corner tt`, before on commit 6fc4efa and after on
commit d537a27, each on the machine shared with the benches of other work trees, from the schematic. The
phases of all 128 codes were read from both runs' waves. The first codes of the runs after (16, 32 and
so on) moved by 0.0045 to 0.0058 ps, and every other code by less than 0.00001 ps.

| Figure | Before, one transient | After, eight runs |
|---|---|---|
| monotonic | 1 | 1 |
| inl_ps | 2.9548 | 2.9545 |
| step_min_ps | 6.1146 | 6.1146 |
| step_max_ps | 10.481 | 10.485 |
| step_mean_ps | 7.7905 | 7.7905 |
| worst_code, smallest_step_code | 0, 1 | 0, 1 |
| latency_code0_ps | 307.27 | 307.27 |
| cpu_seconds (ngspice) | 182.1 | 176.5 |
| Wall time of the bench | 253 s | 255 s |

At ff the bench ran after the change as `signoff sim signoff/dll.toml pi --corner ff` on commit 4fc078a,
which has the same bench as d537a27, with most cores free. It took 45 s of wall time and 159.9 CPU s,
against 208.0 CPU s in the CI run at f0109c1, whose bench is the one before. It gave monotonic 1, inl_ps
2.2470 (2.2470 before), steps of 6.1557 to 8.9955 ps (6.1559 to 8.9951 before) and a mean of 7.8026 ps,
worst code 99 and a delay of code 0 of 217.05 ps, as before. The smallest step moved from code 1 to code
17, because the first steps of the sels lie within 0.001 ps of each other and code 16 now starts a run.
The ss and ss_wire corners were not run after the change.

At tt both wall times were set by the other work trees, whose runs held 7 of the 8 processor slots for most of
both runs, so the eight runs after the change ran mostly one at a time. The first of them, which had a
slot at once, took 22 s of wall time, and the lock point before the codes takes about 20 s, so with the
cores free the bench should take about 45 s. That is an estimate from those two parts, not a measured
wall time. The CPU time changed by less than the spread between runs on the shared machine, although the
runs hold 268 ns of simulated time against 259.9 ns.

## Shaping runs

These were by-hand runs of codes 0 to 17 at 1.0 GHz with a 133 ps tap ramp. The first row is the cell as
committed. The others are copies with the values below that lack the 0.15 fF wires of the two buffer
outputs. Each figure is the smallest and largest step in ps.

| Shaping resistor | Blend node | ss | ff |
|---|---|---|---|
| 20 kΩ | 20 fF (committed) | 6.1 to 11.7 | 6.0 to 9.3 |
| 30 kΩ | 20 fF | 5.6 to 12.6 | 6.2 to 10.4 |
| 20 kΩ | 35 fF | 6.0 to 11.3 | 6.0 to 9.2 |
| 12 kΩ | 30 fF | 6.4 to 10.8 | 5.3 to 9.9 |
| 12 kΩ | 45 fF | 6.2 to 10.3 | 6.2 to 9.0 |
| 8 kΩ | 45 fF | 6.6 to 9.9 | 5.3 to 10.2 |
| 10 kΩ | 70 fF | 4.5 to 10.8 | 6.8 to 8.9 |
| 14 kΩ | 70 fF | 2.6 to 12.6 | 6.8 to 8.5 |
| None, a 1-fin buffer on 4 fF | 20 fF | 5.8 to 10.4 | 3.3 to 15.1 |

A faster input edge straightens the slow corner and bends the fast one, and the converse, because the
phase spacing stays 125 ps while every delay of the cell doubles from ff to ss. No value tried met 3 ps
at both. The note on the interpolator inputs at the slow corner gives the first form of the cell.

## Figures

The pi bench ran as `signoff sim signoff/dll.toml pi --corner C` on commit 6785cd4, and at ss_wire by
hand as `build/venv/bin/python benches/pi.py --corner ss_wire` on 6333161, which has the same cell and
bench. Every figure is from the schematic.

| Figure | tt | ss | ff | ss_wire |
|---|---|---|---|---|
| Lock band and control of the short line at 1.0 GHz | 5, 0.360 V | 1, 0.344 V | 10, 0.367 V | 1, 0.354 V |
| Tap 1 edge from 20 to 80 % | 79.9 ps | 77.5 ps | 80.0 ps | 78.1 ps |
| monotonic | 1 | 1 | 1 | 1 |
| inl_ps | 2.95 | 4.27 | 2.25 | 4.27 |
| Smallest step | 6.11 ps | 6.03 ps | 6.16 ps | 6.03 ps |
| Largest step | 10.48 ps | 11.77 ps | 9.00 ps | 11.77 ps |
| Mean step | 7.79 ps | 7.78 ps | 7.80 ps | 7.78 ps |
| Delay of code 0 after its launch | 307 ps | 430 ps | 217 ps | 430 ps |
| CPU time | 258 s | 231 s | 262 s | 266 s |

The interpolator's wires carry no wfac, so at ss_wire only the tap edge differs from ss, and it rounds to
the same 130 ps ramp, so the two runs match. The smallest step is the first of each sel, and the largest
the one from weight 15 to the next sel. The worst INL at tt and ss lies at code 0, at ff at code 99.

## In the top

The top holds the interpolator at code 72 with `pi_dummy` on tap 8 and 4 fF on clk_retime. On commit
6785cd4 `signoff sim signoff/dll.toml line --corner tt` gave 1.61 to 6.89 GHz, an overlap of 86.7 % and
lock points at 0.52 and 0.45 of the window, in 55 CPU seconds. `signoff sim signoff/dll.toml loop
--corner tt` locked at both ends with a static phase error of 0.155 ps, a bandwidth of 14.95 MHz, a model
error of 9.18 % and 2.579 mW at 4.0 GHz out with the interpolator running, against 2.55 mW without it in
the last CI run. The top holds 1330 transistors and the settling top 340. The bench took 1990.6 CPU
seconds, more than before because both ten-cycle runs stopped on their 3 ps step (note on the ten-cycle
stop at typical).

## Planted fault

`tests/faults/pi_weight_bits_swapped.patch` wires the enables of the 4-unit and 8-unit slices to each
other's weight bit. On a patched copy of commit 6333161, `signoff sim signoff/dll.toml pi --corner tt`
gave monotonic 0, a smallest step of -55.9 ps at code 72 and an INL of 32.7 ps, and the row pi_monotonic
failed.
