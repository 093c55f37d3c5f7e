# Control logic

## Overview

The control logic starts the DLL, finds its delay band, watches the lock and restarts the loop when it
fails. It is synthesisable SystemVerilog in `rtl/`, with the top module `dll_logic`. The sequencer runs on
clk_logic, the reference divided by eight. The register block is an APB slave on pclk, the tile's
configuration clock of 25 to 200 MHz, which keeps running when the reference stops. Every single bit that
crosses between the two clocks, and every input from the analog part, passes a two-flop synchroniser. The
two buses that cross, enable with the start band and the status of the BAND register, pass a toggle
handshake that moves the whole bus at once.

| File | Contents |
|---|---|
| `rtl/dll_logic.sv` | Top level, reset synchronisers, reference toggle, input synchronisers |
| `rtl/dll_sequencer.sv` | Start-up sequencer, band search, lock and loss-of-lock detection |
| `rtl/dll_word_decode.sv` | Decode of the detector word and tap 8, used by the sequencer |
| `rtl/dll_registers.sv` | APB registers and the reference-loss watch |
| `rtl/dll_synchroniser.sv` | Two-flop synchroniser |
| `rtl/dll_bus_crossing.sv` | Bus crossing with a toggle handshake |
| `rtl/dll_reset_synchroniser.sv` | Reset with asynchronous assertion and synchronous release |

## Ports

| Port | Direction | Clock | Function |
|---|---|---|---|
| clk_logic | in | | Reference divided by eight |
| pclk | in | | Configuration clock, 25 to 200 MHz, always running |
| rst_n | in | async | Reset, low active |
| word[5:0] | in | async | Detector flops on taps 1, 2, 3, 5, 6 and 7, bit 0 is tap 1 |
| early | in | async | Detector flop on tap 8 |
| outside | in | async | Control voltage outside its window |
| up_long | in | async | Up minus down pulse longer than a sixteenth of a period |
| psel, penable, pwrite | in | pclk | APB control |
| paddr[7:0], pwdata[31:0] | in | pclk | APB address and write data |
| prdata[31:0], pready, pslverr | out | pclk | APB read data, always ready, error on an unmapped address |
| band[3:0] | out | clk_logic | Delay band, code 0 is the fastest |
| pd_en | out | clk_logic | Enables the PFD and pump. A lost reference clears it at once with no clock |
| mode | out | clk_logic | PFD mask mode, 0 for a short line and 1 for a long line |
| preset_mid | out | clk_logic | Pulls the control voltage to mid-window |
| preset_fast | out | clk_logic | Pulls the control voltage to the fast end of the window |
| lock | out | pclk | Lock, cleared at once when the reference is lost |
| calibration_failure | out | pclk | No band can reach the reference |
| lock_lost | out | pclk | Sticky loss of lock, cleared by software |

The flag inputs are sampled once a logic cycle. The analog part must hold `outside` and `up_long` as
levels for as long as the condition lasts, not as single pulses.

## Registers

| Address | Name | Bits | Access | Reset | Function |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 enable | read, write | 1 | Runs the start sequence. Low stops the DLL with the PFD off and the control at mid-window |
| 0x00 | CONTROL | 7:4 start_band | read, write | 0 | Band the line holds while the mid preset settles, before the search |
| 0x04 | STATUS | 0 lock | read | 0 | Lock |
| 0x04 | STATUS | 1 calibration_failure | read | 0 | Search and PFD starts failed at code 0 or 15 |
| 0x04 | STATUS | 2 lock_lost | read, write one to clear | 0 | Set by every loss of lock and every reference loss |
| 0x04 | STATUS | 3 reference_lost | read | 0 | The reference is lost and the logic is held in reset |
| 0x08 | BAND | 3:0 band | read | 0 | Band in use, passed with mode and state by the status handshake |
| 0x08 | BAND | 4 mode | read | 0 | Mask mode in use |
| 0x08 | BAND | 10:8 state | read | 0 | State of the sequencer (0 idle, 1 mid preset, 2 search, 3 fast preset, 4 run, 5 failed) |

