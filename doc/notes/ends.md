# Rail-start bench

## What it runs

The rail-start bench (`benches/ends.py`, bench `ends` of `signoff/dll.toml`) checks the specification's
row on starts from either end of the control range on transistors at typical. It runs the whole top
(`circuits/dll_top.sp`, every block on transistors) at 1.0 GHz with 40 % duty and at 0.75 GHz with 60 %
duty. Each end starts once with the control at 0 V (the slow rail) and once at vdd (the fast rail), four
starts in all, with no preset in between. The four starts run in parallel, one ngspice thread each, and
each takes a processor slot of `benches/spice.py`.

Each start begins from `uic` with `.ic v(vctrl)` at the rail, because the top has no operating point. The
pump is off until the logic raises pd_en, so the control stays at its rail while the line fills. The
reference starts after 1.5 ns of quiet, as in the loop bench's settling runs.

You run the bench at typical with `signoff sim signoff/dll.toml ends --corner tt`, or by hand with
`build/venv/bin/python benches/ends.py`. At any other corner it prints that the row is set at typical and
measures nothing.

## Band

The band is the one that the logic's binary search keeps at typical for each reference end. The bench
runs the model bench's short line with every band at the mid preset (vdd/2), one transient, and takes
eight times the stage delay as the line delay. It then applies the search of `rtl/dll_sequencer.sv` to
the detector word of each band's line, computed as the model computes it (`detector_word` of the
phase-domain model). Each step tries the code with its bit set and keeps the bit while the word reads
short by the logic's own decode (taps 1 to 3 at 0, tap 8 at 1 and a thermometer on taps 5 to 8). The
search does not run in the deck, because it costs 12 logic cycles of the whole top for each end. The short
line's deck keeps only the vectors that it writes (`.save`), and `signoff sim signoff/dll.toml ends --corner tt`
on commit 9174ba5 wrote its waveform file and the starts' files byte for byte as the CI run at 273b7bb did, on
the schematic netlists.

## Logic in d_cosim

The one action of the logic in these runs is the start of the PFD. `tb/ends_start.sv` runs in ngspice's
`d_cosim` on Icarus. It decodes the word and tap 8 with `rtl/dll_word_decode.sv`, the module that the
sequencer uses, and on the chosen rising edge of clk_logic it sets the mask mode to the decode's long
line and raises pd_en, as the sequencer does at the end of its fast preset.

| Port | Direction | Connection in the deck |
|---|---|---|
| clk_logic | in | Top's clk_logic (div8 of the reference), through an adc_bridge at vdd/2 with 10 ps delays |
| reset_n | in | Low until the reference starts, through the same bridge |
| word[5:0], early | in | Detector outputs of the top, through the same bridge |
| mode, pd_en | out | d_cosim output delay 10 ps, dac_bridge from 0 to vdd with 20 ps edges, 50 Ω into the top |

The divider's start from `uic` gives clk_logic a rising edge at once, so the logic is held in reset
until the reference starts. The first rising edge after that comes on the fifth reference edge, after
four launches have left tap 0, and the start takes place there (`FILL_LOGIC_CYCLES = 1`). The sequencer
reads the word through a two-flop synchroniser. The wrapper reads it at the start edge instead, which
saves two logic cycles (16 reference cycles) of the whole top. The control is at its rail with the pump
off over those cycles, so the word that the synchroniser would pass is the same.

ngspice lowers its truncation tolerance trtol from 7 to 1 in any circuit with XSPICE devices. The bridges
and d_cosim are event-driven, so each run sets `xtrtol=7` in its `.spiceinit`, which keeps the tolerance of
the loop bench's transistor runs and halves the cost (see Runs).

## Measurement

Cycle n begins at the n-th rising edge of tap 0 after pd_en rises. For each cycle the bench reads the
word and tap 8 half a period after that edge, the line delay of that launch from tap 0 to tap 8, and the
control at the same phase. The control's movement from cycle n to cycle n + 1 holds the pump charge of the
pairing of launch n with the next reference edge. The line shortens as the control rises, so the pump
corrects toward one period when the control rises for a line longer than one period and falls for a
shorter one.

