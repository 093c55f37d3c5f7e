# Settling gain at ss_cold

## What was seen

At ss devices, -40 °C, 0.665 V and passives at 1.15 (the crossing `ss_cold`), the loop bench locked at
both reference ends, but at 1.0 GHz in band 0 the settling run read G 0.0975. The ten-cycle run on
transistors decayed by 0.9362 a cycle (G 0.0638), and the model's run from the same start by G 0.0679.
The behavioural line was within 0.26 % of the short line and its delay gain at lock within 1.8 %. The
design review's finding 43 reports these figures, and an earlier run on commit 27a8449 read 0.0916 there
(crossings note). So at this crossing the settling run, which sets the rows `bandwidth_loop` and
`static_phase_error`, did not stand for the transistor loop.

The run was repeated with `build/venv/bin/python benches/dll.py loop --corner ss_cold` on commit 86eb74c,
with the schematic netlists, and gave the same figures to the last digit (table below).

## Experiments

Each short deck below is a copy of that run's settling deck at one end, with one change, run for 16
reference cycles after pd_en rises at a 3 ps step. You make them with
`build/venv/bin/python scripts/settling_start.py DECK NAME [--delay SECONDS] [--loads SCALE] [--initial LINE]`,
which also saves the pump's replica amplifier output (`xtop.xcp.vbp`) and prints, for each pairing, the
phase error, its ratio to the one before, the launch's line delay and the control. Every run here was made
on commit 86eb74c's circuits and bench, at ss_cold.

### Where the fast decay sits

The settling run at 1.0 GHz read these phase errors in its first ten pairings, in ps.

| Pairing | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| Error | 17.59 | 14.16 | 9.85 | 7.86 | 7.18 | 6.71 | 6.28 | 5.88 | 5.51 | 5.16 |
| Ratio to the one before | | 0.805 | 0.696 | 0.798 | 0.914 | 0.934 | 0.936 | 0.937 | 0.937 | 0.937 |

From the fifth pairing on the errors fall by 0.934 to 0.945 a cycle, as the ten-cycle run does (0.9335
to 0.9400). The bench's fit of one decay and a constant begins at the largest error after the first
pairing. Begun at pairings 1, 2, 3, 4 and 5 of this run it reads G 0.0975, 0.0747, 0.0676, 0.0664 and
0.0660. So the high G comes from the fast fall over pairings 1 to 3, and the loop's own decay agrees.

### Candidates

| Candidate | Deck or data | Figure | Verdict |
|---|---|---|---|
| Control range of the fit | Short line of band 0, delay gain from the bench's quadratic in log delay | 2.15 ps/mV at the settling start (0.3527 V), 2.22 at lock (0.3473 V), 2.04 at the ten-cycle run's held control (0.3621 V) and 2.08 at its end (about 0.3585 V) | 5 to 9 % apart, against 53 %, not the cause |
| Model's G over the same range | Loop bench figures | 0.0683 at lock, 0.0663 at the held control | 3 % apart, not the cause |
| Start of the fit | Settling run above, fit begun later | 0.0975 from pairing 1, 0.0664 from pairing 4 | the fast fall sets G |
| Bias settling from uic | Line delay of each launch before enable | 982.40 ps for the second launch, 982.35 to 982.44 ps for the next ten (deck with pd_en 10 ns later) | the bias had settled by the second launch |
| Pump at start-up | Pump replica amplifier output and control at each pairing | 0.461 V at pairing 0, 0.391 and 0.323 V at pairings 1 and 2, 0.308 V from pairing 3 on. The control fell 4.4 mV over pairings 0 to 3 and then 0.2 mV a pairing | the cause |
| Smooth line's load on vbn and vbp | AC run of one scaled transistor stage, in low and high | 15.5 fF on vbn and 47.9 fF on vbp at tt, 13.1 and 38.9 fF at ss_cold, against 2.0 and 9.0 fF a stage in the smooth line | the smooth line loads the bias 5 to 8 times too little, see below |