You change the start band by writing CONTROL with enable low, then writing it again with enable high and
the new start band in the same write. Wait four pclk cycles after rst_n rises before the first access,
because the register block leaves reset on the second pclk edge.

CONTROL reaches the sequencer through a handshake, which passes enable and the start band together, one
pclk cycle and two to four logic cycles after the write. A transfer takes at most five pclk cycles and
four logic cycles from one to the next, 243 ns at a pclk of 25 MHz and a 0.75 GHz reference. A write that
comes sooner waits for the transfer before it, and only the newest value is passed, so leave that time
between a write of enable low and the next write, or the sequencer may never see the stop.

The lock and failure bits and the loss events each pass their own two-flop synchroniser and lag the
sequencer by two pclk cycles. The BAND register passes a handshake from the logic clock. It shows the
sequencer's band, mode and state as one value that the sequencer held, one logic cycle and two to four
pclk cycles after it changed. It changes at most once per transfer, so a state shorter than a transfer
may be skipped but is never mixed with the next. While the reference is lost, BAND keeps its last value
until the reference returns, and STATUS bit 3 tells you of the loss.

## Sequence

After reset the PFD is off and the control is preset to mid-window at the start band for 3 logic cycles.
The binary search then tries codes 8, 4 or 12, and so on down to bit 0. Each step sets its trial code,
waits one logic cycle for the line and two for the synchroniser, and decides on the third, so four steps
take 12 logic cycles. A code that reads short keeps its bit. When the search ends at code 0, code 0 itself
is tried in one more step, so the logic knows whether the line still reads long there.

The logic then presets the control to the fast end for 4 logic cycles, sets the mask mode from the word,
and enables the PFD. The presets settle within 8.3 ns from the far rail, so the mode comes from a word
sampled after the control has settled. The checks are armed 16 logic cycles after the enable. Lock is declared once the
checks are armed and, for the last 16 logic cycles, the word has read one period, the control has stayed
inside its window and the pump pulses have stayed short. After arming, a wrong word for two logic cycles,
or the control outside its window or long pump pulses for 16 logic cycles, is a failed start. The first
failed start repeats the fast preset and the PFD start. The second reruns the band search, or sets the
calibration-failure flag and stops when the search ended at code 0 or 15 still pointing outward.

After lock, a wrong word for two logic cycles is loss of lock and restarts the PFD from the fast preset.
The control outside its window or long pump pulses for 16 logic cycles clear lock and rerun the band
search. Both set the sticky lock_lost bit.

| Step | Logic cycles |
|---|---|
| Reset synchroniser, with enable already set by the reset of the control handshake | 2 to 3 |
| Mid preset | 3 |
| Band search | 12, or 15 when it ends at code 0 |
| Fast preset | 4 |
| Arming, which overlaps the lock count | 16 |
| Lock count, from the PFD enable | 17 at the least |

## Word decode

The word and tap 8 are read in three ways. The line reads one period when taps 1, 2, 6 and 7 read 0, 0,
1, 1 and taps 3 and 5 do not read 1, 0. It reads short when taps 1, 2 and 3 read 0 and taps 5, 6, 7 and 8
rise as a thermometer ending in 1. Every other word reads long in the search, including the word with
every tap at 0. A slow line whose pulse dies partway gives that word or a word with a 1 before a 0, so a
silent line reads long. At the fast preset the all-zero word comes from a line shorter than the low part
of the reference, so the mask mode takes it as short.

The phase-domain model reads the all-zero word as short. The two agree on every word that a line below two
periods gives, except this one, which appears in the search only for a reference that no band can reach.

## Reference loss

A toggle in the clk_logic domain changes once every eight logic cycles. The register block watches it in
the pclk domain. When it has not changed for 64 pclk cycles, the reference is taken as lost. pd_en and the
lock bit clear at once, the sequencer is held in reset, and lock_lost is set. The toggle counter is reset
by rst_n only. The hold is released after the watch has seen two toggle changes, and the full start
sequence then runs again.

