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

The datasheet (`doc/datasheet.rst`) is the guide for integrating the IP. It gives the ports of the analog top and
of the logic, the registers, the operating conditions and corners, the start-up sequence with its times, every row
of the specification with its worst corner and source, the plots, and the plan's budgets that are still open.

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads, no layout), from
the phase-domain model, from the RTL or from the routed logic, as the source column says. The CI run is one
`.ci/run` on a clean clone with an empty HOME at commit bb372ca, run as `taskset -c 0-3 bash .ci/run`, so its
eight processor slots shared four of the machine's eight cores. It ran `signoff run` of `signoff/dll.toml` at
tt, ss and ff and of `signoff/dll_wire.toml` at ss_wire, side by side. Both verdicts were SIGNOFF PASS, with 36
of 36 items and all four planted faults caught in the first and 13 of 13 items in the second. It took 128
minutes 58 seconds of wall time on four cores, with 445.3 CPU minutes printed by the benches, which is over the
100 minutes asked of a run with the cores halved (see the design note on cost, section CI on a slower machine).
Every figure of the rows came out the same as in the CI run at 73381fa, whose circuits are those of bb372ca.
The CI run at commit 151529c, run the same way on the same machine after the held bias start of the
ten-cycle runs and the continued runs of the dj bench, was green with both verdicts SIGNOFF PASS in 116 minutes
3 seconds, with 402.5 CPU minutes printed by the benches, still over the 100 minutes (design note on cost,
section CI after the held bias start and the continued dj runs).
Rows that are not met or not built yet are listed in `signoff/pending`. The delay stage is five times as wide as
in the runs before commit 351f708, for matching, and the top holds the phase interpolator at code 72.

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Loop locked at 1.0 and 0.75 GHz (`lock`, `lock_tt`) | both ends | yes | yes | yes | two-run form, CI run |
| Static phase error, asymptote of the settling decay | 5 ps | 0.11 ps | 0.53 ps | 0.14 ps | settling run of the two-run form, CI run (mean of the last 20 errors 0.30, 1.05 and 0.29 ps) |
| Loop bandwidth, G·fref/2π | 50 MHz | 15.0 MHz | 8.3 MHz | 26.0 MHz | settling run of the two-run form, CI run |
| Model against transistors, steady decay of the same start | 20 % | 5.36 % | 3.48 % | 5.53 % | the model's own cycle equations with the measured bias shares and the ten-cycle transistor runs, CI run |
| Supply power at 4.0 GHz out, locked, interpolator running | 20 mW | 2.61 mW | | | ten-cycle transistor run, CI run |
| Output frequency range, 4 / line delay | 3.0 to 4.0 GHz | 1.61 to 6.89 GHz | 1.33 to 4.92 GHz | 2.02 to 9.90 GHz | line bench (short line), CI run |
| Overlap of adjacent bands, all 15 pairs | 10 % | 86.7 % | 79.3 % | 90.6 % | line bench (short line), CI run |
| Lock points in the middle 60 % of the window | both ends | 0.52, 0.45 | 0.53, 0.53 | 0.50, 0.44 | line bench (short line), CI run |
| Output period jitter, worst of 16 mismatch samples, 4.0 and 3.0 GHz | 12 ps, 16 ps | 7.25 and 8.18 ps | | | dj bench (line, combiner and output buffer with drawn offsets, each sample at its null by the bench's null loop), CI run |
| Output period jitter for a 5 mV, 100 MHz sine on vdd_line, 4.0 GHz | 10 ps | 3.77 ps | | | dj bench, nominal devices, CI run |
| Stage delay sigma from threshold offsets, own row | 0.8 % | 0.752 % | | | match bench, CI run |
| Starts from either rail that lock to one period, transistors | 2 | 2 | | | ends bench (whole transistor top, logic in d_cosim), CI run |
| Starts from either rail that lock to one period, model | 2 | 2 | 2 | 2 | model with the measured swallow ratio, CI run |
| Added random jitter, 100 kHz to 2 GHz | 4 ps rms | 1.93 ps | 2.08 ps | 1.73 ps | model estimate from simulated sensitivities and device noise, CI run |
| Lock from reset release, band search included | 1 µs | 539 ns | 549 ns | 539 ns | model with the logic's sequence, CI run (773 to 784 ns with one failed start) |
| Largest model bandwidth over every lock point | 50 MHz | 16.8 MHz | 9.0 MHz | 30.7 MHz | model with the bias shares, the larger of G and its decay gain, CI run |
| Interpolator monotonic over all 128 codes | 1 | 1 | 1 | 1 | pi bench, CI run |
| Interpolator INL at 1.0 GHz, stretch row | 3 ps | 2.95 ps | 4.26 ps | 2.25 ps | pi bench, CI run (at 0.753 GHz 9.07 ps at ff, by hand) |
| Excursion after the retimed enable | 10 ps | 0.63 ps | 0.73 ps | 0.34 ps | PFD bench, CI run |
| False edges of the PFD at enable and of its masks | 0 | 0 | 0 | 0 | PFD bench, CI run |
| Up or down left high after pd_en falls with no tap edge | 0 | 0 | 0 | 0 | PFD bench, CI run |
| Logic bench failures, reset unknowns, latches | 0 | 0 of 46 cases, 0, 0 | | | logic bench on Icarus and Yosys, CI run |
| Routing violations of the logic after detailed routing | 0 | 0 | | | flow bench (stock OpenROAD flow, ASAP7), CI run |
| Worst setup or hold slack of the logic at the slow and fast corners, 5 % derate | 0 ps | 54.74 and 14.86 ps | | | flow bench, routed logic, CI run |
| Spread of the tap spacings at lock, 1.0 and 0.75 GHz | 2 ps (plan) | 0.28 and 1.09 ps | 0.22 and 1.12 ps | 0.31 and 0.60 ps | ten-cycle transistor runs, CI run |
| Output period spread at lock from the spacings and combiner delays | 2 ps (plan) | 0.50 and 1.55 ps | 0.46 and 1.77 ps | 0.43 and 0.74 ps | ten-cycle transistor runs, CI run |
| Transistors in the loop top, in the settling run | | 1405, 361 | | | loop bench, CI run |
| Rail detector window against the model's 0.2 V to vdd - 0.2 V, own row | 25 mV | 0.35 mV | 10.4 mV | 10.4 mV | rail_detect bench (DC sweep), CI run |
| Held lines of 1.1 and 0.85 periods at both ends flagged, own row | 4 | 4 | 4 | 4 | rail_detect bench (real PFD, pump and bias), CI run |
| Lock points flagged by the rail detector, own row | 0 | 0 | 0 | 0 | rail_detect bench (short line at the thresholds), CI run |
| Reference cycles of the ten-cycle runs with the rail detector high, own row | 0 | 0 | 0 | 0 | loop bench, CI run |

The slow corner also runs with the wire loads of the delay line and the combiner doubled (corner ss_wire
of `signoff/dll_wire.toml`), in place of a drawn layout. In the CI run every row of that corner is met there: the loop locks with a static phase error of 0.51 ps (1.04 ps as the mean of the last 20 errors), a bandwidth of 8.3 MHz and a model error of 4.82 %, the range is 1.32 to 4.87 GHz with 79.1 % overlap, and the interpolator is monotonic (INL 4.26 ps at 1.0 GHz, as at ss). The first run there lost output cycles, because the pulse generator's width was set by its wires, and the pulse generator now sets it with gate loads (design notes on the wire corner and the combiner). The datasheet
(`doc/datasheet.rst`) gives the margin of every row of that corner at ss and at ss_wire, in a table that
`make margins` writes from the two runs.

The plan's budgets that are not met yet (the loop bandwidth at ss under 10 MHz, the random jitter estimate over
2 ps at ss, the stage's fall minus rise delay, the supply sensitivity, the combiner's sigma and the benches' CPU
shares) are listed with their best figures in `signoff/pending` and in the datasheet's section Budgets and runs
outside the rows.

