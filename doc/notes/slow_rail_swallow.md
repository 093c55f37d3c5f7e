# Slow-rail starts at the fast corner may swallow the reference pulse

## What was seen

The model bench at ff (`build/venv/bin/python benches/model_bench.py --corner ff`) starts every band that the search can choose from each control rail, with the PFD enabled and no preset. Every start from vdd locked to one period. No start from 0 V did, so `ends_locked` came to 1. With the control at 0 V, bands 9 to 15 put the line at 1.60 to 1.67 periods at their lock frequencies, and it stayed there.

## Cause

A stage of such a line delays 0.20 to 0.21 of a period, which is more than half the narrower pulse of a reference with 40 or 60 % duty. The model treated that line as silent (its `swallow_ratio` was 0.5), so no edge reached tap 4, the retimed enable never released the PFD, and the pump never ran. The ratio was typed in from the note on pulse swallowing, where 225 ps stages at ss lost a 400 ps pulse (a ratio of 0.56). No bench measured it, so the ff result stood or fell with that figure.

## Fix

The model bench now measures the swallow ratio at the corner. A ten-stage line at 0 V runs, for each band that the search can keep, a train of high pulses and a train of low pulses at 1.15, 1.0 and 0.85 times the narrowest pulse of that band's rail starts, and the model takes each band's ratio from the shortest pulse that reached tap 8. The line itself is unchanged.

At ff every searched band passed both pulses down to 0.85 times the narrowest rail-start pulse. A first run by hand with a fourth train at 0.7 times lost that pulse in every band, so the threshold lies between 0.7 and 0.85 times the narrowest pulse.

| Band at 0 V, ff | Stage delay | Narrowest rail-start pulse | Shortest passed, high and low | Lost at |
|---|---|---|---|---|
| 9 | 205 ps | 400 ps | 340 ps | 280 ps |
| 12 | 238 ps | 455 ps | 386 ps | 318 ps |
| 15 | 275 ps | 533 ps | 453 ps | 373 ps |

The measured ratios are 0.60 to 0.62 against the typed-in 0.5. With them every start from 0 V at ff locks to one period, and `ends_locked` is 2. The margin is small, 1.18 times the narrowest pulse, so a slower slow rail would bring the failure back. The "lost at" column comes from that first run, which called the bench's swallow measurement by hand with a fourth width of 0.7 and the delay table of an ff model bench run. The other columns come from `build/venv/bin/python benches/model_bench.py --corner ff`.