The watch needs 64 pclk cycles, which is 320 ns at 200 MHz and 2.56 µs at 25 MHz. A reference stop
shorter than that is not seen as a loss. The PFD then holds its last state, and the pump runs until the
reference returns.

## Bench

You run the bench with `build/venv/bin/python benches/logic.py`. It works in `build/runs/logic`, or in
`$SIGNOFF_DIR` when that is set, and takes about 20 s. It runs three parts in turn.

1. Yosys reads the RTL with `read_slang`, synthesises it and prints `latches`. The count includes every
   logic loop that `check` reports, because `read_slang` turns an incomplete `always_comb` into a loop
   rather than a latch cell.
2. The reset test (`tb/reset_test.sv` on Icarus) forces every flop to a random value for 16 fixed seeds,
   with the reset synchronisers released and the hold off as in a running design,
   applies rst_n with the clocks running and stopped, and prints `reset_unknowns`, the count of unknown
   output bits during and after reset. The bench writes the flop list from the Yosys design.
3. The cocotb bench (`tb/test_logic.py` on Icarus) closes the logic's loops around the model's `Plant`,
   eight plant steps a logic cycle, with the word passing the logic's own synchroniser. It prints a line
   for each case and the count of failed checks. In the two crossing cases the bench also models the skew
   of a routed bus. Every first stage of a two-flop synchroniser takes each input bit that changed less
   than 1000 ps before its edge as old or new at random, from a fixed seed.

The bench prints `failures = N` as the failed checks of the cases plus wrong reset values. It exits
non-zero only when a tool cannot run or prints no result. You run a subset of cases with
`LOGIC_CASES="band_search;rail"`, and write each case's record with `LOGIC_TRACE=1`.

| Cases | What they check |
|---|---|
| Band search from code 0 and 15, right band 3, 5 and 10, at 1.0 GHz with 40 % duty and 0.75 GHz with 60 % | The chosen band equals the model's, and the loop locks |
| Fast preset line at 0.3 T and 0.5 T at both ends | Lock with no restart |
| Line too short or too long for every band at both ends | Calibration failure set, lock never set, PFD off |
| Band 0 reaching one period only inside the window at ss | Lock with no failure flag |
| Control held at a rail with the line at 1.1 T and 0.85 T at both ends | Lock cleared within 32 logic cycles and the search rerun |
| Loop locked at ss with its 66 ps reset pulse | Lock held for 200 logic cycles |
| Reference stopped high and low for 2 µs, back at the same and the other end, pclk 100 MHz | Lock and pd_en clear, up and down stay low after pd_en falls, relock within 1 µs with no rst_n |
| pclk 25, 50, 100 and 200 MHz from the reference's source, at both ends | The reference never reads as lost |
| Band 8 silent at 1.0 GHz with 40 % duty | The search reads it long and picks the model's band |
| BAND read 24 times through each of 8 searches, pclk 125 MHz with its edges 300 ps after the logic clock's, bus skew modelled | Every value read is a band, mode and state that the sequencer held |
| Enable and start band 15, 7, 11, 13, 14, 10, 5 and 9 in one write after a stop, pclk 125 MHz with its edges 300 ps before the logic clock's, bus skew modelled | The band through the whole mid preset is the start band written |

Every case also checks the mask mode at each PFD start against the line.

## Results

From `build/venv/bin/python benches/logic.py` on commit 1d073ed, with the nominal model parameters at tt
(ss where a case names it), in 14.3 CPU s.

| Figure | Result |
|---|---|
| latches | 0 |
| Flop bits after synthesis | 135 |
| reset_unknowns | 0 |
| failures | 0 in 46 cases |
| Lock after the enable in the search cases | 356 ns at 1.0 GHz, 445 ns at 0.75 GHz |
| Lock after reset in the pclk cases | 330 to 385 ns at 1.0 GHz, 415 to 460 ns at 0.75 GHz |
| Lock cleared after the control is held at a rail | 19 logic cycles |
| pd_en low after a 2 µs reference stop, pclk 100 MHz | 596 to 659 ns |
| Control moved by the pump before pd_en fell | 117 to 171 mV |
| Relock after the reference returns | 437 to 619 ns |
| BAND reads through the searches | 192, 28 of them in the search, none of a value the sequencer never held |