A start is captured at the cycle that ends the first three cycles in a row that read one period, each with
a correction toward one period. It counts as locked when it is captured and every later cycle of the run
reads one period. Each run now ends at its capture (see Stop at capture), so the cycles after capture are
at most one, and the plan's argument stands in for them: the word never reads one period for a line from
1.15 to 8.5 periods, and a line near zero reads no delay. A start that is not captured runs to its full
length, 34 cycles at the slow rail and 18 at the fast rail, and fails as before. A waveform that ends before
the last cycle, or a pd_en that never rises, fails the bench.

| Figure | Meaning |
|---|---|
| `ends_locked` | Rails locked at one period, 0 to 2, at the worse reference end |
| `locked_END_RAIL` | 1 where that start locked |
| `capture_cycle_END_RAIL` | Cycle of capture, -1 where the start was not captured |
| `band_END` | Band of the search |
| `mode_END_RAIL` | Mask mode that the logic set |
| `cpu_END_RAIL_s`, `cpu_band_s`, `cpu_seconds` | CPU seconds of each start, of the short line and in all |
| `cycles_END_RAIL`, `simulated_ns_END_RAIL` | Cycles judged and simulated length of each start |
| `cycles_slow`, `cycles_fast` | Longest run of each rail in cycles, where a start is not captured |

The log prints each start's cycles with the word, tap 8, the line delay in periods, the control and its
movement.

## Runs

The cycle counts come from single starts run by hand at typical through the bench's own start function,
on the schematic netlists, with 36 cycles at the slow rail and 24 at the fast rail. The first two ran
with ngspice's trtol of 1 (commit 4b84095), the other three with `xtrtol=7` (the bench of commit ee8cb34
with those counts).

| End | Rail | trtol | Line at the start | Capture cycle | Time points | CPU s |
|---|---|---|---|---|---|---|
| 1.0 GHz, band 4 | 0 V | 1 | 1.476 periods | 27 | 38,408 at 3 ps | 1951 |
| 0.75 GHz, band 9 | 0 V | 1 | 1.524 periods | 20 | | 2134 |
| 1.0 GHz, band 4 | 0 V | 7 | 1.476 periods | 27 | 24,535 at 2 ps | 974 |
| 1.0 GHz, band 4 | vdd | 7 | 0.715 periods | 14 | | 633 |
| 0.75 GHz, band 9 | vdd | 7 | 0.740 periods | 2 | | 774 |

The two runs of the 1.0 GHz slow-rail start agree in every cycle, the line delay within the printed
0.001 period and the control's movement within 0.01 mV. The run with `xtrtol=7` stopped on its time step
at 0.40 ns at 3 ps and ran again at 2 ps, as the loop bench's ten-cycle runs sometimes do. Its CPU time
includes the stopped try.

From the slow rail the line stays near 1.48 periods for about ten cycles while the control rises to
0.14 V, where the bias's minimum-current leg still sets most of the line current, and then pulls in. The
word reads long (000100 or 001100) until the line is below about 1.11 periods. At 0.75 GHz the fast-rail
line of 0.74 periods already reads one period at 60 % duty, so that start is captured at cycle 2, the
first cycle it can be. Every start corrected toward one period in every cycle.

Each rail runs a quarter more cycles than the later capture of its two ends, 34 at the slow rail and 18
at the fast rail.

## Result

`signoff sim signoff/dll.toml ends --corner tt` on commit ee8cb34 (schematic netlists, transistors at
typical) met the row one_period_tt with `ends_locked = 2`. Every start locked at one period and held it
to the end of its run.

| End | Band | Rail | Mode | Capture cycle | CPU s |
|---|---|---|---|---|---|
| 1.0 GHz, 40 % duty | 4 | 0 V | 1 | 27 of 34 | 988.9 |
| 1.0 GHz, 40 % duty | 4 | vdd | 0 | 14 of 18 | 612.9 |
| 0.75 GHz, 60 % duty | 9 | 0 V | 1 | 20 of 34 | 1391.7 |
| 0.75 GHz, 60 % duty | 9 | vdd | 0 | 2 of 18 | 665.4 |

