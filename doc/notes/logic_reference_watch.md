# Reference watch misses a 2 µs stop at a slow pclk

## What was seen

The logic bench stops the reference for 2 µs with pclk at 100 MHz, and every stop case passes. A scratch
copy of the bench ran the same stop with pclk at 25 MHz (reference at 1.0 GHz) and at 50 MHz (0.75 GHz),
with the model's nominal tt parameters. The 100 MHz rows below come from the bench itself. At 25 MHz the
stop was never seen as a loss. Lock stayed set, pd_en stayed high, the sticky loss flag stayed clear, and
the pump moved the control by 171 mV before the reference returned.

| pclk | Reference before the stop | pd_en low after the stop | Control moved before pd_en fell | Relock after the return |
|---|---|---|---|---|
| 100 MHz | 1.0 GHz | 637 to 639 ns | 171 mV | 487 to 608 ns |
| 100 MHz | 0.75 GHz | 655 to 659 ns | 117 mV | 495 to 629 ns |
| 50 MHz | 0.75 GHz | 1293 to 1299 ns | 117 mV | 655 to 660 ns |
| 25 MHz | 1.0 GHz | never, the stop was not seen | 171 mV | lock never fell |

## Cause

The watch declares a loss after 64 pclk cycles without a toggle change, as the plan sets it. That is
320 ns at 200 MHz but 2.56 µs at 25 MHz, longer than the 2 µs stop. Until the loss is declared, the PFD
holds the state it had when the last edge arrived, so one pump source stays on.

## Fix

None in the logic, which follows the plan. The toggle level lasts at most 85 ns (64 reference cycles at
0.75 GHz), so a limit of 32 pclk cycles would still never flag a running reference at 200 MHz (160 ns)
and would see a 2 µs stop at 25 MHz (1.28 µs). The choice belongs to the plan, and the bench keeps its
stop cases at 100 MHz as the review's case names them.