Against the RTL before the handshakes (commit 04f6391), lock after an enable comes 20 ns later at 1.0 GHz
and 29 ns later at 0.75 GHz, and lock after reset comes up to 40 ns sooner, because the enable needs no
transfer after reset. The stop and relock times move by up to 60 ns with the phase of the reference toggle
at the stop.

## Layout flow

The logic goes through the stock OpenROAD flow of the kit (ORFS in `$FLOW_HOME`, default `/opt/orfs/flow`,
platform `asap7`) by one script, `flow/run.sh`, and the flow bench times the routed result.

| File | Contents |
|---|---|
| `flow/config.mk` | The flow's design configuration: sources in the order of the logic bench, read with `read_slang`, corners, floorplan and repair settings |
| `flow/dll_logic.sdc` | Clocks, ports and crossings, in ps and fF as the ASAP7 Liberty is |
| `flow/post_cts.tcl` | Timing repair once the clock tree is built, with the SDC read again |
| `flow/run.sh` | Runs the flow into a run folder, then writes the slow and fast Liberty lists there |
| `flow/sta.tcl` | OpenSTA timing of the routed netlist at one corner with the 5 % derate |
| `benches/flow.py` | The flow bench |
| `scripts/routed_logic_plot.py` | Writes `doc/plots/routed_logic.png` from the routed DEF of the last run by hand |

### Running it

You run the flow bench with `make flow` or `build/venv/bin/python benches/flow.py`. It works in
`build/flow/run`, or in `$SIGNOFF_DIR` when signoff runs it, and the flow itself writes only into the
folder `orfs` there (its WORK_HOME, with its logs, objects, reports and results), never into `$FLOW_HOME`
or the source tree. The bench holds one processor slot of `benches/spice.py` at the short benches'
priority while the flow and the timing run, so export `SPICE_SLOT_FOLDER` as for the other benches. Every
tool runs on one thread. You can run the flow alone with `flow/run.sh RUN_FOLDER`.

The bench prints its progress at each step of the flow, then these figures.

| Figure | Meaning |
|---|---|
| `violations` | Routing violations after detailed routing, from the router's last count, which must equal the final count in its metrics |
| `setup_slow_ps`, `hold_slow_ps` | Worst slack of the late checks (setup, recovery, maximum delays) and of the early checks (hold, removal) at the slow corner (SS Liberty) |
| `setup_fast_ps`, `hold_fast_ps` | The same at the fast corner (FF Liberty) |
| `slack_slow_ps`, `slack_fast_ps` | The worse of setup and hold at each corner |
| `derate_pct` | The derate of the timing, 5 |
| `cpu_seconds` | CPU time of the bench and every tool it ran |

OpenSTA times the routed netlist `6_final.v` with the flow's extracted `6_final.spef`, one corner's
Liberty loaded at a time, with the SDC read after `set clock_tree_built 1` so that the clocks are
propagated, and with `set_timing_derate` of 0.95 early and 1.05 late on cell and net delays. A missing
file, a tool that exits non-zero or runs past its time-out, a report that does not give its time unit as
1 ps, and a slack that is not a number or shows that no path was timed, each end the bench with a
message and a non-zero exit.

The flow's own `make lvs` is not run. It stops as installed, because the ASAP7 platform names no CDL
netlist of its cells, so `flow/run.sh` ends after the final report and prints so (design note on the flow's
LVS target). No LVS of the logic's layout is run.

### Flow settings

