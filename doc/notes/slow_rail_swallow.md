# Slow-rail starts at the fast corner may swallow the reference pulse

## What was seen

The model bench at ff (`build/venv/bin/python benches/model_bench.py --corner ff`) starts every band that the search can choose from each control rail, with the PFD enabled and no preset. Every start from vdd locked to one period. No start from 0 V did, so `ends_locked` came to 1. With the control at 0 V, bands 9 to 15 put the line at 1.60 to 1.67 periods at their lock frequencies, and it stayed there.

## Cause

A stage of such a line delays 0.20 to 0.21 of a period, which is more than half the narrower pulse of a reference with 40 or 60 % duty. The model treats that line as silent (its `swallow_ratio` is 0.5), so no edge reaches tap 4, the retimed enable never releases the PFD, and the pump never runs. The ratio is typed in from the note on pulse swallowing, where 225 ps stages at ss lost a 400 ps pulse (a ratio of 0.56). No bench measures it yet, so the ff result stands or falls with that figure.

## Fix

The fix is open. The line bench should report the shortest pulse that each band passes at every corner, and the model should take its swallow ratio from it. If the line does swallow, the minimum-current leg of the bias must keep the slow-rail line shorter, or the PFD must be released by something other than a tap 4 edge.
