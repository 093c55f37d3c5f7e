# Control logic

## Overview

The control logic starts the DLL, finds its delay band, watches the lock and restarts the loop when it
fails. It is synthesisable SystemVerilog in `rtl/`, with the top module `dll_logic`. The sequencer runs on
clk_logic, the reference divided by eight. The register block is an APB slave on pclk, the tile's
configuration clock of 25 to 200 MHz, which keeps running when the reference stops. Every signal that
crosses between the two clocks, and every input from the analog part, passes a two-flop synchroniser.

| File | Contents |
|---|---|
| `rtl/dll_logic.sv` | Top level, reset synchronisers, reference toggle, input synchronisers |
| `rtl/dll_sequencer.sv` | Start-up sequencer, band search, lock and loss-of-lock detection |
| `rtl/dll_word_decode.sv` | Decode of the detector word and tap 8, used by the sequencer |
| `rtl/dll_registers.sv` | APB registers and the reference-loss watch |
| `rtl/dll_synchroniser.sv` | Two-flop synchroniser |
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
| 0x08 | BAND | 3:0 band | read | 0 | Band in use |
| 0x08 | BAND | 4 mode | read | 0 | Mask mode in use |
| 0x08 | BAND | 10:8 state | read | 0 | State of the sequencer (0 idle, 1 mid preset, 2 search, 3 fast preset, 4 run, 5 failed) |

You change the start band by writing CONTROL with enable low, then writing it again with enable high.
Wait four pclk cycles after rst_n rises before the first access, because the register block leaves reset
on the second pclk edge. The BAND register and the lock and failure bits pass a synchroniser, so they lag
the sequencer by two pclk cycles.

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
| Reset and enable synchronisers | 3 to 5 |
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
   for each case and the count of failed checks.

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

Every case also checks the mask mode at each PFD start against the line.

## Results

From `build/venv/bin/python benches/logic.py` on the present RTL, with the nominal model parameters at tt
(ss where a case names it).

| Figure | Result |
|---|---|
| latches | 0 |
| Flop bits after synthesis | 123 |
| reset_unknowns | 0 |
| failures | 0 in 44 cases |
| Lock after the enable in the search cases | 336 ns at 1.0 GHz, 416 ns at 0.75 GHz |
| Lock after reset in the pclk cases | 345 to 385 ns at 1.0 GHz, 435 to 500 ns at 0.75 GHz |
| Lock cleared after the control is held at a rail | 19 to 20 logic cycles |
| pd_en low after a 2 µs reference stop, pclk 100 MHz | 637 to 659 ns |
| Control moved by the pump before pd_en fell | 117 to 171 mV |
| Relock after the reference returns | 487 to 629 ns |

## Planted fault

`tests/faults/logic_search_early.patch` makes each search step decide one logic cycle early, so each
decision reads the word of the previous trial code. Applied with `patch -p1` to a copy of the tree, the
bench prints `failures = 20`, with 18 of the 44 cases failing.