| Setting | Value | Why |
|---|---|---|
| CORNER | WC | Synthesis against the slow Liberty, where the flow's default is the fast one |
| CORNERS | slow fast, with the kit's WC and BC NLDM lists | Repair at both corners. With the slow corner alone, a run by hand on a copy of 1e23af9 left a hold slack of -1.16 ps at the fast corner |
| HOLD_SLACK_MARGIN | 20 ps | Room for the derate of the bench's timing |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | The tree is built first, then the SDC is read again with propagated clocks before the repair |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | A small block that routes clean in four passes of the router |
| NUM_CORES | 1 | One processor slot |

### Clocks and ports

| Clock | Period | Uncertainty, setup and hold | Transition before the tree |
|---|---|---|---|
| clk_logic | 8000 ps, 125 MHz, the reference of 1.0 GHz divided by eight | 50 ps, 20 ps | 20 ps |
| pclk | 5000 ps, 200 MHz, the fastest of its 25 to 200 MHz | 100 ps, 20 ps | 20 ps |

| Ports | Clock | Constraint |
|---|---|---|
| psel, penable, pwrite, paddr, pwdata | pclk | Input delay 1000 ps at most and 0 ps at least, 30 ps transition |
| prdata, pready, pslverr, lock, calibration_failure, lock_lost | pclk | Output delay 1000 ps at most and 0 ps at least, 2 fF load |
| band, mode, preset_mid, preset_fast, pd_en | clk_logic | Output delay 1600 ps at most and 0 ps at least, 2 fF load |
| word, early, outside, up_long, rst_n | none, asynchronous | 30 ps transition, bounds of the crossings below |

### Crossings

Every crossing ends at the first stage of a synchroniser or at the flops that take a handshake's held bus,
and the SDC names that stage. A crossing into a two-flop synchroniser is held to 5000 ps of data path by
`set_max_delay -ignore_clock_latency`, one period of pclk, and has no hold check. An asynchronous input
from the analog part is held to 2000 ps. The SDC stops with an error where a name matches no cell or pin,
so a renamed stage cannot drop its constraint unseen.

A handshake's source holds its bus from the request until the acknowledge returns, and the destination
takes the bus on its third edge after the request changes, two of its periods at the soonest. That hold
is 10000 ps into pclk at 200 MHz and 16000 ps into clk_logic at 125 MHz. The held bus is bounded to
5000 ps of data path, under both, with no hold check, because it does not change again until the
acknowledge has returned.

| Crossing | From | To, first stage | Constraint |
|---|---|---|---|
| Detector word, early, outside, up_long | Analog part | `flag_synchroniser.first*/D` | Maximum delay 2000 ps, no hold check |
| Reset | rst_n | All flops of `pclk_reset`, `toggle_reset` and `logic_reset` | False path, asserted at once and released by the synchroniser |
| Request of the control handshake | pclk | `control_crossing.request_synchroniser.first*/D` | Maximum delay 5000 ps, no hold check |
| Acknowledge of the control handshake | clk_logic | `control_crossing.acknowledge_synchroniser.first*/D` | Maximum delay 5000 ps, no hold check |
| Enable and start band, held by the control handshake | pclk | `control_crossing.destination_data*/D` | Maximum delay 5000 ps against a hold of 16000 ps, no hold check |
| Request of the status handshake | clk_logic | `status_crossing.request_synchroniser.first*/D` | Maximum delay 5000 ps, no hold check |
| Acknowledge of the status handshake | pclk | `status_crossing.acknowledge_synchroniser.first*/D` | Maximum delay 5000 ps, no hold check |
| Band, mode and state, held by the status handshake | clk_logic | `status_crossing.destination_data*/D` | Maximum delay 5000 ps against a hold of 10000 ps, no hold check |
| Logic toggle of the reference-loss watch | clk_logic | `registers.toggle_synchroniser.first*/D` | Maximum delay 5000 ps, no hold check |
| Lock, failure and loss toggle, each read alone | clk_logic | `registers.status_synchroniser.first*/D` | Maximum delay 5000 ps, no hold check |
| Hold of the reference-loss watch into the logic reset | pclk | All flops of `logic_reset` | False path, asserted at once and released by the synchroniser |
| Hold of the reference-loss watch clearing pd_en | pclk | Port pd_en, with no synchroniser | Maximum delay 2000 ps less pd_en's output delay of 1600 ps, no hold check |

