# Loop bandwidth at the slow corner

## What was seen

In the CI run at commit 7e634aa the settling run of the two-run form gave a loop bandwidth of 8.3 MHz at ss, against 15.5 MHz at tt and 28.1 MHz at ff. The model bench in the same run gave 9.3 MHz as its largest bandwidth over every lock point at ss. The plan's budget is 10 to 40 MHz at every lock point. No row of the specification bounds the bandwidth from below, so no row fails.

## Cause

The bandwidth is k·gm/(2π·C) with the pump current a fixed share k of the bias current. At ss the loop capacitor carries cfac 1.15, and the ten-cycle transistor runs give G of 0.047 and 0.065 at the two reference ends against 0.092 and 0.123 at tt. The earlier figure of 10.4 MHz at ss came from a decay fit that began at the first cycle after enable, which raised G (see the note on the slow-corner settling run). With the fit from the second cycle, the ss loop reads 8.3 MHz.

## Fix

Open. A larger k or a smaller loop capacitor raises every corner together, and ff already reads 28.1 MHz of its 40 MHz budget, so the spread of gm between ss and ff must fall first. The pump's gm and predicted bandwidth come from the pump bench at each corner.

In the CI run at commit dfd8acb, with the bias at four times its first current and the same pump current,
the settling run at ss gave 7.98 MHz and the model bench 9.17 MHz as its largest bandwidth at ss.
