# Whole top at the fast corner stopped on its 2 ps step

## What was seen

In the CI run of the loop bench at ff (-40 C, 0.735 V), every run of the whole transistor top stopped with
a time step too small at a 2 ps largest step and ran again at 1 ps. ngspice named node `ref` each time,
with a last step of 2.5e-24 s. The ten-cycle runs stopped 3.45 ps after the uic start, and the line runs
at 0.786 ns and 1.601 ns, where no source has an edge. The runs at 1 ps cost 630 to 830 CPU seconds
against 340 to 450 at tt and ss.

## What was tried

Copies of the CI decks were run by hand at ff with one change each, at a 2 ps largest step.

| Deck | Change | Result |
|---|---|---|
| Ten-cycle run at 1.0 GHz, first 40 ps | none (plain trap) | stops at 3.45 ps |
| Same | print step 0.1 ps | stops |
| Same | `rshunt=1e9` | stops at 2.96 ps |
| Line run of bands 15 and 0, first 1.2 ns | `trtol=1` | stops at 0.786 ns |
| Ten-cycle run at 1.0 GHz, first 4.5 ns | `trtol=1` | stops at 0.425 ns |
| Ten-cycle run at 1.0 GHz, whole run | `xmu=0.4` | stops at 3.289 ns |
| Same | `xmu=0.2` | stops at 0.389 ns |
| Same | `method=gear` | stops at 11.289 ns |
| Same | reference as a PWL source on the 1 ps grid, plain trap | stops at 3.45 ps |
| Same | the same PWL reference, `method=gear` | stops at 11.289 ns |
| Same | 40 ps reference edges, plain trap | stops at 3.45 ps |
| Line run of bands 15 and 0, whole run | `method=gear` | stops at 4.867 ns |

With plain trap the ten-cycle run stops at 3.45 ps whatever the reference source is, before the first
reference edge at 250 ps, so the reference edge is not the cause. Damping the trapezoidal rule or
switching to Gear moves the stop later but does not remove it. The cause was not found.

## Fix

A tighter charge tolerance cured the stop. ngspice's default `chgtol` is 1e-14. Copies of the CI decks
of the fast corner were run with a smaller one at their usual step, and each was compared with the CI run
of the same deck at 1 ps.

| Deck | Change | Result | CPU s | Against the run at 1 ps |
|---|---|---|---|---|
| Ten-cycle run at 1.0 GHz, first 40 ps | supplies ramped over 20 ps | runs to its end | | |
| Ten-cycle run at 1.0 GHz, whole run at 2 ps | supplies ramped over 20 ps | stops at 2.059 ns | 50 | |
| Same | `chgtol=1e-16` | runs to its end | 331 | tap 8 within 0.07 ps, clk_out within 0.43 ps, CI run 605 s |
| Same | `chgtol=1e-17` | runs to its end | 385 | tap 8 within 0.06 ps, clk_out within 0.09 ps |
| Line run of band 9 at 1.0 GHz, whole run at 2 ps | `chgtol=1e-16` | runs to its end | 264 | line delays within 0.06 ps, CI run 399 s |
| PFD enable deck at 1.0 GHz, line of 0.97 periods, first 4 ns at 3 ps | `chgtol=1e-16` | stops at 2.906 ns | | |
| Same, whole deck at 3 ps | `chgtol=1e-17` | runs to its end | 60 | up, dn and enable edges within 0.09 ps, the run at 1 ps took 107 s |
| Same, whole deck at 3 ps | `chgtol=1e-16 trtol=1` | runs to its end | 68 | |
| Ten-cycle run at 1.0 GHz at tt, whole run at 2 ps | `chgtol=1e-16` | runs to its end | 298 | tap 8 within 0.02 ps of the same deck without it, which took 273 s |

The CPU times were taken with five to eight other runs on the machine, so they compare only roughly. A
smaller charge tolerance makes the step control stricter, so it does not loosen the run.

In the CI run at commit e92b7b1 every deck at ff carried `chgtol=1e-17`, and no deck stopped, but the
line decks cost about twice their time at `1e-16`. The loop bench's line run of band 9 at 1.0 GHz was
then run twice side by side on a quiet machine. It took 180 CPU s with `1e-16` and over 260 s with
`1e-17`. The benches therefore add `chgtol=1e-16` at the fast process only, in the header of every deck
(`benches/spice.py`), and the decks that stopped with it ask for `1e-17` (the loop bench's ten-cycle runs
and every PFD bench deck). At tt, where no run stopped, a smaller tolerance costs about a tenth more
time. The 1 ps starts at the fast process in the loop, line and PFD benches are gone, and a run that still
stops tries again at 1 ps as before.

## Ten-cycle runs with a held control

The loop bench's ten-cycle run now holds its control, waits 1.5 ns with the reference low and fills the
line for eight launches (see the note on the start of the ten-cycle runs), 20.1 ns at 1.0 GHz. A copy of
that deck at ff (band 11, control held at 0.3675 V, line 0.98 of a period) ran with four settings, one
run each, beside other benches on the 8 cores.

| Setting | Result | CPU s | Largest difference from the run at 1 ps |
|---|---|---|---|
| `chgtol=1e-16`, 1 ps | runs to its end, 20643 time points | 760 | |
| `chgtol=1e-16`, 1.5 ps | runs to its end | 660 | 0.020 ps on the phase errors, 0.022 ps on the fill's line delays |
| `chgtol=1e-16`, 2 ps | stops at 3.773 ns on node ref, then runs again at 1 ps | 800 with the stopped try | |
| `chgtol=1e-17`, 2 ps | runs to its end, 18160 time points | 846 | 0.045 ps on the phase errors, 0.022 ps on the line delays |

The smaller tolerance shortens the steps nearly everywhere, so at a 2 ps limit it took 88 % of the time
points of the 1 ps run and cost more. The ten-cycle runs at the fast process now use `chgtol=1e-16` with a
1.5 ps step, which keeps every edge within 0.1 ps and cost 22 % less than `1e-17` at 2 ps. It did not
stop in that run. A run that still stops tries again at 1 ps. The PFD decks keep `1e-17`.

In the CI run at commit 81bc542 the 1.0 GHz ten-cycle run at ff stopped at 1.5 ps and ran again at 1 ps,
and it did the same by hand. The ten-cycle runs at ff now take 1.25 ps (note on the settling run step).
