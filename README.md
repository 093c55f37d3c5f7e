# sortedge-clock

sortedge-clock is a DLL clock multiplier for the fabric clock of a network-on-chip switch tile. It takes a
0.75 to 1.0 GHz reference and gives a 3.0 to 4.0 GHz clock. An eight-stage current-starved delay line is
locked to one reference period by a PFD, a charge pump and one loop capacitor. A combiner turns the eight
rising edges of each period into pulses, merges them and divides by two, which gives four output cycles
per reference cycle. The design is pre-layout on the ASAP7 predictive FinFET models at 0.7 V ±5 % from
-40 to 100 °C. Circuits are hand-written ngspice netlists and the benches and measurements are Python.

```
 ref ──┬──────────────────────────────► div8 (TSPC ÷8) ──► clk_logic
       │
       └► stage0 ─tap0─► stage1 ─tap1─► … ─► stage8 ─tap8─┐
          (replica)  │         │                 │        │
                     │         ├─► fld (flops on taps 1,2,3,5,6,7,8, clocked by buffered tap0) ─► word, early
                     ├─────────┴── taps 0..7 ──► comb: pulse per tap ► merge ► TSPC ÷2 ► outbuf ► clk_out (20 fF)
                     │
                     └► pfd (masked tap0 vs masked tap8) ► cp (replica amp) ► vctrl ► bias ► vbn, vbp ─► all stages
```

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads, no layout).
Each names the run that made it. Rows that are not met or not built yet are listed in `signoff/pending`.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Whole transistor loop locked at 1.0 and 0.75 GHz | both ends | yes | no, the phase error still moves 2.3 ps after 55 cycles | stops, no swept band reaches 1.02 periods at 0.75 GHz | loop bench, CI run |
| Static phase error, last 20 cycles | 5 ps | 0.41 ps | 2.6 ps, not settled | not measured | loop bench, CI run |
| Loop bandwidth, G·fref/2π | 50 MHz | 42.3 MHz (G = 0.27 at 1.0 GHz) | 16.4 MHz | not measured | loop bench, CI run |
| Supply power at 4.0 GHz out, locked | 20 mW | 0.64 mW | 0.54 mW | | loop bench, CI run, no interpolator |
| Output frequency range, 4 / line delay | 3.0 to 4.0 GHz | 2.18 to 6.16 GHz | 1.70 to 4.38 GHz | 2.50 to 8.60 GHz | line bench (tt full by hand, ss and ff bands 0 and 15) |
| Smallest overlap of adjacent bands | 10 % | 90 % | not run | not run | full line bench by hand at tt |
| Fall minus rise delay of a stage | 5 ps | 2.4 ps | | | full line bench by hand at tt |
| Supply sensitivity S of the line delay | 0.4 | -0.35 | | | line bench supply step at tt |
| False edges of the PFD masks | 0 | 0 | 0 | 0 | PFD bench, CI run |
| Transistors simulated in the loop | | 1026 | 1026 | 1026 | loop bench |

The tt and ss loop figures come from one `.ci/run` on a clean clone (68 and 66 CPU minutes, about 50
minutes of wall time with every bench running at once on 8 cores). The full line bench at tt ran by hand
with the bias's earlier 30 kΩ supply leg, which made the line 3.8 % faster than the present 33 kΩ. The ss
and ff range figures come from `signoff sim signoff/dll.toml line` with the present netlists.
Deterministic jitter, random jitter, lock time from reset, the interpolator, the logic and the
phase-domain model are not built yet.

## How the loop is verified

The loop bench (`benches/dll.py`) runs once at each corner. For each reference end it first sweeps the
transistor line inside the whole top with the PFD off, to find the band whose delay at mid-window is
nearest one period and the control voltage that starts the line short of or past one period. It then
runs the whole top on transistors from that band and control voltage, reads the word with tap 8 before
the PFD is enabled to choose the mask mode, enables the PFD and runs 55 reference cycles.

| Reference end | Duty | Start | Mask mode the word selects |
|---|---|---|---|
| 1.0 GHz | 40 % | line at 0.98 of a period | short |
| 0.75 GHz | 60 % | line at 1.02 of a period | long |

The loop counts as locked when, over the last 20 reference cycles at both ends, every reference cycle
holds four output cycles, the detector reads the one-period word, and the phase error moves by less than
0.5 ps. The static phase error is the mean over those cycles, the bandwidth comes from the settling of
the phase error (G·fref/2π), and the power is the supply power over the same cycles at 1.0 GHz.

The whole transistor loop costs more than 30 CPU minutes a corner (see the design notes on cost), which is
where the specification allows its two-run form. That form was built first and its behavioural settling
run stopped on time-step failures, so the bench settles the whole transistor loop at every corner in its
place, with the two reference ends run in parallel. The two-run form stays on the pending list.

## Using it

You need the ngspice 45 simulator with its OSDI support, the ASAP7 models under `$PDK_ROOT/asap7`, GNU
Make, Python 3.11 and the project's sign-off command `signoff`, which must be installed on the machine. The
Makefile makes a Python environment in `build/venv` with NumPy, SciPy, matplotlib and pytest.

| Command | What it does |
|---|---|
| `make sim` | Runs the whole transistor loop at typical at both reference ends, prints its figures and writes `doc/plots/lock_transient.png` |
| `make check` | Runs the measurement tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make line` | Runs the line bench at typical by hand and writes `doc/plots/tuning_curves.png` |
| `make blocks` | Runs the block benches of the PFD, pump, combiner and detector |

`make check` is the test command, and `.ci/run` calls it. Only a last line of SIGNOFF PASS from `signoff`
means the design is signed off. SIGNOFF OPEN means that every failing item is on the pending list, and the
items of `signoff/pending` are the parts and figures that are not met or not built yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref | in | Reference clock, 0.75 to 1.0 GHz, 40 to 60 % duty |
| band0..band3 | in | Delay band, code 0 is the fastest |
| pd_en | in | Enables the PFD and pump, resets them when low |
| mode | in | PFD mask mode, 0 opens tap 0 after the first tap 8 edge, 1 opens tap 8 after the first tap 0 edge |
| preset_mid, preset_fast | in | Pull the control voltage to mid-window or to the fast end |
| vctrl | analog | Control voltage on the loop capacitor |
| clk_out | out | 3.0 to 4.0 GHz output on the 20 fF spine |
| clk_logic | out | Reference divided by eight, for the logic |
| word0..word5, early | out | Detector flops on taps 1, 2, 3, 5, 6, 7 and 8 |
| vdd, vdd_line, vss | supply | Logic, combiner and pump supply, line and bias supply, ground |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file, `dll_top.sp`, `dl_line.sp` and `comb.sp` as the levels above the leaf cells |
| `circuits/behavioural/` | Behavioural blocks used only for bring-up, by `benches/dll.py --behavioural` |
| `benches/` | The line and loop benches and the block benches |
| `model/` | Waveform measurements |
| `tests/` | pytest tests of the measurements, with inputs in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table, design notes and plots |