### Short decks

| Deck at ss_cold | Change | Ratios of successive errors | Pump replica output at pairing 0 | CPU s |
|---|---|---|---|---|
| 1.0 GHz, as the bench | none, pd_en at 2.625 ns | 0.805, 0.696, 0.798, 0.914, then 0.934 to 0.943 | 0.461 V | 45.9 |
| 1.0 GHz | `.ic` of the pump replica output at its settled 0.307 V | 0.795, 0.659, 0.654, 0.829, then 0.934 to 0.946 | 0.495 V | 36.8 |
| 1.0 GHz | pd_en 10 ns later | 0.954, then 0.933 to 0.935 | 0.307 V | 67.1 |
| 1.0 GHz | pd_en 5 ns later, after the eighth launch | same errors as 10 ns later within 0.01 ps | 0.307 V | 46.0 |
| 1.0 GHz | smooth line's bias loads five times (160 and 720 fF) | first pairing -252.9 ps with the line not yet filled, then 0.932 to 0.935 from pairing 6 | 0.442 V | 38.9 |
| 0.75 GHz, as the bench | none, pd_en at 3.499 ns | 1.106, 0.959, then 0.894 to 0.908 | 0.389 V | 46.9 |
| 0.75 GHz | pd_en 6.67 ns later, after the eighth launch | 0.924, then 0.892 to 0.906 | 0.312 V | 60.8 |

## Cause

The settling run starts from uic and raised pd_en a quarter period after the third launch, at 2.6 ns at
1.0 GHz. The pump's replica amplifier, which sets the gate of the up source (`Nupsrc`), comes up from uic
with its 100 fF compensation capacitor to the supply uncharged, so its output starts at the supply.
At ss_cold it falls from 0.66 V at about 70 mV/ns and reaches its settled 0.308 V only 6 ns after the
start. Until then the up source is weak, so each pairing leaves net down charge on the control. Over the first three
pairings the control fell 4.4 mV, against 1.4 mV in the deck with pd_en after the eighth launch, and
at pairing 3 the error stood 6.8 ps under that deck's.

At 1.0 GHz the run starts short, so that step falls the same way as the decay, and the fit that begins at
pairing 1 reads it as a fast decay. At 0.75 GHz the run starts long, the step first makes the error larger
(-25.3 to -28.0 ps), and the fit begins at that largest error, so the step moved G there by little. A
`.ic` on the amplifier output does not help, because its inner nodes start at 0 V and drive it up again.

The ten-cycle runs hold the reference low for 1.5 ns and fill the line for eight launches before pd_en
rises, 9.1 ns after the start at 1.0 GHz. Their pump therefore had 9.1 ns to settle, against the 6 ns
it took in the settling top. Their decks do not save the pump's nodes, so this was not measured there.

## Fix

The settling run now raises pd_en at the time of the ten-cycle runs (`enable_time` in
`benches/dll.py`). The reference stays low for 1.5 ns, eight launches fill the line, and pd_en rises a
quarter period after launch 7 leaves tap 0. That is 9.125 ns at 1.0 GHz and 11.66 ns at 0.75 GHz, 3 ns
or more after the pump settled at ss_cold. The short deck with pd_en after the eighth launch and no quiet
time gave the same errors as one with pd_en 10 ns later, so the quiet time is margin. The settling G, its
fit and the run length are unchanged. `tests/test_loop_lengths.py` checks that the settling run's pd_en
rises at the ten-cycle run's time, later than 6.6 ns plus a period, between two tap 0 launches.