The loop bench and the shortest block benches ran once by hand at the five crossings of the specification's
ranges on the circuits of commit be7dd61, with the schematic netlists. The loop locked at both ends at every
crossing, with static phase errors of 0.10 to 0.58 ps, bandwidths of 11.8 to 17.6 MHz and model errors of 2.2
to 12.6 %, and every block bench met its rows there. The datasheet's section Crossings and the design note on
crossings give every run and what stays open.

The whole transistor loop at typical (`make sim`, which runs `benches/dll.py whole --plot`) ran by hand on
the final top at commit 82985b6, whose circuits and whole-loop code are those of the CI run, with the
interpolator at code 72, the pulse generator whose width is set by gate loads and the rail detector on vctrl
(1405 transistors). It ran beside the crossings' runs and then on the four cores that the CI run left free.
It locked at both reference ends. It took 4691 CPU seconds (78 minutes) and 48 minutes of wall time.
`doc/plots/lock_transient.png` comes from that run, and it came out byte-identical to that of the run at
73381fa. Its static phase error is the asymptote of the decay, as in the loop bench, with the mean of the last
20 errors beside it.

| End | Band | Start | Cycles | Static phase error, asymptote and last 20 errors | G | Movement over the last 20 cycles |
|---|---|---|---|---|---|---|
| 1.0 GHz | 4 | line 1 % short (0.3386 V) | 55, then 74 from the first run's decay | -0.08 and 0.01 ps | 0.089 | 0.16 ps |
| 0.75 GHz | 9 | line 2 % long (0.3375 V) | 55 | -0.18 and -0.22 ps | 0.130 | 0.13 ps |

