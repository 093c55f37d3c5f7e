# Bias share run

## What was seen

The first form of the bias share run (`share_deck` in the model bench) ran by hand at tt on the working
copy that led to commit e7f27c8, with band 11 held near its 0.75 GHz lock point, through a small script
that calls `measure_shares`. Three things went wrong in turn.

| Try | What it ran | What it gave |
|---|---|---|
| 1 | Short line as the other decks build it, four stages on vbn and vbp, vctrl held through 1 GΩ, 5 mV steps at four leads, 2 ps step | Stopped on its 2 ps step twice and ran at 1 ps. First share 0.92, 87 CPU s |
| 2 | Sixteen stages on the bias, four leads, 5 ps step | The two launches before the first step differed by 1.5 ps, and the stage delay was 186 ps against about 167 ps at lock |
| 3 | Sixteen stages, 10 mV steps at two leads, five quiet launches, 10 MΩ hold, at 2 ps and at 5 ps | First share 0.80 at 2 ps (run at 1 ps after two stops) and at 5 ps, each share within 0.002. 153 and 33 CPU s |
| 4 | The same in the model bench at tt and ff (`signoff sim signoff/dll.toml model --corner C` on commit e7f27c8) | Met at tt. At ff the bench stopped, because the two launches before the first step differed by 0.19 ps, more than 4 % of the 4.5 ps change |

## Cause

The short line puts four stages on the bias, where the line puts sixteen, so its vbn and vbp settled
about four times too fast and the first share read too high. With sixteen stages the dummies fill over
two periods, and three quiet launches still held that fill. After the fill the launches still settled by
about 0.3 a launch (169.15, 169.82 and 170.01 ps at ff), so five quiet launches were too few at ff. The bias input draws about 40 pA, which the
1 GΩ hold turned into a control 38 mV under the one asked for. Every run at a 2 ps step stopped at the
twelfth falling edge of the reference (16.757 ns, and 16.794 ns with the reference moved by 37 ps), on
the band source of bit 3, while the runs at 5 ps and 1 ps passed it.

## Fix

The share deck chains stages 4 to 15 after stage 3 as in the line, waits seven quiet launches, holds the
control through 10 MΩ and runs at a 5 ps step, with the bench's usual retries at 2 and 1 ps. The tests
`test_share_plan_steps_before_their_launch` and the share tests in `tests/test_model_bench.py` check the
plan and the measurement.

## Bandwidth of a ringing loop

The first form of the model's bandwidth read (1 - r)·fref/2π alone, with r the largest root of the
recursion with the shares. The planted fault `pump_copy_oversized` then read 72.1 MHz at ff
(`signoff sim signoff/dll.toml model --corner ff` on a copy of commit b67e63f with the fault's patch),
where G is 1.08 and G·fref/2π would read about 130 MHz. With G this large the shares make the loop ring,
so 1 - |r| falls (0.45 here) and no longer tells how fast the loop corrects, and a larger G could even read
a smaller bandwidth. The bandwidth now takes the larger of G and 1 - r, so it never reads under the figure
before the shares. On commit 89771a9 the same fault read 130.7 MHz against the limit of 50, and
`test_bandwidth_never_under_gain` checks the rule.