The bench took 3686 CPU seconds (61.4 minutes), 27 of them for the short line, and 1483 s of
wall time beside other benches. That is over the plan's 35 CPU minutes for this bench. Both slow-rail
starts stopped on their 3 ps step, at 0.40 ns and at 10.07 ns, and ran again at 2 ps, and their CPU
time includes the stopped tries. The rest of the excess comes from the slow-rail starts, which need 20
and 27 cycles of the whole top before capture and 34 cycles in all.

The band of the search at 1.0 GHz is 4, where the loop bench takes band 5, the band nearest one period at
mid-window. The short line puts band 4 at 937 ps and band 5 at 1011 ps at the mid preset, and the search
keeps the last band that still reads short.

## Run with the interpolator in the top

`signoff sim signoff/dll.toml ends --corner tt` ran again on commit 81ebfae, after the interpolator
entered the top (1330 transistors), and met the row with `ends_locked = 2`. The short line gave the same
bands, 4 and 9, and every start was captured at the same cycle as before and held one period to the end.
Every start stopped on its 3 ps step and ran again at 2 ps.

| End | Rail | Capture cycle | CPU s |
|---|---|---|---|
| 1.0 GHz | 0 V | 27 of 34 | 1315.3 |
| 1.0 GHz | vdd | 14 of 18 | 932.6 |
| 0.75 GHz | 0 V | 20 of 34 | 1578.3 |
| 0.75 GHz | vdd | 2 of 18 | 1208.8 |

The bench took 5052 CPU seconds (84.2 minutes) with 17 s for the short line, and 2853 s of wall time on a
machine whose eight processor slots were shared with other benches.

## Steps that run through