Its supply power at 4.0 GHz out was 2.44 mW, and the output period spread at lock was 0.33 ps at 1.0 GHz
and 0.69 ps at 0.75 GHz. The first 55 cycles at 1.0 GHz moved 0.85 ps over their last 20, so the run was
repeated with 74 cycles, the length that the first run's decay asked for. The run at commit 73381fa gave the
same figures, and the run at 22697f3 the same G, movements, power, spreads and means of the last 20 errors.

The datasheet's section Plots names the source and run of each plot under `doc/plots/`.

## How the loop is verified

The whole transistor loop costs more than 30 CPU minutes a corner (see the design notes on cost), so the
loop bench (`benches/dll.py loop`) runs the specification's two-run form at every corner, at 1.0 GHz with
40 % duty and at 0.75 GHz with 60 % duty.

| Step | Circuit | What it gives |
|---|---|---|
| Model | The model bench's line, pump and bias share measurements at the corner, the line being the short line of stage 1 with its real tap loads | The model's G at the lock point, its bias shares, and the line's delay, tap 1 rise time and bias at the quarter, middle and three quarters of the window, or at three points nearer the window end where the runs' starts need them |
| Line fit | Short line of the model step, and the smooth behavioural line in the settling top | Band nearest one period at mid-window, the control where the short line spans one period, and a smooth behavioural line fitted to it (fit error within 2 %) |
| Settling run | Smooth behavioural line and dividers, PFD, pump, bias and detector on transistors, started 1 % of a period short at 1.0 GHz and 2 % long at 0.75 GHz, pd_en raised after 1.5 ns of quiet and eight fill launches, at a 3 ps step at tt and ss and 2 ps at ff | Lock of the settling, G from the settling, and the static phase error that the decay settles to, with the mean of the last 20 errors beside it |
| Ten-cycle run, one an end | Whole top on transistors, the control held where the short line spans 0.97 of a period at 1.0 GHz and 1.03 at 0.75 GHz, the bias and pump started at their own operating point and the bias held until launch 1.5 at 1.0 GHz and 2.5 at 0.75 GHz, seven launches to fill the line, then pd_en raised and the control's hold released, with `chgtol=1e-16` at a 2 ps step at tt and 3 ps at ss and 1.25 ps at ff, a stopped run trying smaller steps | Movement of the line over the two cycles before pd_en rises, the short line's error against the whole top, four output cycles and the one-period word in every cycle, a correction of the right sign, the steady decay of the transistor loop, G and the static phase error of its fit, tap spacings, combiner delays and power |

