# Time step of the settling and ten-cycle runs

## What was seen

The settling run of the loop bench was first set to a 5 ps largest step, which is 50 steps an output
cycle at 4 GHz, because its only transistors are the PFD, pump, bias and detector. At typical
(`benches/dll.py loop --corner tt`) both reference ends stopped with a time step too small 2.4 ns into
the run, and ngspice named node `pd_en`. It warned of a singular matrix at an internal node of the
retiming latch in the PFD just before. A 3 ns copy of the deck stopped the same way at 3 ps and at 4 ps,
at 1.93 ns, just after the first tap 4 edge that follows the rise of pd_en.

## Cause

The stop came with the PFD that retimes pd_en on tap 4, at the first tap 4 edge that sets its retiming
flop. The singular matrix was reported at an internal node of `Nretimelatchp` in that PFD, a tap 4 load device that
has its drain and source tied to vss. The exact cause was not isolated, and the same step was not tried
on the whole top with this PFD.

## Fix

The settling run and the fit runs of the behavioural line take the same 2 ps largest step as the
transistor runs, and a stop is tried again at 1 ps. At 2 ps no settling run stopped at tt.

## A 3 ps step on the scaled stage

The loop bench took 34 to 45 CPU minutes a corner in the CI run at commit 81bc542, over its share of 30.
Copies of that run's decks, and for the default tolerance at 3 ps and the ff run at 0.75 GHz copies of the
same decks from the loop bench run on commit 27a8449, and for the ff settling runs at 2.5 ps copies from
the CI run at commit 10008f6, were run again by hand with other steps and options,
one ngspice run each, with four to eight runs on the 8 cores. Each was compared with the CI run of the
same deck at 2 ps unless its row names another run.