The smooth line's bias loads were not changed. They come from an AC run of the stage before it was
scaled five times, so the settling top's bias drives 5 to 8 times less gate load than the whole top's.
In the short deck with five times the load the steady ratio stayed at 0.932 to 0.935. Short decks of
the run on 0888441 below, with its start and the loads 5.3 times, decayed from pairing 1 to 9 toward the
run's static phase error by G 0.0715 against 0.0706 with the smooth line's loads at 1.0 GHz, and by
0.1053 against 0.1024 at 0.75 GHz (55.0, 54.1, 65.7 and 57.0 CPU s), where the ten-cycle runs read 0.0638
and 0.1166. So the load moves G by 1 to 3 % at ss_cold. A heavier load slows the bias in the fit runs of the behavioural line, which wait
only 0.8 ns after each control step, so a new load must be set together with those waits and checked at
every corner.

## Figures after

The run `build/venv/bin/python benches/dll.py loop --corner ss_cold` on commit 0888441 (schematic
netlists) gave these figures beside the run on commit 86eb74c.

| Figure | 86eb74c | 0888441 |
|---|---|---|
| locked | 1 | 1 |
| spe_ps, settling run | 0.751 | 0.736 |
| bandwidth_mhz, settling run | 15.511 | 11.779 |
| model_error_pct | 14.37 | 14.36 |
| 1.0 GHz: G of the settling run, steady G of the ten-cycle run, steady G of the model run | 0.0975, 0.0638, 0.0679 | 0.0693, 0.0638, 0.0679 |
| 1.0 GHz: settling G against the steady G and the model run | +52.8 %, +43.6 % | +8.6 %, +2.1 % |
| 1.0 GHz: settling errors of pairings 0 to 4 | 17.59, 14.16, 9.85, 7.86, 7.18 ps | 17.65, 16.84, 15.74, 14.70, 13.72 ps |
| 1.0 GHz: settling cycles, movement, static phase error | 61, 0.47 ps, 0.75 ps | 71, 0.45 ps, 0.74 ps |
| 0.75 GHz: G of the settling run, steady G of the ten-cycle run, steady G of the model run | 0.0975, 0.1166, 0.0999 | 0.0987, 0.1166, 0.0999 |
| 0.75 GHz: settling G against the steady G and the model run | -16.4 %, -2.4 % | -15.4 %, -1.2 % |
| 0.75 GHz: settling cycles, movement, static phase error | 62, 0.48 ps, -0.15 ps | 60, 0.47 ps, -0.14 ps |
| CPU of the settling runs, 1.0 and 0.75 GHz | 146.7, 184.8 s | 185.0, 198.3 s |
| CPU of the bench | 1139.7 s | 1186.8 s |

The ten-cycle runs and the model's runs did not change. The settling G now lies within 9 % of the
transistors' steady decay and within 2.1 % of the model's run at 1.0 GHz, and within 16 % and 1.2 % at
0.75 GHz. From the second pairing on, the settling run's errors fall by 0.933 to 0.937 a cycle at 1.0 GHz and
by 0.892 to 0.910 at 0.75 GHz. So the settling top now sits near the model's run at both ends, and what
is left is the difference between the model and the whole top that the row `model_agreement` measures.
The row `bandwidth_loop` at ss_cold now reads 11.8 MHz, from the 0.75 GHz end.

## Runs at tt, ss and ff

The loop bench ran with `signoff sim signoff/dll.toml loop --corner CORNER` at tt, at ss (with `--out
build/signoff/loop_ss`) and at ff (with `--out build/signoff/loop_ff`), on commit 0888441 for tt and ss
and on a42a0d1 for ff, whose bench is that of 0888441. They ran on the schematic netlists, side by side
with other loop benches on the 8 cores. Every row was met. The column before each is the run of the cost note on commit 9367be5, the first with
settling runs that end once settled, as these do.

