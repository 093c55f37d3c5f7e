# Line bench at the crossings of the specification's ranges

## Runs

The CI form of the line bench runs by hand at a crossing with the corner names in the `CORNERS` table of `benches/spice.py`, for example:

```
build/venv/bin/python benches/line.py --ends --corner ss_cold
```

| Crossing | Process | vdd | Temperature | rfac, cfac |
|---|---|---|---|---|
| ss_cold | ss | 0.665 V | -40 °C | 1.15 |
| ss_cold_high_supply | ss | 0.735 V | -40 °C | 1.15 |
| ff_hot_low_supply | ff | 0.665 V | 100 °C | 0.85 |
| ss_low_passives | ss | 0.665 V | 100 °C | 0.85 |
| ff_high_passives | ff | 0.735 V | -40 °C | 1.15 |

## Results

No crossing has been run in the CI form yet. The CI form took 16 minutes of wall time at ss, and at ff every transient stopped on its 2 ps step and was repeated at 1 ps (see the note on the line bench time step), so the ff corner alone took 3104 CPU seconds by hand. The table lists every crossing with its state.

| Crossing | Command | Result |
|---|---|---|
| ss_cold | `build/venv/bin/python benches/line.py --ends --corner ss_cold` | not run |
| ss_cold_high_supply | same with `--corner ss_cold_high_supply` | not run |
| ff_hot_low_supply | same with `--corner ff_hot_low_supply` | not run |
| ss_low_passives | same with `--corner ss_low_passives` | not run |
| ff_high_passives | same with `--corner ff_high_passives` | not run |

From the band 0 run below, ss_cold puts band 0 at about 1.04 ns at mid-window with the final fixed load. With the shape of band 0 at ss (1.163, 0.934 and 0.815 ns at the bottom, middle and top of the window), its 1.0 GHz lock point would lie in band 0 at a place of about 0.6. This is an estimate from one band and has not been run.

## Runs of band 0 and band 15 alone

Before the fixed load was set, two bands at mid-window were run by hand at some crossings with a short script around the bench's `run_sweep` (bands 0 and 15, mid-window, one transient each). The stage then had fixed loads of 9.5 and 6.5 fF, 0.4 fF more than the final plan, which makes these delays about 3 % longer at band 0 and 1 % longer at band 15.

| Corner | Band 0 at mid-window | Band 15 at mid-window |
|---|---|---|
| tt | 0.738 ns | 1.841 ns |
| ss | 0.966 ns | 2.456 ns |
| ff | 0.552 ns | 1.345 ns |
| ss_cold | 1.070 ns | 2.626 ns |
| ff_hot_low_supply | 0.563 ns | 1.352 ns |

The slow process is slower at -40 °C than at 100 °C at 0.665 V, by about 11 % at band 0. That crossing is therefore the one that limits the 1.0 GHz end, and the fixed load was cut by 0.4 fF a node to give it room. The fast process at 100 °C and 0.665 V is slightly slower than the ff corner, so the ff corner limits the 0.75 GHz end.
