# Cost of the model bench

## What was seen

The model bench cost about 11 CPU minutes a corner, and the loop bench repeats the same block measurements, because benches share no results. At ff (`build/venv/bin/python benches/model_bench.py --corner ff`, two runs at a time) it took 757 CPU seconds, of which the short-line decks took 500 s and the charge kicks 226 s. Two of the seven short-line decks stopped on their 5 ps step and ran again at 2 ps.

## Cause

Two things set the cost. The short line carried the whole false-lock detector as the load of taps 0 and 1, and its 202 devices were more than half of the deck, although a tap reaches the detector's flops only through two inverters. Every control point also ran all 16 bands, while the model reads most bands only at the mid preset, where the search tries them.

## Fix

The short line and the kick deck now carry only the detector's own pair of buffers on each tap, copied from its netlist, with the gates and pass devices that each buffered tap drives held at their bulk. All 16 bands run at the mid preset, and the other six control points run only the bands the search can keep and one band on each side. A first form without the driven gates left the buffered taps bare, and six of the seven decks at ff stopped on their time step, one of them also at 2 ps.

The figures below compare one run before and one after at ff, both by hand with the command above. The "after" run also measures the swallow ratio, which is new.

| Figure | Before | After |
|---|---|---|
| cpu_seconds | 757 | 304 |
| cpu_line_seconds | 500 | 141 |
| cpu_kick_seconds | 226 | 66 |
| cpu_swallow_seconds | | 70 |
| bandwidth_mhz | 27.571 | 27.518 |
| gain_min to gain_max | 0.1663 to 0.2249 | 0.1661 to 0.2245 |
| rj_ps, estimate | 3.4203 | 3.4184 |
| Largest change of a searched band's line delay | | 0.10 % |

Band 8, which the search does not keep at ff, moved by up to 1.5 % at the window ends. Before, it ran 60 ps after a switch from band 7 that flips all four band bits, and now it runs after a cycle of its own band, so the old figure carried the switch. cpu_seconds counts every ngspice run of the bench, retries included, and the part figures count the last try of each deck. The run before had two ngspice runs at a time and the run after one (`MODEL_WORKERS=1`), both on a machine shared with other runs.