| Figure | tt on 9367be5 | tt on 0888441 | ss on 9367be5 | ss on 0888441 | ff on 9367be5 | ff on a42a0d1 |
|---|---|---|---|---|---|---|
| Row `lock` | 1 | 1 | 1 | 1 | 1 | 1 |
| Row `static_phase_error`, spe_ps | 0.300 | 0.301 | 1.066 | 1.054 | 0.286 | 0.286 |
| Row `bandwidth_loop`, bandwidth_mhz | 15.027 | 15.040 | 8.349 | 8.350 | 26.044 | 26.040 |
| Row `model_agreement`, model_error_pct | 9.41 | 9.42 | 6.45 | 6.45 | 16.61 | 16.60 |
| Settling cycles run of the planned, 1.0 and 0.75 GHz | 59 of 65, 50 of 60 | 59 of 65, 50 of 60 | 78 of 99, 74 of 93 | 80 of 99, 74 of 93 | 42 of 48, 34 of 45 | 42 of 48, 34 of 45 |
| 1.0 GHz: G of the settling run, steady G of the ten-cycle run, of the model run | | 0.0870, 0.0880, 0.0879 | | 0.0468, 0.0467, 0.0464 | | 0.1616, 0.1595, 0.1540 |
| 0.75 GHz: the same | | 0.1260, 0.1484, 0.1344 | | 0.0700, 0.0771, 0.0721 | | 0.2182, 0.2743, 0.2288 |
| CPU of the settling runs, 1.0 and 0.75 GHz | | 157.4, 157.7 s | 143, 174 s | 182.1, 215.1 s | 144, 150 s | 156.0, 164.7 s |
| CPU of the bench | 1166.5 s | 1193.2 s | 850.7 s | 1047.5 s | 1514.4 s | 1441.1 s |

The settling G lies within 1.3 % of the steady decay and within 4.9 % of the model's run at 1.0 GHz at
the three corners. At 0.75 GHz it lies 15.1, 9.2 and 20.5 % under the steady decay at tt, ss and ff, and
within 6.3, 2.9 and 4.6 % of the model's run. The CPU times depend on the load of the machine, and the
ten-cycle runs, which did not change, took 347 and 423 s at tt, 249 and 302 s at ss and 436 and 549 s at
ff here, against 348 and 426 s, 199 and 251 s and 453 and 577 s on 9367be5.