The loop counts as locked at a corner when both reference ends pass both runs. The settling run must end
with the phase error moving by less than 0.5 ps over its last 20 reference cycles. Its length comes from
the model's G at the lock point with a margin of 1.1, at most 160 cycles. The run halts every two cycles
from three fifths of that length on and ends at the first halt where it has settled, and a run that has
not settled at its full length runs once more from the smaller of its own G and the ten-cycle G. A run
that ends once settled still holds part of its decay in its last 20 errors, so the static phase error is
the constant c of a fit of e_n = c + a r^n to the later part of the decay, from the first error whose
distance from the mean of the last 20 has fallen to a quarter of its largest. The bench prints the mean of the last 20 errors
beside it (`spe_window_ps`), and an end whose fit fails or gives no finite c fails. You can run every
settling run at 160 cycles with no halt, by hand, with `benches/dll.py loop --corner CORNER --full-settling`,
which signoff never sets (see the design note on the two-run form).

The ten-cycle run must show a line that moved by less than 0.2 ps over the two cycles before pd_en rises
(see the design note on the start of the ten-cycle runs), and a short line within 2 % of the whole top's
line delay before pd_en rises. Where the short line is further off, the behavioural line of the settling
run does not stand for the transistor line, so the end fails and the bench names the error. G and the
static phase error come from one fit to the ten cycles, anchored at the start offset that the run
measured before pd_en rose, in which each correction reaches the next launch in part and the later
launches in a falling tail (see the design note on the fit of one ten-cycle run). The row `model_agreement` compares two
steady decays. The model runs the ten-cycle run's measured start offset through its own cycle equations, with the
same band, reference, duty, fill and enable, and its steady decay is set against that of the transistor run. Each is
1 - r, where r is the ratio by which the run's phase errors fall a cycle from the second pairing after enable on,
toward its static phase error (the settling run's for the transistors, the model's own for the model), from a
least-squares line through the logarithms of their distances to it. The model's line takes each pump correction
through the bias shares that the model bench measures at the corner, so the launch of the pulse's own cycle sees
the first share and the later launches the rest (see the design note on the two-run form, section Delay of the
correction through the bias). The bench prints the model's G at lock and at the held control beside the row. The fit's G
trades against its share and tail and moves with the reference frequency while the loop does not, so the bench prints
it, the share and the tail beside the row and does not judge them (see the design note on the two-run form). You
run the whole transistor loop at typical with `make sim`.

The model bench (`benches/dll.py model`) measures the stage delay of every band at mid-window and of the
bands the search can keep over the control window, the shortest reference pulse that the line passes from
the slow rail, the pump's currents and null, the bias shares (the share of a small control step that each
launch after it sees, with all sixteen stages of the line on the bias), the `.noise` densities of the stage, bias and pump, and the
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
| `make check` | Runs the tests, then `signoff run` on each configuration in `signoff/` side by side, then prints `signoff/pending` |
| `make sim` | Runs the whole transistor loop at typical at both reference ends and writes `doc/plots/lock_transient.png` |
| `make margins` | Writes the margins of the doubled-wire rows at ss and ss_wire from the last `make check` into `doc/generated/wire_margins.rst` and prints them |
| `make datasheet` | Writes every row with its worst corner and every corner from the last `make check` (or the run folder in `DATASHEET_RUNS`) into `doc/generated/spec_rows.rst` and prints them |
| `make plots` | Writes the datasheet's tuning curves, dj histogram, interpolator sweep and doubled-wire margin moves from the last `make check` (or the run folder in `PLOTS_SIGNOFF`) into `doc/plots/` |
| `make loop` | Runs the two-run loop form at typical |
| `make logic` | Runs the logic bench (cocotb on Icarus around the phase-domain model, the reset test and Yosys) |
| `make flow` | Runs the flow bench: the stock OpenROAD flow of the logic, its routing violations and its slack at the slow and fast corners with a 5 % derate |
| `make line` | Runs the full line bench at typical and writes `doc/plots/tuning_curves_full_tt.png` |
| `make blocks` | Runs the block benches of the PFD, pump, combiner, detector and tap spacing |
| `make rail` | Runs each held line of the rail detector as one transient of 32 logic cycles at tt, ss and ff, by hand outside CI (design note on the rail detector) |

