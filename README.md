# sortedge-clock

sortedge-clock is a DLL clock multiplier for the fabric clock of a network-on-chip switch tile. It takes a
0.75 to 1.0 GHz reference and gives a 3.0 to 4.0 GHz clock. An eight-stage current-starved delay line is
locked to one reference period by a PFD, a charge pump and one loop capacitor. A combiner turns the eight
rising edges of each period into pulses, merges them and divides by two, which gives four output cycles
per reference cycle. The design is pre-layout on the ASAP7 predictive FinFET models at 0.7 V ±5 % from
-40 to 100 °C. Circuits are hand-written ngspice netlists, the control logic is SystemVerilog, and the
benches, measurements and phase-domain model are Python.

```
 ref ──┬──────────────────────────────► div8 (TSPC ÷8) ──► clk_logic ──► logic (SV) ◄── APB on pclk
       │                                                                │ band, presets, pd_en
       └► stage0 ─tap0─► stage1 ─tap1─► … ─► stage8 ─tap8─► seven loaded dummy stages
          (replica)  │         │                 │        │
                     │         ├─► fld (flops on taps 1,2,3,5,6,7,8, clocked by buffered tap0) ─► word, early
                     ├─────────┴── taps 0..7 ──► comb: pulse per tap ► merge ► TSPC ÷2 ► outbuf ► clk_out (20 fF)
                     │
                     └► pfd (tap0 vs tap8, enable retimed on tap4) ► cp (Icp = k·Ibias) ► vctrl ► bias ► vbn, vbp
```

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads, no layout) or
from the phase-domain model, as the source column says. The CI run is one `.ci/run` on a clean clone
with an empty HOME at commit 7e634aa (three corners of `signoff run signoff/dll.toml`, verdict SIGNOFF
OPEN, 56 minutes of wall time and 376 CPU minutes on 8 cores). Later commits changed only documents. Rows
that are not met or not built yet are listed in `signoff/pending`.

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Loop locked at 1.0 and 0.75 GHz (`lock`, `lock_tt`) | both ends | yes | yes | yes | two-run form, CI run |
| Static phase error | 5 ps | 0.14 ps | 0.50 ps | 0.16 ps | settling run of the two-run form, CI run |
| Loop bandwidth, G·fref/2π | 50 MHz | 15.5 MHz | 8.3 MHz | 28.1 MHz | settling run of the two-run form, CI run |
| Model against transistors, G | 20 % | 5.6 % | 3.1 % | 5.1 % | model and ten-cycle transistor runs, CI run |
| Supply power at 4.0 GHz out, locked | 20 mW | 0.74 mW, no interpolator | | | ten-cycle transistor run, CI run |
| Output frequency range, 4 / line delay | 3.0 to 4.0 GHz | 1.56 to 6.78 GHz | 1.30 to 4.91 GHz | 1.94 to 9.50 GHz | line bench, CI run |
| Overlap of adjacent bands, pairs measured in CI | 10 % | 88.7 %, 4 pairs | 77.9 %, 4 pairs | 93.4 %, 3 pairs | line bench, CI run |
| Overlap of adjacent bands, all 15 pairs | 10 % | 86.3 % | | | full line bench by hand (`make line`, commit 0986a8f) |
| Lock points in the middle 60 % of the window | both ends | 0.45, 0.50 | 0.57, 0.58 | 0.49, 0.50 | line bench, CI run |
| Starts from either rail that lock to one period | 2 | 2 | 2 | 2 | model with the measured swallow ratio, CI run |
| Added random jitter, 100 kHz to 2 GHz | 4 ps rms | 3.88 ps | 4.48 ps | 3.42 ps | model estimate from simulated sensitivities and device noise, CI run |
| Lock from reset release, band search included | 1 µs | 539 ns | 549 ns | 539 ns | model with the logic's sequence, CI run (773 to 784 ns with one failed start) |
| Largest model bandwidth over every lock point | 50 MHz | 17.0 MHz | 9.3 MHz | 27.5 MHz | model, CI run |
| Excursion after the retimed enable | 10 ps | 0.63 ps | 0.73 ps | 0.37 ps | PFD bench, CI run |
| False edges of the PFD at enable and of its masks | 0 | 0 | 0 | 0 | PFD bench, CI run |
| Up or down left high after pd_en falls with no tap edge | 0 | 0 | 0 | 0 | PFD bench, CI run |
| Logic bench failures, reset unknowns, latches | 0 | 0 of 44 cases, 0, 0 | | | logic bench on Icarus and Yosys, CI run |
| Output period spread, nominal devices at lock | 2 ps (plan) | 0.23 to 0.55 ps | 0.49 to 0.51 ps | 0.29 to 0.77 ps | tap spacing bench by hand, control held at the PFD's null |
| Transistors in the loop top, in the settling run | | 1188, 340 | | | loop bench |