So at ff and 0.75 GHz the settling G misses the steady decay of the transistors by 20.5 %, over the
row's 20 %, as it did before the change (the same bandwidth_mhz on 9367be5). There the settling top
follows the model, and the whole top decays faster than both, which is the part of each correction that
reaches later launches through the bias (the design review's finding 42). The smooth line's light bias
load takes a small part in it. A short deck of this ff run's 0.75 GHz settling deck, at its 2 ps step,
decayed from pairing 1 to 9 toward the run's static phase error (-0.005 ps) by G 0.2205 with the smooth
line's loads and by G 0.2323 with them 5.3 times,
near the measured load of the scaled stage on vbp (91.7 and 90.7 CPU s).

Short decks of this run's settling decks with the former start (pd_en at 2.625 ns, no quiet time) show
why ss moved a little. There the pump's replica output stood at 0.381 V at pairing 0 against its settled
0.337 V, and the errors at 1.0 GHz fell by 0.925 and 0.931 over the first two pairings and then by 0.955,
against 0.971 and then 0.955 with the new start. At tt the replica had settled by pairing 0 (0.354 V),
and the errors agree with the new start within 0.05 ps.

| Short deck, 16 cycles after enable | Ratios of successive errors | Pump replica output at pairing 0 | CPU s |
|---|---|---|---|
| ss, 1.0 GHz, former start | 0.925, 0.931, then 0.954 to 0.957 | 0.381 V | 39.6 |
| ss, 1.0 GHz, pd_en after the third launch and the quiet time | 0.971, then 0.955 to 0.957 | 0.337 V | 41.7 |
| ss, 0.75 GHz, the same | 0.946, then 0.927 to 0.930 | 0.343 V | 50.3 |
| tt, 1.0 GHz, former start | 0.941, then 0.909 to 0.917 | 0.354 V | 40.1 |
| tt, 1.0 GHz, pd_en after the third launch and the quiet time | 0.937, then 0.909 to 0.917 | 0.354 V | 40.9 |
| tt, 0.75 GHz, the same | 0.899, then 0.869 to 0.897 | 0.363 V | 50.6 |

## CI run at 73381fa

The CI run at commit 73381fa (`.ci/run`, schematic netlists) is the first with the later enable, the
asymptote of the settling decay as the static phase error and the bias shares in the model together. Its
loop benches ran under signoff at tt, ss, ff and ss_wire. The settling G is set against the steady decay
of the transistors' ten-cycle run and the model run's steady G at each end.

| Figure, CI run at 73381fa | tt | ss | ff | ss_wire |
|---|---|---|---|---|
| Row `bandwidth_loop`, bandwidth_mhz | 15.04 | 8.35 | 26.04 | 8.296 |
| Settling cycles, 1.0 and 0.75 GHz | 59 and 50 | 80 and 74 | 42 and 34 | 82 and 75 |
| 1.0 GHz: G of the settling run, steady G of the ten-cycle run, steady G of the model run | 0.0870, 0.0860, 0.0906 | 0.0468, 0.0454, 0.0470 | 0.1616, 0.1562, 0.1648 | 0.0463, 0.0446, 0.0468 |
| 1.0 GHz: settling G against the steady G and the model run | +1.2 %, -4.0 % | +3.1 %, -0.4 % | +3.5 %, -1.9 % | +3.8 %, -1.1 % |
| 0.75 GHz: G of the settling run, steady G of the ten-cycle run, steady G of the model run | 0.1260, 0.1473, 0.1419 | 0.0700, 0.0764, 0.0740 | 0.2182, 0.2718, 0.2582 | 0.0695, 0.0756, 0.0722 |
| 0.75 GHz: settling G against the steady G and the model run | -14.5 %, -11.2 % | -8.4 %, -5.4 % | -19.7 %, -15.5 % | -8.1 %, -3.7 % |

The settling G, the settling cycles and bandwidth_mhz at tt, ss and ff are those of the runs above on
0888441 and a42a0d1. The transistors' steady G lies 0.7 to 2.8 % under theirs, because it is now measured
toward the asymptote of the settling run, and the model run now carries the bias shares (note on the
two-run form, section Delay of the correction through the bias). So at ff and 0.75 GHz the settling G lies
19.7 % under the transistors' steady decay, against 20.5 % in the run on a42a0d1, and 15.5 % under the
model run, against 4.6 % there. With the shares the model run moved toward the whole top and away from the
settling top at 0.75 GHz at tt, ss and ff. That fits the smooth line's light bias loads of the fix, but
no run measured it apart. At 1.0 GHz the settling G lies within 3.8 % of the steady decay and within
4.0 % of the model run.

The figures at ss_cold in this note come from the runs on 86eb74c and 0888441, before the asymptote and
the bias shares. The loop bench has not run at ss_cold with those two, and the other crossings have not
been run with the later enable.

## Left open

- The smooth line's loads on vbn and vbp, see the fix.
- The loop bench ran at ss_cold with the asymptote and the bias shares, and at the other crossings with the
  later enable, in the third round of the crossings note. The settling G lies within 11.1 % of the steady
  decay at 1.0 GHz everywhere, and 8.5 to 20.1 % under it at 0.75 GHz, over 20 % only at ff_high_passives.
- The whole transistor loop (`benches/dll.py whole`) raises pd_en after five cycles from uic, at 5.25 ns
  at 1.0 GHz. It runs at typical, where the pump's replica had settled by 3.6 ns in the short deck above.
  Its start at other corners was not checked.
- The note on the slow-corner settling run names a start-up step at the first pairing at ss and 0.75 GHz.
  Whether it came from the pump's start-up was not checked.
- At 1.0 GHz the behavioural line before enable ran 982.4 ps, not the 990 ps that its start at 0.99 of a
  period aims at, so the run starts from 17.6 ps. The start control is interpolated along straight lines
  between the fit's three points, 66 mV apart, and a quadratic in log delay through them gives 983.8 ps at
  the control at enable (0.3527 V). The rest, about 1.4 ps, was not traced.