The last row is the asynchronous clear of pd_en that the plan's section on the register block asks for,
which must act with no logic clock, so it passes no synchroniser. OpenSTA's `check_setup` lists the nine
D pins of the flag synchroniser as unconstrained endpoints, because their ports carry no clock, but
`report_checks` times them against the 2000 ps bound.

### Results

From `signoff sim signoff/dll.toml flow --corner tt` on commit 1d073ed, with the ORFS and OpenSTA of this
machine, the first run with the two handshakes. Before them, the same command on commit 1786e24 gave slacks
of 53.53 and 14.04 ps in 227.9 CPU s, and on commit ad0bef2 the same figures in 223.9 CPU s.

| Figure | Limit | Result |
|---|---|---|
| Routing violations after detailed routing | 0 | 0 (187, 6 and 0 over the router's three passes) |
| Worst slack at the slow corner, 5 % derate | 0 ps | 54.74 ps (early checks), late checks 138.27 ps |
| Worst slack at the fast corner, 5 % derate | 0 ps | 14.86 ps (early checks), late checks 282.38 ps |
| Derate | 5 % | 5 % |
| Cells, from the flow's final metrics | | 1056 on a die of 394.5 µm², 48.3 % of the core |
| CPU time | 10 minutes | 221.5 s |

The worst late path at the slow corner is the hold of the reference-loss watch clearing pd_en. The
smallest slack at the fast corner is a hold check within pclk, from the status handshake's request
synchroniser to its acknowledge flop, with a removal check of the register block next at 16.77 ps. OpenSTA by hand on the same routed netlist at the slow
corner gave the held buses a worst slack of 4786.69 ps into `status_crossing` and 4770.16 ps into
`control_crossing` against their 5000 ps bound. `doc/plots/routed_logic.png` shows the routed layout of
`make flow` by hand on commit b3fb92f, whose logic and flow files are those of 1d073ed, with the same figures
in 213.9 CPU s. `$PYTHON_EXE scripts/routed_logic_plot.py` drew it with KLayout from that run's DEF.

In the CI run with the cores halved at commit bb372ca (`taskset -c 0-3 bash .ci/run` on a clean clone), the
flow bench gave the same violations and slacks in 385.1 CPU s, within its 10 CPU minutes, on a machine where
the other benches took 1.5 to 2.1 times their CPU time of earlier runs.

### Planted layout fault

`tests/faults/flow_pclk_period_in_ns.patch` writes the pclk period in ns, 5.0, in an SDC whose times are
in ps, a slip that a designer used to other kits could make. The flow then builds for a pclk of 5 ps, and
the bench's timing reads the same SDC. On a copy of commit 1e23af9 with the patch applied, the flow bench
by hand gave `violations = 0`, `slack_slow_ps = -574.81` and `slack_fast_ps = -325.29`, so the row
slack_slow fails, in 238.5 CPU s. The same check on a copy of commit ad0bef2 gave the same figures in
222.6 CPU s. On a copy of commit 1d073ed, with the handshakes, the patch still applies (`git apply --check`) and
the flow bench by hand gave `violations = 0`, `slack_slow_ps = -573.14` and `slack_fast_ps = -329.4` in
238.5 CPU s. signoff runs it as the fault `fault_layout`, and in the CI run at bb372ca it failed slack_slow
with -573.14 ps, so the fault was caught.

## Planted fault of the logic bench

`tests/faults/logic_search_early.patch` makes each search step decide one logic cycle early, so each
decision reads the word of the previous trial code. Applied with `patch -p1` to a copy of the tree, the
bench prints `failures = 20`, with 18 of the 44 cases failing. The same check on a copy of commit 1d073ed,
with the two crossing cases, gave `failures = 20` with 18 of the 46 cases failing.
