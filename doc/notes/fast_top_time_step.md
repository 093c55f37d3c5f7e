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

None yet. The loop bench starts every whole-top run at the fast process at 1 ps, as before, and the
settling run and the behavioural fit runs keep 2 ps. The stop at the uic start points at the start
itself, so a start with the supplies ramped or with more nodes preset by `.ic` is the next thing to try.
