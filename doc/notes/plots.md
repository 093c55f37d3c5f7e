# Datasheet plots

This note tells you how the datasheet's plots are made, what each one reads, and how each names the run
that it comes from. Every PNG under `doc/plots` is generated. Do not edit one by hand; run its generator
again.

## Running

You make the plots of a finished sign-off run by hand from the project root.

```
make plots                                    # from build/signoff, commit of HEAD
make plots PLOTS_SIGNOFF=/path/to/build/signoff PLOTS_RUN="CI run at 73381fa" PLOTS_COMMIT=73381fa
build/venv/bin/python scripts/plots.py --only pi_sweep --signoff build/signoff   # one plot
```

`PLOTS_RUN` and `PLOTS_COMMIT` go into the caption line at the foot of every plot, beside the generator's
name and the folder that it read. The PNG's metadata (`Software` and `Description`) holds the same text.
The script prints each file that it reads and each PNG that it writes. It draws a plot only after it has
read all of that plot's inputs, so a missing file or a line it cannot parse ends that plot with a message
on stderr and no PNG, and the script then exits with code 1.

## Plots

| File | Generator | Source | Read from the sign-off folder |
|---|---|---|---|
| `tuning_curves.png` | `scripts/plots.py` | schematic, line bench (short line) at tt, ss and ff | `dll/spec/line/CORNER/line_table.csv` |
| `dj_histogram.png` | `scripts/plots.py` | schematic, dj bench at tt, 16 mismatch samples | sample lines of `dll/spec/dj/tt/command.log` |
| `pi_sweep.png` | `scripts/plots.py` | schematic, pi bench at tt, ss and ff | waves of `dll/spec/pi/CORNER/pi/CORNER/codes_NNN` |
| `wire_margin_moves.png` | `scripts/plots.py` | schematic at ss, doubled-wire rerun at ss_wire | `dll/spec/values.csv`, `dll_wire/spec/values.csv` |
| `phase_noise.png` | `benches/model_bench.py --plot --corner tt` | phase-domain model, an estimate | its own run by hand |
| `tuning_curves_full_tt.png` | `benches/line.py --plot` | schematic, full line at tt | its own run by hand |
| `lock_transient.png` | `make sim` | schematic, whole transistor loop at tt | its own run by hand |

The limits drawn come from the limits files in `signoff/`. The source word (schematic) comes from the
netlist column of the run's `values.csv` for the row that the plot belongs to.

### Deterministic jitter

A sample's figure is the larger of the peak-to-peak spreads of its rising and its falling output periods,
the number whose worst sample the rows `dj_4g` and `dj_3g` judge. The script checks that the worst and
the median of the 16 samples equal the `pp_4g_ps`, `median_pp_4g_ps` and 3.0 GHz figures that the bench
printed, to the 0.001 ps of its sample lines.

### Interpolator sweep

The pi bench prints only its figures. The script measures each code's phase again from the waves that
the bench left in its run folders, with the bench's own functions (`schedule`, `code_edges`,
`code_phases`, `phase_deviation`). It checks that each group's deck holds the code times that the bench
plans now, and that the monotonic flag, the INL and the smallest and largest steps from those phases
equal the printed ones. A run made before a change of the bench's plan then fails rather than giving
other phases. A corner other than tt whose pi folder is absent is left out, and the script says so.

### Doubled-wire margin moves

The moves are those of `scripts/wire_margins.py`, whose functions the script calls. The bars show each
move as a share of the row's limit, so rows of any unit share one axis, and the number beside each bar
is the move in the row's own unit.
