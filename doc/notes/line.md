# Delay line and bias

## Design

The line is nine equal current-starved stages (`dl_stage`) in series, fed from the reference through a replica stage 0, with seven loaded dummy stages after tap 8, so that tap 8 sees the same next-stage load as every other tap and the sixteen stages on the bias span two periods (see the note on the period spread). Each stage is two starved inverters, so its output is in phase with its input, and a rising stage edge always passes one falling and one rising internal node. The two nodes carry the same band capacitors, so the rise and fall delays of a stage stay equal even when the N and P currents differ.

Each inverter has its starving devices on both sides (240-fin P, 80-fin N, slvt, 40 nm), each with a 200 Ω source resistor. The resistor cuts the effect of the starving device's threshold spread on its current about two times. The switching devices are 80-fin slvt, strong enough that the starving devices set the current through the whole input transition. The stage was scaled five times for matching (the plan's section on matching), so every device and capacitor is five times its first size and every resistor a fifth. Only the 3 fF on mid that stands in for the tap loads kept its size, because the tap loads did not grow.

The band is a 4-bit binary set of capacitors on both nodes of every stage (6.5, 13, 26 and 52 fF a node, five times the plan of the note on the band plan). Each capacitor hangs from its node through a transmission gate, and a small NMOS holds an unused capacitor at vss, so no node floats. Code 0 is the fastest and code 15 the slowest. One band step adds about 10 % to the band 0 delay.

The bias (`bias`) turns vctrl into the starving gate voltages vbn and vbp on vdd_line. A source-degenerated slvt input device (8 kΩ) feeds a plain PMOS diode. A 33 kΩ resistor from that diode to vss draws a current that grows with vdd_line, which offsets the rise of the stage delay with supply swing and keeps the line running with vctrl at 0 V. Two copies of the diode current, each twice the input, make vbn across a degenerated N diode and vbp across a degenerated P diode. Both diodes are half a stage device with twice its resistor, so the stage current is twice the diode current.

## Ports

| Cell | Ports, in order | Notes |
|---|---|---|
| `dl_stage` | in out vbn vbp b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd_line vss | bK high adds the capacitor of bit K, bbK is its complement |
| `dl_line` | ref tap0 … tap8 vbn vbp band0 band1 band2 band3 vdd_line vdd vss | level file, the band inverters run on vdd |
| `bias` | vctrl vbn vbp vdd_line vss | higher vctrl gives more current and a shorter delay |

`dl_line` places 1 fF on each tap because the taps cross blocks. The bench or the top places 1 fF on vbn and vbp.

## Bench

You run the bench from the project root. It has two forms.

```
build/venv/bin/python benches/line.py --short   # CI form, corner from SIGNOFF_CORNER etc., typical when unset
build/venv/bin/python benches/line.py           # full form by hand, about 50 CPU minutes a corner
build/venv/bin/python benches/line.py --plot    # full form, also writes doc/plots/tuning_curves_full_tt.png, or the corner named
```

Add `--corner NAME` to run one corner by hand. Sign-off runs the CI form as the bench `line` (`signoff sim signoff/dll.toml line --corner tt` while you work).

### CI form

The CI form uses the short line of the model bench. Stage 0 takes the reference through 50 Ω, stage 1 is measured from tap 0 to tap 1, and stages 2 and 3 with the real tap loads on taps 0 and 1 load it. The line delay is eight times that stage delay. One transient runs at each control level (the bottom, the middle and the top of the window), with all 16 bands in turn, so a corner costs three transients and about 2 to 2.5 CPU minutes.

Each band runs one reference cycle, 800 ps after its band step. A band capacitor that switches on shares its charge with the high stage node, and with the earlier 60 ps lead the first cycle of band 8 after band 7 read 117 ps short at ss and 0.2 V, which made band 8 look faster than band 7 (note on the band switch in the short line).

The pump copy current i(Vicp) is read at the operating point before the first edge of each transient. The runs go to `model/CORNER/line_NNNmv` under `$SIGNOFF_DIR`, or under `build/runs/` by hand.

### Full form

Each band is one transient of the line with its bias and the real tap loads. Those are the detector on all nine taps, the combiner level on taps 0 to 8 with its divide-by-two loaded by the output buffer and the 20 fF spine, the PFD on taps 0 and 8 with pd_en low, and tap_dummy on taps 1 to 7. The reference enters through 50 Ω with 20 ps edges. vctrl steps through the fast end, the middle and the slow end of the window (0.2 V to vdd - 0.2 V), and one reference pulse is launched at each level after the bias has settled, 3.6 ns after a control step and 3.0 ns after the start-up (note on bias settling). The pulse lasts at least 0.3 line delays, and its falling edge leaves the line and its dummy stages before the next level. Band 15 also runs at vctrl = 0 V. A last run steps vdd_line by ±5 mV on the band nearest 1.0 ns.

The deck starts from zero node voltages (`uic`) because the combiner's divider has no reliable operating point. Bands 0 and 15 run first with generous hold times, and the other bands then hold each level for 1.1 times the delay interpolated from them. A band whose edge outlasts its level runs once more with longer holds. Any failed simulation or measurement ends the bench with a non-zero exit code.

Both forms write `line_table.csv` (band, vctrl, delay_ns and bias current at the three levels of every band) to `$SIGNOFF_DIR`. By hand the full form writes `build/runs/line/line_table_CORNER.csv` and the CI form `build/runs/line/line_table_short_CORNER.csv`.