The loop bandwidth at ss, 8.3 MHz, is under the plan's budget of 10 to 40 MHz, though no row bounds it
from below. A filter on the bias outputs brings the random jitter estimate to 2.73, 2.72 and 2.29 ps in
the model bench by hand, but it is not in the circuit yet (see the design note on bias noise).

The block benches also ran once by hand at the crossings of the specification's ranges (slow devices
cold, at low and at high supply, fast devices hot at low supply, and passives against transistors). The
line, PFD, pump, combiner and detector met their rows and budgets at every crossing, except that the pump
bench's leakage sweep found no solution with slow devices at -40 °C and 0.735 V, where a copy of the bench
with finer steps met every budget. The design note on crossings gives every run, and `signoff/pending`
lists what is open.

The whole transistor loop at typical ran once by hand (`make sim` on commit 0986a8f, which holds the
circuits and loop bench of the CI run, 95 CPU minutes, at a low priority beside the CI run). Both ends
locked. At 0.75 GHz the static phase error was -0.20 ps, G = 0.131, and the phase error moved 0.16 ps
over the last 20 of 55 cycles, with an output period spread of 0.65 ps pk-pk. At 1.0 GHz the first 55
cycles were not enough (0.91 ps of movement, G = 0.089), so the end ran again from its start for 92
cycles, a length set from its decay, and then moved 0.04 ps over its last 20, with a static phase error of -0.05 ps and a period spread
of 0.33 ps. Supply power was 0.74 mW. `doc/plots/lock_transient.png` comes from this run, and
`doc/plots/tuning_curves.png` from the full line bench by hand on the same commit. The deterministic jitter, rail-start, interpolator and flow benches are not built yet.

## How the loop is verified

The whole transistor loop costs more than 30 CPU minutes a corner (see the design notes on cost), so the
loop bench (`benches/dll.py loop`) runs the specification's two-run form at every corner, at 1.0 GHz with
40 % duty and at 0.75 GHz with 60 % duty.

| Step | Circuit | What it gives |
|---|---|---|
| Model | The model bench's line and pump measurements at the corner | The model's G at the lock point, and the band estimate |
| Line fit | Whole top on transistors with the PFD off | Band nearest one period at mid-window, the control where the line spans one period, and a smooth behavioural line fitted to it (fit error within 2 %) |
| Settling run | Smooth behavioural line and dividers, PFD, pump, bias and detector on transistors, started 2 % of a period from lock | Lock of the settling, static phase error and G from the settling |
| Ten-cycle runs | Whole top on transistors, pd_en raised once the line has filled, started 2 % long and 2 % short | Four output cycles and the one-period word in every cycle, a correction of the right sign, G of the transistor loop, tap spacings, combiner delays and power |

The loop counts as locked at a corner when both reference ends pass both runs. The settling run must end
with the phase error moving by less than 0.5 ps over its last 20 reference cycles. Its length comes from
the model's G at the lock point with a margin of 1.25, at most 160 cycles, and a run that has not settled
runs once more from the smaller of its own G and the ten-cycle G. The row
`model_agreement` compares the model's G with the G of the ten-cycle runs on the same offsets. You run the
whole transistor loop at typical with `make sim`.

The model bench (`benches/dll.py model`) measures the stage delay of every band at mid-window and of the
bands the search can keep over the control window, the shortest reference pulse that the line passes from
the slow rail, the pump's currents and null, the `.noise` densities of the stage, bias and pump, and the
line's impulse sensitivity at the corner, and then runs the phase-domain model (`model/phase_domain.py`, equations in
`doc/model.md`). Its random jitter is an estimate from simulated sensitivities and device noise, because
ngspice has no periodic noise analysis and its devices are silent in a transient.

## Using it

You need the ngspice 45 simulator with its OSDI support, the ASAP7 models under `$PDK_ROOT/asap7`, Icarus
Verilog 13, Yosys with `read_slang`, GNU Make, Python 3.11 and the project's sign-off command `signoff`,
which must be installed on the machine. The Makefile makes a Python environment in `build/venv` with NumPy,
SciPy, matplotlib, pytest and cocotb.