`make check` is the test command, and `.ci/run` calls it, then `make margins`, and prints the CPU minutes of
each bench by configuration, when each started and ended, its longest wait for a processor slot, and the wall
time. The landing's CI run at commit be7dd61 took 35 minutes 58 seconds on the 8 cores of the machine of that
time, the best so far, over the specification's aim of 30 minutes and within CI's limit of 120. With the cores
halved (`taskset -c 0-3 bash .ci/run`, as on a machine twice as slow) the CI run at commit 73381fa took 73
minutes 26 seconds on that machine. The CI run at bb372ca ran the same way on the present machine, which took
1.5 to 2.1 times the CPU time for the benches whose runs did not change, and it took 128 minutes 58 seconds, with 445.3 CPU minutes
printed by the benches and 497.8 for `make check`, against 256.5 and 281.4 at 73381fa. That is over the 100
minutes asked of a run with the cores halved. No short bench waited more than 4.3 minutes for a processor slot,
and every bench ended within 58 % of its time-out (the loop bench at ss_wire, 63.6 of 110 minutes). The dj bench took 146.6 CPU minutes, the ends bench 45.2 and the loop bench
34.5, 34.3, 47.1 and 31.5 at tt, ss, ff and ss_wire, each over its share in the plan. A run of this tree on all
eight cores of the present machine has not been measured here. Every ngspice run of the benches
holds one of as many processor slots as the machine has cores, so the benches of the three corners share
the machine without crowding it. The short benches take free slots first, and the longest single runs never
hold the last two (design note on cost). Set `SPICE_SLOT_FOLDER` to one folder when benches of several work
trees share a machine. Only a last line of SIGNOFF PASS from `signoff` means the design is signed off. SIGNOFF OPEN
means that every failing item is on the pending list, and the items of `signoff/pending` are the plan's budgets
and the figures that are not met yet.

## Ports and registers

The datasheet gives the ports of the analog top (`dll_top` in `circuits/dll_top.sp`) and of the logic (`dll_logic`),
how they connect, the interpolator's code and the registers of the APB block, each in a table.

## Phase interpolator

The interpolator `pi` (`circuits/pi.sp`) takes taps 0 to 7 of the line and gives `clk_retime` at the
reference rate for the tile's mesochronous links. Its code is 16 sel + weight, from 0 to 127, and each
step moves the rising edge of clk_retime about T/128 later. Mux A takes tap sel and mux B tap sel+1
(mod 8), and a binary-weighted blend puts weight/16 of the drive on mux B, so code (k, 15) is followed by
(k+1, 0) with no jump. Each tap drives one input inverter, which feeds its leaf of both 8:1 transmission
gate trees, so every tap carries the same load whether it is selected or not. Tap 8 and the taps of the
short line carry the same input as `pi_dummy`. Each tree drives an inverter into a 20 kΩ and 4 fF
shaping net, which slows the blend inputs below the 125 ps spacing of the phases. The cell has 136
transistors, and the top holds it at code 72 (sel 4, weight 8), so the power row counts it running.

The datasheet gives the cell's ports in the top. In the cell, clk_retime drives 1 fF of wire and the top's 4 fF
load, which stands for the clock inputs of a link's retiming flops.

The expected delay of each code from the rising edge of tap 0 is L + code × T/128, where L is the offset
of the line of slope T/128 fitted to all 128 codes by least squares. Each code, code 0 included, lies within
the INL of that line. Code 0 itself lies 307, 430 and 217 ps after tap 0 at tt, ss and ff at 1.0 GHz in the
pi bench. At 1.0 GHz T/128 is 7.81 ps.