| Figure | Meaning |
|---|---|
| f_low_ghz, f_high_ghz | 4 / line delay at the slowest and fastest point over all bands and the window |
| overlap_min_pct | smallest overlap of adjacent bands over all 15 code pairs, as a share of the narrower band's span |
| kdl_ns_per_v_bandN | -dD/dvctrl at the middle of the window, from the parabola through the three levels |
| kdl_over_d_bandN, kdl_over_d_spread | Kdl divided by the mid-window delay, and its largest over smallest value |
| delay_lo/mid/hi_bandN_ns | line delay, tap 0 rising to tap 8 rising |
| fall_minus_rise_max_ps | full form: worst falling minus rising delay of stages 1 to 8, middle of the window, every band. CI form: worst of the fall_minus_rise_bandN_ps |
| fall_minus_rise_bandN_ps | CI form only: falling minus rising delay of stage 1, worst over the three control levels |
| band_ratio_mid | line delay of band 15 over band 0 at the middle of the window |
| lock_band_END, lock_vctrl_END_v, lock_place_END, lock_in_middle_END | band whose mid-window delay is nearest one period at each reference end, the control at which it spans one period, its place in the window (0 at the bottom, 1 at the top), and 1 when that place lies from 0.2 to 0.8 |
| lock_points_in_middle | lock points in the middle 60 % of the window, 2 when both are |
| kdl_ns_per_v_END, bias_current_END_ua, kdl_i_over_t_END | gain, bias input current (pump copy over its ratio) and Kdl·I/T at each lock point |
| reach_margin_END_mv, reach_margin_mv | reach margin of the chosen band and its neighbours at each end, and the smaller of the two |
| stage1_minus_mean_ps | full form only: worst stage 1 delay minus the mean of stages 2 to 8 |
| duty_tapN_pct | full form only: duty of tap N for a 50 % reference whose period equals the line delay, worst over bands |
| band_reach_margin_min_mv | smallest distance, inside the window, from the control voltage at which a band reaches a neighbour's mid-window delay to the nearer window end (negative when it lies outside) |
| fast_preset_ratio_max | line delay at the fast end over one period, for the band whose mid-window delay is nearest that period, worst over 1.0 to 1.333 ns |
| supply_sensitivity | full form only: (ΔD/D)/(Δv/v) for ±5 mV on vdd_line, middle of the window, band nearest 1.0 ns |
| delay_vctrl0_band15_ns | full form only: line delay of the slowest band with vctrl at 0 V, must stay below 8 ns |
| line_power_uw | full form only: line and bias power at a 1.0 GHz reference, from the charge of one pulse |
| cpu_seconds | CPU time of every ngspice run of the bench, runs stopped on their time step included in the CI form |

## Results

The results in this section predate the band plan and the scaled stage. The note on the band plan holds the present figures of both forms.

The full bench ran at typical with the supply leg at 30 kΩ. The supply leg was then raised to 33 kΩ (see the note on supply sensitivity), and only the supply step at typical and band 0 at the slow and fast corners were run again. Band 15 at 33 kΩ was stopped from outside the bench at both corners and has not been rerun. The slow and fast corners have not had a full run of all 16 bands.

| Figure | Typical, full run, 30 kΩ | Limit or budget |
|---|---|---|
| f_low_ghz | 2.178 | at most 3.0 |
| f_high_ghz | 6.155 | at least 4.0 |
| overlap_min_pct | 90.0 | at least 10, design 25 |
| kdl_over_d, band 0 / band 15 (1/V) | 1.63 / 1.70 | |
| kdl_over_d_spread | 1.05 | |
| kdl_ns_per_v, band 0 / band 15 | 1.25 / 2.31 | |
| fall_minus_rise_max_ps | 2.36 | below 5 |
| stage1_minus_mean_ps | 0.64 | |
| duty_tap3/5/8_pct | 49.2 / 49.3 / 49.4 | |
| band_reach_margin_min_mv | 96.6 | positive |
| fast_preset_ratio_max | 0.862 | below 0.95 |
| supply_sensitivity (band 6) | -0.409, and -0.346 with 33 kΩ | \|S\| below 0.4 |
| delay_vctrl0_band15_ns | 2.01 | below 8 |
| line_power_uw (1.0 GHz reference) | 351 | well under 1000 |
| cpu_seconds | 5788 | |

| Corner, bands 0 and 15 only (`--ends`) | f_low_ghz | f_high_ghz | band 0 delay, fast / mid / slow end (ns) | band 15 delay, fast / mid / slow end (ns) |
|---|---|---|---|---|
| slow, 30 kΩ | 1.797 | 4.426 | 0.904 / 1.019 / 1.234 | 1.608 / 1.826 / 2.226 |
| fast, 30 kΩ | 2.702 | 8.706 | 0.459 / 0.572 / 0.838 | 0.798 / 0.997 / 1.480 |
| slow, 33 kΩ, band 0 only | | 4.375 | 0.914 / 1.046 / 1.302 | not run |
| fast, 33 kΩ, band 0 only | | 8.596 | 0.465 / 0.592 / 0.904 | not run |

## Cost

Every band is one transient of about 950 transistors at a 1 ps step, which costs about 27 CPU seconds a simulated nanosecond. A full corner is 17 transients and took 5788 CPU seconds at typical, about 48 minutes with two runs at once. With the longer waits of the scaled stage and a 2 ps step the full form took 4437 CPU seconds at typical on commit de40974, and the CI form takes about 2 to 2.5 CPU minutes a corner.