| Command | What it does |
|---|---|
| `make check` | Runs the tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make sim` | Runs the whole transistor loop at typical at both reference ends and writes `doc/plots/lock_transient.png` |
| `make loop` | Runs the two-run loop form at typical |
| `make logic` | Runs the logic bench (cocotb on Icarus around the phase-domain model, the reset test and Yosys) |
| `make line` | Runs the full line bench at typical and writes `doc/plots/tuning_curves.png` |
| `make blocks` | Runs the block benches of the PFD, pump, combiner, detector and tap spacing |

`make check` is the test command, and `.ci/run` calls it and prints the CPU minutes of each bench and the
wall time. On 8 cores the CI run took 89 minutes and 531 CPU minutes, over the aim of 30 minutes and 200
CPU minutes (see the design note on cost). Only a last line of SIGNOFF PASS from `signoff` means the design is signed off. SIGNOFF OPEN
means that every failing item is on the pending list, and the items of `signoff/pending` are the parts and
figures that are not met or not built yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref | in | Reference clock, 0.75 to 1.0 GHz, 40 to 60 % duty |
| band0..band3 | in | Delay band, code 0 is the fastest |
| pd_en | in | Enables the PFD and pump. Its rise is retimed on tap 4, and its fall clears the PFD at once |
| mode | in | Mask mode of the first PFD, kept as a port. The retimed enable arms both masks, so it has no effect |
| preset_mid, preset_fast | in | Pull the control voltage to mid-window or to the fast end |
| vctrl | analog | Control voltage on the loop capacitor |
| clk_out | out | 3.0 to 4.0 GHz output on the 20 fF spine |
| clk_logic | out | Reference divided by eight, for the logic |
| word0..word5, early | out | Detector flops on taps 1, 2, 3, 5, 6, 7 and 8 |
| vdd, vdd_line, vss | supply | Logic, combiner and pump supply, line and bias supply, ground |

## Logic

The control logic (`rtl/`, top module `dll_logic`) starts the DLL, searches the band, watches the lock
and restarts the loop when it fails. The sequencer runs on clk_logic and the register block is an APB
slave on pclk. `doc/logic.md` describes the sequence, the word decode and the reference-loss watch.

| Port | Direction | Clock | Function |
|---|---|---|---|
| clk_logic | in | | Reference divided by eight |
| pclk | in | | Configuration clock, 25 to 200 MHz, always running |
| rst_n | in | async | Reset, low active |
| word[5:0], early | in | async | Detector word (bit 0 is tap 1) and tap 8, through two-flop synchronisers |
| outside, up_long | in | async | Control outside its window, up-minus-down pulse longer than a sixteenth of a period |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | pclk | APB request |
| prdata[31:0], pready, pslverr | out | pclk | APB answer, always ready, error on an unmapped address |
| band[3:0], pd_en, mode, preset_mid, preset_fast | out | clk_logic | Controls of the analog part. A lost reference clears pd_en at once with no clock |
| lock, calibration_failure, lock_lost | out | pclk | Status |

| Address | Name | Bits | Access | Reset | Function |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 enable | read, write | 1 | Runs the start sequence. Low holds the PFD off and the control at mid-window |
| 0x00 | CONTROL | 7:4 start_band | read, write | 0 | Band held while the mid preset settles, before the search |
| 0x04 | STATUS | 0 lock | read | 0 | Lock |
| 0x04 | STATUS | 1 calibration_failure | read | 0 | Search and PFD starts failed at code 0 or 15 |
| 0x04 | STATUS | 2 lock_lost | read, write one to clear | 0 | Set by every loss of lock and every reference loss |
| 0x04 | STATUS | 3 reference_lost | read | 0 | The reference is lost and the logic is held in reset |
| 0x08 | BAND | 3:0 band | read | 0 | Band in use |
| 0x08 | BAND | 4 mode | read | 0 | Mask mode in use |
| 0x08 | BAND | 10:8 state | read | 0 | Sequencer state (0 idle, 1 mid preset, 2 search, 3 fast preset, 4 run, 5 failed) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file, `dll_top.sp`, `dl_line.sp` and `comb.sp` as the levels above the leaf cells |
| `circuits/behavioural/` | The smooth behavioural line and dividers of the settling run, and bring-up blocks for `benches/dll.py whole --behavioural` |
| `rtl/`, `tb/` | The control logic and its cocotb bench and reset test |
| `benches/` | The line, loop, model, logic and block benches |
| `model/` | The phase-domain model and the waveform measurements |
| `tests/` | pytest tests of the measurements and the model, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `scripts/` | CI helpers that print CPU time |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table, model equations, logic guide, design notes and plots |
