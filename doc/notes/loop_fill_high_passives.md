# Ten-cycle fill at ff_high_passives

## What was seen

The loop bench at ff_high_passives (ff devices, 0.735 V, -40 °C, passives at 1.15) printed `locked = 0` in the
third round of the crossings. Both settling runs settled and both ten-cycle runs showed four output cycles,
the one-period word and a correction of the right sign. The ten-cycle run at 0.75 GHz failed only its fill
check. The line delays of its fill launches were these, in ps.

| Launch | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| Line delay | 1424.45 | 1393.20 | 1400.66 | 1404.25 | 1404.41 | 1404.57 | 1404.61 |

The spread of the last three launches is 0.201 ps, over the bench's 0.2 ps limit. The bench then fails the
run, because a line that still drifts when pd_en rises adds its drift to the first phase errors. The run was
`build/venv/bin/python benches/dll.py loop --corner ff_high_passives` on commit 55679d3, with the schematic
netlists, beside other benches on the 8 cores.

## Cause

The control is held through 10 Ω until pd_en rises, so the drift is the line's own settling from the `uic`
start. The note on the ten-cycle start measured launches 4 to 6 moving by 0.03 to 0.10 ps at tt, ss,
ss_cold and ff. At this crossing the bias resistors and every capacitor are 15 % larger than at ff, and
the steps of launches 3 to 6 (0.16, 0.16 and 0.04 ps) fall more slowly than the factor of 0.2 to 0.3 a
launch seen there. The same run at 1.0 GHz moved 0.091 ps, and every other crossing at most 0.079 ps.
What in the bias sets the slower tail was not traced.

## Fix

A ten-cycle run whose fill moved more than the limit now runs once more with two more fill launches
(`FILL_EXTRA` in `benches/dll.py`). Its pd_en rises two periods later, the model's run from the same
start offset takes the same fill, and the bench prints the fill it used as `fill_launches_1000mhz` and
`fill_launches_750mhz`. The limit is unchanged. Where eight launches serve, as at tt, ss, ff and the other
crossings, nothing changes. `tests/test_loop_lengths.py` checks that the longer fill moves pd_en by whole
periods and keeps it between the two tap 0 edges.

## Figures after

The run `build/venv/bin/python benches/dll.py loop --corner ff_high_passives` on commit efbfdd4, with the
schematic netlists, repeated the 0.75 GHz ten-cycle run with ten fill launches. Its last launches read
1404.57, 1404.61, 1404.62 and 1404.62 ps, a movement of 0.010 ps, and the bench printed `locked = 1`.

| Figure | Run on 55679d3, eight launches | Run on efbfdd4, ten launches at 0.75 GHz |
|---|---|---|
| locked | 0 | 1 |
| Fill movement at 0.75 GHz (ps) | 0.201 | 0.010 |
| Start offset at 0.75 GHz (ps) | -71.609 | -71.619 |
| G of the ten-cycle fit, steady G at 0.75 GHz | 0.1462, 0.1604 | 0.1462, 0.1604 |
| bandwidth_mhz, spe_ps, model_error_pct | 15.289, 0.353, 12.56 | 15.296, 0.353, 12.56 |
| CPU seconds printed | 1731.6 | 2492.6, of which 676.5 for the second ten-cycle run |

Every other figure the bench prints moved by at most 0.013 ps or 0.1 % between the two runs. The loop
bench at tt under `signoff sim signoff/dll.toml loop --corner tt` on commit efbfdd4 used eight launches at
both ends (fill movement 0.050 and 0.085 ps) and gave the CI run's figures at 73381fa: static phase error
0.108 ps, bandwidth 15.04 MHz, model error 5.36 %, power 2.6147 mW, settling G 0.0870 and 0.1260 against
steady decays of 0.0860 and 0.1473 (1028 CPU seconds). The benches of 73381fa and be7dd61 are the same.

