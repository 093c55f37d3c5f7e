# Buses between clk_logic and pclk

## What was seen

Two buses crossed between the logic's clocks through plain two-flop synchronisers, one flop pair a bit.
The status bus went from clk_logic to pclk (lock, calibration failure, loss toggle, band, mode and state
code), and the control bus went from pclk to clk_logic (enable and start band). The flow's SDC bounds each
crossing to 5000 ps of data path, so the bits of one bus may reach their first stages up to 5000 ps apart,
and a first stage whose input changes near its edge may take the old or the new value. Each bit is then
right on its own, but the bus as a whole can be a value that was never held.

The logic bench on Icarus never showed it, because in a zero-delay simulation every bit of a bus changes
at the same instant. Two cases now model the skew. Every first stage of a two-flop synchroniser takes each
input bit that changed less than 1000 ps before its edge as old or new at random, from a fixed seed, and
pclk runs at 125 MHz with its edges 300 ps after or before the logic clock's. On a copy of commit 04f6391
with the new `tb/test_logic.py`, both cases failed.

| Case | Result on 04f6391 |
|---|---|
| BAND read 24 times through each of 8 band searches | 7 of 192 reads gave a band, mode and state that the sequencer never held, the first band 5 in the mid preset |
| Enable and start band in one write after a stop, 8 start bands | The mid preset ran at band 14 for start band 15, at band 8 for 13 and at band 2 for 10 |

## Cause

A bus needs all of its bits from one moment. Per-bit synchronisers give each bit its own moment.

## Fix

`rtl/dll_bus_crossing.sv` passes a bus with a toggle handshake. The source loads its newest value into a
held register and changes the request, then waits until the synchronised acknowledge equals the request.
The destination takes the whole held register on its third edge after the request changes, and its
acknowledge follows. The held value stays still from two destination periods before it is taken until
the acknowledge is back, so the SDC bounds the held bus to 5000 ps against a hold of 10000 ps into pclk at
200 MHz and 16000 ps into clk_logic at 125 MHz.

| Crossing | Bits | Source, reset | Destination, reset |
|---|---|---|---|
| `control_crossing` | enable, start band | pclk, pclk reset | clk_logic, the toggle's reset by rst_n only |
| `status_crossing` | band, mode, state | clk_logic, the toggle's reset by rst_n only | pclk, pclk reset |

Both clk_logic sides run outside the hold of the reference-loss watch, as the toggle does, so a hold never
breaks a transfer halfway. The control crossing resets to the register's own reset value (enable high,
start band 0), so the first start needs no transfer. The lock, failure and loss toggle bits each stay on
their own two-flop synchroniser, because each is read alone and the lock must be fast. The reference-loss
watch and the asynchronous clear of pd_en by the hold are as before.

## What it costs

A CONTROL write reaches the sequencer one pclk cycle and two to four logic cycles after the write, where
it took two logic cycles before. The BAND register follows the sequencer one logic cycle and two to four
pclk cycles late and skips states shorter than a transfer. While the reference is lost, BAND keeps its
last value until the reference returns. The logic grew from 123 to 135 flop bits.

## Runs

| Run | Commit | Result |
|---|---|---|
| `build/venv/bin/python benches/logic.py` | 1d073ed | failures 0 in 46 cases, reset_unknowns 0, latches 0, 14.3 CPU s |
| The two crossing cases with `LOGIC_CASES` on a copy of 04f6391 with the new bench | 04f6391 | 2 failed checks in 2 cases, as above |
| The logic bench on a copy with `tests/faults/logic_search_early.patch` | 1d073ed | failures 20, 18 of the 46 cases failing |
| `signoff sim signoff/dll.toml flow --corner tt` | 1d073ed | violations 0, slack_slow_ps 54.74, slack_fast_ps 14.86, 221.5 CPU s |
| OpenSTA by hand on that run's routed netlist, slow corner, the held buses | 1d073ed | worst slack 4786.69 ps into `status_crossing` and 4770.16 ps into `control_crossing` against 5000 ps |
| `benches/flow.py` by hand on a copy with `tests/faults/flow_pclk_period_in_ns.patch` | 1d073ed | violations 0, slack_slow_ps -573.14, slack_fast_ps -329.4, 238.5 CPU s, so the fault is still caught |