| Code | sel | weight | Mux A, mux B | Expected delay after tap 0 |
|---|---|---|---|---|
| 0 | 0 | 0 | tap 0, tap 1 | L |
| 1 | 0 | 1 | tap 0, tap 1 | L + 7.8 ps |
| 8 | 0 | 8 | tap 0, tap 1 | L + 62.5 ps |
| 15 | 0 | 15 | tap 0, tap 1 | L + 117.2 ps |
| 16 | 1 | 0 | tap 1, tap 2 | L + 125 ps |
| 72 | 4 | 8 | tap 4, tap 5 | L + 562.5 ps |
| 112 | 7 | 0 | tap 7, tap 0 | L + 875 ps |
| 127 | 7 | 15 | tap 7, tap 0 | L + 992.2 ps |

The pi bench (`benches/pi.py`) finds the short line's lock point at 1.0 GHz at the corner, takes the
20 to 80 % time of its tap 1 edge, and drives the interpolator with eight phases through 50 Ω with that
edge. It steps all 128 codes in eight transients of 16 codes that run side by side, two periods a code,
and measures each code's edge on the second. `monotonic` is 1 when every code's edge is later than the one before, and `inl_ps` is the largest
distance from the line of slope T/128 whose offset is fitted by least squares. These runs were
`signoff sim signoff/dll.toml pi --corner C` on commit 6785cd4 (ss_wire by hand with
`benches/pi.py --corner ss_wire` on 6333161, which has the same cell and bench), from the schematic.

| Figure | Limit | tt | ss | ff | ss_wire |
|---|---|---|---|---|---|
| monotonic | 1 | 1 | 1 | 1 | 1 |
| inl_ps at 1.0 GHz (stretch) | 3 ps | 2.95 ps | 4.27 ps | 2.25 ps | 4.27 ps |
| Smallest, largest and mean step | | 6.11, 10.48, 7.79 ps | 6.03, 11.77, 7.78 ps | 6.16, 9.00, 7.80 ps | 6.03, 11.77, 7.78 ps |
| Tap edge from 20 to 80 % | | 79.9 ps | 77.5 ps | 80.0 ps | 78.1 ps |
| CPU time | about 6 minutes | 258 s | 231 s | 262 s | 266 s |

The largest step is the one from weight 15 to the next sel, and at ss the INL misses the stretch row's
3 ps. The bench runs at 1.0 GHz, where the steps are smallest. At 0.75 GHz the code bends more, and a
by-hand copy of the bench at 0.753 GHz gave an INL of 9.07 ps at ff, still monotonic, against 2.25 ps at
1.0 GHz. The note
on the interpolator gives the design choices and the runs.

## Logic

The control logic (`rtl/`, top module `dll_logic`) starts the DLL, searches the band, watches the lock
and restarts the loop when it fails. The sequencer runs on clk_logic and the register block is an APB
slave on pclk. `doc/logic.md` describes the sequence, the word decode and the reference-loss watch.

The datasheet gives the logic's ports, the registers and the start-up sequence with its times.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file, `dll_top.sp`, `dl_line.sp` and `comb.sp` as the levels above the leaf cells |
| `circuits/behavioural/` | The smooth behavioural line and dividers of the settling run, and bring-up blocks for `benches/dll.py whole --behavioural` |
| `rtl/`, `tb/` | The control logic and its cocotb bench and reset test |
| `flow/` | The logic's configuration and SDC for the stock OpenROAD flow, its run script and its timing script |
| `benches/` | The line, loop, model, match, rail-start, logic and block benches |
| `model/` | The phase-domain model and the waveform measurements |
| `tests/` | pytest tests of the measurements and the model, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `scripts/` | CI helpers that print CPU time, the scripts that write the datasheet's generated tables, and the generator of the routed logic plot |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table, model equations, logic guide, design notes and plots |