In every recorded run up to the CI run at commit beb559d, each start stopped on its 3 ps step (the loop
bench's ten-cycle step, with `chgtol=1e-16`) after 13 to 25 CPU minutes on a slower machine and ran again
at 2 ps, and the short line at the mid preset stopped on its 7 ps step and on its 2 ps retry and ran at
1 ps. A run that stops pays for the stopped try as well. Each deck now starts at a step that ran through.

| Deck | Corner | Step before | Step now | What was run |
|---|---|---|---|---|
| Short line, every band at the mid preset (350 mV) | tt | 7 ps, then 2 ps, then 1 ps | 5 ps | By hand at tt, the deck stopped at 10.89 ns on node ref at 7 ps and at 24.91 ns on a band source at 2 ps, and ran through at 1 ps (97 CPU s), 3 ps (33 s) and 5 ps (19 s) |
| Each of the four starts | tt | 3 ps, then 2 ps | 2 ps, retry at 1 ps | The run below, no start stopped |

The bench is rated at typical only, so these decks run at no other corner. The short line at the mid
preset is the model bench's deck, so the model, loop, line, match and dj benches take its 5 ps too. At
5 ps every band delay lay within 1 ps of the run at 1 ps (699 against 698 ps in band 0, 1766 ps in both
in band 15), and the search kept bands 4 and 9 as before.

`signoff sim signoff/dll.toml ends --corner tt` on commit c424fc3 (schematic netlists, 1384 transistors in
the top) met the row with `ends_locked = 2`. Every start was captured at the same cycle as before and held
one period to the end, and none stopped on its step.

| End | Rail | Capture cycle | Time points at 2 ps | CPU s |
|---|---|---|---|---|
| 1.0 GHz | 0 V | 27 of 34 | 23,548 | 901.4 |
| 1.0 GHz | vdd | 14 of 18 | 14,958 | 568.0 |
| 0.75 GHz | 0 V | 20 of 34 | 30,595 | 1122.8 |
| 0.75 GHz | vdd | 2 of 18 | 19,320 | 657.6 |

The bench took 3276 CPU seconds (54.6 minutes), 26.5 of them for the short line, on a machine whose eight
processor slots were shared with the dj benches of other work trees, where each run costs more CPU time
than on idle cores. The starts took 0.57 to 0.90 of their CPU time in the run at commit 81ebfae, which
stopped once each. The bench is still over the plan's 25 CPU minutes, which the plan reaches by ending each
start at its capture.

## Stop at capture

Each start runs in ngspice's pipe mode (`ngspice -p`), and the bench sends the commands. The transient
pauses three quarters of a period after every reference edge (`stop when time > T`, with T on the 1 ps
grid), just past the moment half a period after that edge's launch at which the bench reads the word and
the control. At each pause ngspice writes the probes that the capture needs, and the bench judges every
cycle that the waveform holds in full with the same function as the final judgement. The run resumes
(`delete all`, the next `stop when`, `resume`) until a pause finds the capture or the transient reaches
the full length. The CPU time of each start counts the looks at the pauses as well as ngspice.

| Check | What was run | Result |
|---|---|---|
| Pause and resume in ngspice 45 | An RC deck by hand, paused twice, against one run | Every point within 1.5 µV. Each pause and resume adds about three points, because ngspice restarts with a small step of first order there. |
| Saved vectors after `delete all` | The same deck with `.save` lines | The running transient kept its saved vectors |
| One start through the bench's own function | 750 MHz fast rail at tt, commit 396e3cc | Captured at cycle 2 after 12.16 ns, 198 CPU s, every printed figure as in the CI run |
| Solver | 3 ns of the 1.0 GHz slow-rail deck, SPARSE against KLU | 50.9 and 50.0 CPU s. 44 s of them is device loading, so KLU is not used |

The pytest tests run the paused run against a stand-in for ngspice that plays back a synthetic start.

### Runs

`signoff sim signoff/dll.toml ends --corner tt` met the row with `ends_locked = 2` on commit 396e3cc and
again on commit 9aeb2de (schematic netlists, 1405 transistors in the top). Both runs captured every start
at the same cycle as the CI run at f0109c1, with the same words, line delays within the printed 0.001
period and control movements within 0.003 mV. pd_en rose at the same times (5.866 and 7.281 ns).

| End | Rail | Capture cycle | Simulated before | Simulated now | CPU s at f0109c1 (CI) | CPU s at 396e3cc | CPU s at 9aeb2de |
|---|---|---|---|---|---|---|---|
| 1.0 GHz | 0 V | 27 | 43.8 ns, 34 cycles | 34.50 ns, 28 cycles | 880.9 | 662.1 | 532.4 |
| 1.0 GHz | vdd | 14 | 27.8 ns, 18 cycles | 22.50 ns, 15 cycles | 561.2 | 435.6 | 341.0 |
| 0.75 GHz | 0 V | 20 | 57.8 ns, 34 cycles | 36.16 ns, 21 cycles | 1089.4 | 647.8 | 500.6 |
| 0.75 GHz | vdd | 2 | 36.5 ns, 18 cycles | 12.16 ns, 3 cycles | 702.1 | 206.0 | 165.2 |
| Short line | | | 35.2 ns | 35.2 ns | 24.2 | 18.4 | 18.6 |
| All | | | | | 3257.7 (54.3 min) | 1969.9 (32.8 min) | 1557.9 (26.0 min) |

The wall time was 769 s and 555 s against 1986 s in CI. The two runs of the same work differ by a fifth in
CPU time because the machine's other benches loaded it differently, and the CI run shared its cores with
every other bench. The time points fell from 88,400 to 56,500 over the four starts, of which about 300
come from the pauses.

### What was not cut

The bench is near the plan's 25 CPU minutes only on a quiet machine. What is left is set by the start
itself. The reference starts after 1.75 ns (1.83 ns at 0.75 GHz), while the line current of the fast-rail
start still moves at 1.7 ns in the CI waves. pd_en rises on the first logic clock after reset, the fifth
reference edge, and the CI waves show the slow-rail line still moving there from its fill: 1.476, 1.456,
1.460, 1.476 and 1.477 periods for launches 0 to 4 at 1.0 GHz, and 1.530, 1.509, 1.509, 1.525 and 1.525 at
0.75 GHz. An earlier pd_en would start the slow rail from a line that has not settled, so the wait stays.
The cycles before capture come from the pump and bias at the rails. At 2 ps, about 3.3 Newton iterations
a point and 1405 transistors, each nanosecond costs 16 to 19 CPU s here.