| Deck | Step and charge tolerance | Result | CPU s | Time points against 2 ps | Against the run at 2 ps |
|---|---|---|---|---|---|
| Settling run, tt, 1.0 GHz, 79 cycles | 3 ps | runs to its end | 281 | 68 % | errors within 0.19 ps, last 20 within 0.10 ps, static phase error 0.04 against 0.12 ps |
| Same | 3 ps, `chgtol=1e-16` | runs to its end | 289 | 68 % | errors within 0.24 ps, static phase error 0.10 ps |
| Same | 4 ps, `chgtol=1e-16` | stops at 8.40 ns on node pd_en | 23 | | |
| Settling run, tt, 0.75 GHz, 65 cycles | 3 ps | runs to its end | 230 | 67 % | errors within 0.28 ps, static phase error -0.14 against -0.23 ps |
| Settling run, ss, 1.0 GHz, 126 cycles | 3 ps | runs to its end | 404 | 68 % | errors within 0.20 ps, last 20 within 0.02 ps |
| Same | 3 ps, `chgtol=1e-16` | runs to its end | 382 | 68 % | errors within 0.20 ps |
| Same | 4 ps, `chgtol=1e-16` | runs to its end | 329 | 52 % | errors within 0.72 ps, movement 0.25 against 0.10 ps |
| Settling run, ss, 0.75 GHz, 102 cycles | 3 ps | runs to its end | 350 | 67 % | errors within 0.20 ps, static phase error the same to 0.01 ps |
| Settling run, ff, 1.0 GHz | 3 ps (the header's `chgtol=1e-16`) | stops at 2.89 ns on node pd_en | 14 | | |
| Same | 3 ps, with 1 fF on pd_en | stops at the same time | 14 | | |
| Settling run, ff, 0.75 GHz | 3 ps (the header's `chgtol=1e-16`) | stops at 8.53 ns on node pd_en | 31 | | |
| Settling run, ff, 1.0 GHz | 3 ps with `itl4` of 20, 50 or 200, `method=gear`, `rshunt=1e12`, or `abstol=1e-13 vntol=1e-7` | stops at 2.89 ns on node pd_en in each | 13 to 18 | | |
| Same | 3 ps, pd_en driven through 1 kΩ with 1 fF | stops at 5.39 ns on node pd_en | 26 | | |
| Same | 3 ps, `chgtol=1e-17` | stops at 20.4 ns on node pd_en | 122 | | |
| Settling run, ff, 1.0 GHz, 48 cycles | 2.5 ps (the header's `chgtol=1e-16`) | stops at 2.90 ns on node pd_en | 16 | | |
| Settling run, ff, 0.75 GHz, 45 cycles | 2.5 ps (the header's `chgtol=1e-16`) | stops at 13.85 ns on node pd_en | 65 | | |
| Ten-cycle run, tt, 1.0 GHz | 3 ps, `chgtol=1e-16` | runs to its end | 325 | 80 % | phase errors within 0.06 ps, fill delays within 0.06 ps |
| Same | 2.5 ps, `chgtol=1e-16` | runs to its end | 413 | | |
| Ten-cycle run, tt, 0.75 GHz | 3 ps, `chgtol=1e-16` | stops at 6.57 ns on node ref | 102 | | |
| Same | 2.5 ps, `chgtol=1e-16` | runs to its end | 529 | | |
| Same | 3 ps, `chgtol=1e-17` | runs to its end | 800 | | |
| Ten-cycle run, ss, 1.0 GHz | 3 ps, `chgtol=1e-16` | runs to its end | 254 | 72 % | phase errors within 0.07 ps, fill delays within 0.09 ps |
| Ten-cycle run, ss, 0.75 GHz | 3 ps, `chgtol=1e-16` | runs to its end | 362 | 71 % | phase errors within 0.05 ps, fill delays within 0.07 ps |
| Ten-cycle run, tt, 1.0 GHz | 3 ps, default tolerance | stops at 6.77 ns on node ref | 128 | | |
| Ten-cycle run, tt, 0.75 GHz | 3 ps, default tolerance | stops at 2.92 ns on node ref | 58 | | |
| Ten-cycle run, ff, 1.0 GHz | 1.5 ps, `chgtol=1e-16` (the CI deck) | stops at 10.77 ns on node ref | | | |
| Same | 1.5 ps, `chgtol=1e-16`, `rshunt=1e12` | stops at 10.77 ns on node ref | 316 | | |
| Same | 1.5 ps, `chgtol=1e-16`, `method=gear` | runs to its end | 751 | 82 % of the CI retry at 1 ps | against that retry, phase errors within 0.10 ps, fill delays within 0.12 ps |
| Same | 1.25 ps, `chgtol=1e-16` | runs to its end | 640 | 81 % of the CI retry at 1 ps | against that retry, phase errors within 0.01 ps, fill delays within 0.01 ps |
| Ten-cycle run, ff, 0.75 GHz | 1.25 ps, `chgtol=1e-16` | runs to its end | 907 | 117 % of the run at 1.5 ps | against the run at 1.5 ps, phase errors within 0.01 ps |
| Ten-cycle run, ff, 1.0 GHz | 1.5 ps, `chgtol=1e-17` | runs to its end | 860 | | |
| Same | 2 ps, `chgtol=1e-17` | runs to its end | 837 | | |

The 2 ps runs of CI cost 407 to 724 CPU s for the settling runs and 435 to 574 s for the ten-cycle runs
at tt and ss, on a machine loaded by the whole loop run beside them. The ten-cycle differences are almost
the same in every cycle (about -0.06 ps), so they move the fitted static phase error and leave G alone.

At ff both settling runs stopped on pd_en at 3 ps soon after the PFD was enabled, and a capacitor of
1 fF on pd_en did not move the stop. The smaller tolerance costs more than the larger step saves at
2.5 ps and at 3 ps with `1e-17`.

## Steps now

- The settling runs take 3 ps at tt and ss and 2 ps at ff, and a stopped run tries again at 2 ps where
  that is smaller than its step, and then at 1 ps.
- The fit runs of the behavioural line simulate the settling top, so they take its step and its retry.
- The ten-cycle runs take 3 ps with `chgtol=1e-16` at tt and ss. A stopped run tries again at 2 ps and
  then at 1 ps, so it has as many tries as the 2 ps runs had before. The tt run at 0.75 GHz stopped at 3 ps
  in every run up to the CI run at commit 10008f6. After the short line went to 7 ps its lock control
  moved a little, and in the loop bench at tt on commit 53dad47 the 1.0 GHz run stopped at 3 ps instead,
  and its retry at 2.5 ps stopped at 7.77 ns on node ref, which failed the bench. So the retry is 2 ps.
- The ten-cycle runs at ff take 1.25 ps with `chgtol=1e-16` and a retry at 1 ps. At 1.5 ps the 1.0 GHz
  run stopped at 10.77 ns in the CI run and again in the run by hand below, and cost 1057 to 1157 s with
  its retry at 1 ps. At 1.25 ps it cost 640 s and the 0.75 GHz run 907 s, against 767 s at 1.5 ps. A run
  at 2 ps with `1e-17` cost 837 s.

Each deck stops or runs through in the same way every time it is run, so a stop found here comes back in
every CI run of the same design. The tt run at 0.75 GHz stops at 3 ps and pays for its retry at 2 ps. At
ff the settling runs stopped at 3 ps whatever was changed, so they stay at 2 ps. A change of the design
moves the stops, and the retries keep a stopped run from failing the bench.

The loop bench ran by hand at tt, ss and ff with these steps on commit 27a8449 (`signoff sim
signoff/dll.toml loop --corner CORNER`, the three corners side by side with the crossings and `make sim`),
with 1.5 ps at ff. Its figures are in the cost note.

## Steps by corner after the interpolator

With the interpolator in the top, the ten-cycle runs at tt stopped on their 3 ps step in every run (note
on the ten-cycle stop at tt), and the short line of every band at the mid preset stopped on its 7 ps step
and its 2 ps retry at tt and ran at 1 ps (note on the rail-start bench). Both now start at a step that
ran through, and every retry stays as a guard. The loop bench ran once at each corner with
`signoff sim signoff/dll.toml loop --corner CORNER` (tt on commits 1e9385e and efc386d, ss and ff on
3023667) and `signoff sim signoff/dll_wire.toml loop --corner ss_wire` (on 3023667), one corner after the
other. No deck of these runs stopped on its step. The run at ss printed its CPU times only to a log that
the next run replaced, so ss ran once more on commit d912004, which has the same bench, with the same
figures.

| Deck | tt | ss | ss_wire | ff |
|---|---|---|---|---|
| Short line, every band at the mid preset | 5 ps (7 ps before) | 5 ps (7 ps before) | 5 ps (7 ps before) | 5 ps |
| Short line, the searched bands at the other six controls | 7 ps | 7 ps | 7 ps | 5 ps |
| Fit runs of the behavioural line | 3 ps | 3 ps | 3 ps | 2 ps |
| Settling runs | 3 ps | 3 ps | 3 ps | 2 ps |
| Ten-cycle runs, `chgtol=1e-16` | 2 ps (3 ps before) | 3 ps | 3 ps | 1.25 ps |

The ten-cycle runs keep their steps a cycle where a figure is measured. At ss and ss_wire the 3 ps step ran
through, so they keep it, and tt takes 2 ps, the step of its former retry. The model bench
(`benches/dll.py model`) runs the same short line decks and was not run here.

| CPU s | tt, 1e9385e | tt, efc386d | ss, d912004 | ff | ss_wire |
|---|---|---|---|---|---|
| Model block measurement | 83.0 | 106.0 | 61.5 | 92.1 | 55.8 |
| Behavioural line fits | 57.2 (3 runs) | 71.4 (3 runs) | 41.3 (2 runs) | 98.7 (4 runs) | 31.4 (2 runs) |
| Settling runs | 425.6 (65 and 60 cycles) | 355.9 (65 and 60 cycles) | 483.7 (99 and 93 cycles) | 371.0 (48 and 45 cycles) | 417.8 (99 and 94 cycles) |
| Ten-cycle runs, 1.0 and 0.75 GHz | 542.9 and 575.0 | 401.4 and 511.2 | 274.1 and 319.2 | 536.6 and 681.1 | 263.5 and 356.8 |
| Loop bench in all | 1683.6 (28.1 minutes) | 1446.0 (24.1 minutes) | 1179.8 (19.7 minutes) | 1779.4 (29.7 minutes) | 1125.2 (18.8 minutes) |
| Loop bench in the CI run at commit beb559d | 22.1 minutes | | 17.4 minutes | 25.1 minutes | 16.0 minutes |

The runs shared the machine's eight processor slots with the dj benches of other work trees, so every
ngspice run had fewer free cores than in CI, and their CPU times are not comparable one for one with the CI
run. The tt ten-cycle runs took 543 and 575 s at 2 ps, where in the run on commit 6785cd4 their stopped
tries and retries at 2 ps took 601 and 777 s. The two tt runs ran the same decks with the same steps and
gave the same phase errors, locked, spe_ps, bandwidth_mhz and power_mw, and took 1684 and 1446 CPU s
under different loads. The first still read model_error_pct from the corrections (two-run note).
