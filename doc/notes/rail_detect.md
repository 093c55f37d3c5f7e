# Rail detector

## Function

The rail detector (`rail_detect`) watches the control voltage and drives the top's port `outside` high while
vctrl lies below 0.2 V or above vdd - 0.2 V, the control window of the model and of the plan. The logic
synchronises `outside` and clears lock, then reruns the band search, once it has stayed high for 16 logic
cycles (the plan, section Operation). The detector word alone reads one period for lines from about 0.67 to
1.14 periods, so without this cell a loop that has run its control to a rail keeps its lock flag.

| Port | Direction | Function |
|---|---|---|
| vctrl | in | Control voltage on the loop capacitor |
| outside | out | High while vctrl lies outside the window, drives the top's 1 fF wire to the logic |
| vdd, vss | supply | Logic supply and ground |

## Design

Two continuous comparators hold vctrl against two taps of one resistor divider on vdd. The taps sit at 2/7
and 5/7 of vdd, which is 0.2 V and 0.5 V at 0.7 V. The model's window has a fixed margin of 0.2 V, so the
divider's window moves by about 10 mV against it at each end of the ±5 % supply range (0.190 and 0.475 V at
0.665 V, 0.210 and 0.525 V at 0.735 V).

The high comparator has an NMOS input pair, whose sources sit near 0.25 V with inputs near vdd - 0.2 V. The
low comparator has a PMOS input pair, which keeps its tail headroom with inputs near 0.2 V. Each pair drives
a current mirror, and a second stage copies the mirror's diode at the same current, so each comparator trips
where its pair balances. The two low-active flags meet in a NAND that drives `outside`. No clock runs in the
cell and only the gates of two input devices touch vctrl, so the cell puts no charge on the loop capacitor.

| Devices | Size | Reason |
|---|---|---|
| Rtop, Rmid, Rbottom | 200, 300, 200 kΩ | 2/7 and 5/7 of vdd, 1 µA through the chain at 0.7 V |
| Rbias | 400 kΩ | about 1 µA into the bias diode at 0.7 V |
| Bias diodes and the P diode's feed | 1 fin, l = 40 nm | 1 µA references for the N and P tails |
| Tails | 2 fins | twice the diode, 1 µA a side |
| Input pairs | 4 fins, l = 40 nm | half the offset of 1 fin, with a gate load on vctrl of about 0.15 fF |
| Mirror loads | 2 fins | mirror diode and its copy |
| Second stages | 2 fins with a 1-fin source or sink | copy the mirror diode at one side's current, so the stage trips at balance |
| NAND | 2 fins | drives the 1 fF port wire and a synchroniser input |

The cell has 21 transistors. Each internal net carries a 0.15 fF wire load, and the top adds 1 fF on
`outside`, as on every port between blocks.

### First cut: an inverter after each comparator

The first cut restored each comparator's output with an inverter. At balance the mirror holds the output
near the gate voltage of the mirror diode (0.21 V for the low comparator at ss), while the inverter trips
near vdd/2, so the pair had to be driven past balance first. A DC sweep of the first cut, run by hand
before commit 9d2734f, put the low threshold at 0.160 V at ss and the high one at 0.490 V at tt, 30 and 10 mV
from the divider's taps of 0.190 and 0.500 V. A second stage that copies the mirror diode at the same current
trips at balance, and the same sweep then put every threshold within its 5 mV step of the divider's taps at
tt, ss and ff.

## What a held line does to vctrl

A line held at 1.1 periods is a line that the control can no longer shorten to one period, for example after a
temperature drift past the reach of its band. Each cycle the PFD then sees tap 8 a tenth of a period after
tap 0, so up lasts that long plus the reset pulse that both outputs carry, and dn carries the reset pulse
alone. The pump adds the net charge Icp · 0.1 T to the loop capacitor every cycle, and vctrl climbs towards
vdd. It stops only where the pump's up source runs out of headroom and its current falls until the up and
dn charges of a cycle balance. A line held at 0.85 periods runs vctrl down the same way, with dn lasting 0.15 T
longer than up, until the down source runs out of headroom near 0 V. In both cases the node the detector
watches ends near a rail, not at a window edge. The detector flags a held line if that end level lies past its
threshold with the pump's ripple, and if the pump drives the control outwards at every level between the lock
point and that end, so the control never turns back into the window while the line is held.

The ideal taps in the bench stand for the held line. The real PFD makes the up and dn pulses with their reset
width, and the real pump and bias make the charge, so the headroom of the pump near each rail sets where the
control stops.

## Load on the loop

The loop capacitor is 400 fF, and the detector adds about 0.15 fF to it. With the pump's smallest current in the
window, about 12 µA (pump note), a gate current of 7 pA moves the static phase error by 7 pA / 12 µA of a period,
0.0008 ps at 0.75 GHz. The supply current, 7 to 10 µA, adds 5 to 8 µW to the power row, whose ten-cycle run
counts it with the rest of the top.

## Bench

The bench `benches/rail_detect.py` runs once a corner as `signoff sim signoff/dll.toml rail_detect --corner C`.
Benches share no results, so it measures everything it needs at the corner itself.

| Step | Decks | What it gives |
|---|---|---|
| Window | One DC sweep of vctrl from 0 V to vdd in 1 mV steps with the cell alone and its 1 fF output wire, and one AC point at 100 MHz | The low and high thresholds where `outside` crosses vdd/2, their largest distance from the model's 0.2 V and vdd - 0.2 V, the gate current from vctrl, the supply current at mid-window and the load on vctrl |
| Lock points | The model bench's short line at its mid-window control, in rounds of at most two bands that follow the logic's binary search at both reference ends, then one deck at each threshold with the bands found | The band the search keeps and the band nearest one period at mid-window, which the line bench chooses. The delays rise with the code, so the nearest band is the searched band or the next. Each band's lock point follows from a quadratic in log delay through its three delays, and counts as flagged when the two thresholds do not bracket one period or the swept output is above vdd/2 there |
| Held lines | For each reference end (1.0 GHz at 40 % duty, 0.75 GHz at 60 %) and line (1.1 and 0.85 periods), a map deck and a release deck with ideal taps 0, 4 and 8, the real PFD, pump and bias, and the detector | See below |

The map deck holds vctrl with a source at the lock point, at the threshold, and at 25, 50, 75 and 95 % of the
way from the threshold to the rail, two reference cycles a level after a lead of three cycles. The net charge
into vctrl over the second cycle of each level gives the direction the pump drives the control. With three
cycles a level at tt, the second and third differed by at most 0.09 fC against 1.2 to 2.9 fC of net charge.
The level where the charge first turns inwards, by linear interpolation, is where the held line leaves the
control. The release deck starts the control there on the loop capacitor and reads eight reference cycles,
one logic cycle, after the first. A case counts as flagged when the charge drives outwards at every level up
to the stop level, the stop level lies past the threshold and the swept output is high there, and the
control stays past the threshold with `outside` above vdd/2 in every sample of the release deck. The control
then never turns back into the window while the line is held, so the logic sees `outside` for as many logic
cycles as the line stays held, 16 and more. The bench does not run 128 reference cycles a case on the loop
capacitor, which would cost about 80 CPU seconds a case at 2 ps.

The by-hand option `--full` of the same bench, which `make rail` runs at tt, ss and ff, gives that direct
evidence outside CI (see Full held runs by hand below).

| Row | Figure | Limit |
|---|---|---|
| rail_window | window_error_mv | 25 mV |
| rail_lock_flagged | lock_points_flagged | 0 |
| rail_held_flagged | held_cases_flagged | at least 4 |
| rail_leakage | leakage_pa | 50 pA |
| rail_flagged_cycles (loop bench, both configurations) | rail_flagged_cycles | 0 |

The tolerance of the window, 25 mV, which the bench prints as window_tolerance_mv, leaves 35 mV between a
threshold and a lock point in the middle 60 % of the window at ss, the narrowest window. The divider alone
puts 10 mV of it at each end of the supply range. The leakage limit of 50 pA keeps the static phase error
shift under 0.01 ps at the pump's smallest current.

The loop bench counts the reference cycles of both ten-cycle transistor runs, from the first launch of the
fill to the last launch, in which `outside` rises above vdd/2 in any sample, and prints the sum as
rail_flagged_cycles.

### Steps of the decks

| Deck | tt | ss | ff |
|---|---|---|---|
| Window (DC and AC) | no time step | no time step | no time step |
| Short line at mid-window and at the thresholds | 7 ps (model bench's step) | 7 ps | 5 ps |
| Map and release of the held lines | 2 ps | 2 ps | 2 ps |

The map and release decks first ran at 5 ps. At ss every one of them stopped on its time step and ran again
at 2 ps, and at tt the two 0.75 GHz decks of the 0.85 line did, so every held deck now starts at 2 ps, with
1 ps as the retry. At 10 ps the first map deck stopped at tt. The short line decks run as the model bench runs
them, with its own retries, and none of them stopped in the runs below. The model bench's deck of all 16 bands
at mid-window stopped on its 7 ps and 2 ps steps at tt and ran at 1 ps, in a first form of this bench and in
the model bench of the loop run below, so this bench measures only the bands that the search tries.
Each deck keeps only the vectors that it writes or reads (`.save`), and
`signoff sim signoff/dll.toml rail_detect --corner tt` on commit 9174ba5 wrote every waveform file byte for
byte as the CI run at 273b7bb did, on the schematic netlists.

### Map deck timing

In the first map deck each level's step fell in the middle of the cycle that was measured, and the loop
capacitor's charging current of up to 74 fC swamped the pump's 2 to 3 fC. The steps now fall in the first
cycle of each level. With no lead cycles, the lock level read 0.03 fC where the others read 2 to 3 fC,
because the PFD's first pairs after the retimed enable fell in its slot, so three lead cycles come first.

## Results

Every figure below comes from the schematic, from one run of `signoff sim signoff/dll.toml rail_detect
--corner C` at each corner on commit cb23832.

| Figure | tt | ss | ff |
|---|---|---|---|
| Low and high thresholds | 0.1996, 0.4999 V | 0.1904, 0.4754 V | 0.2096, 0.5246 V |
| Model's window | 0.2, 0.5 V | 0.2, 0.465 V | 0.2, 0.535 V |
| window_error_mv (tolerance 25 mV) | 0.35 mV | 10.41 mV | 10.36 mV |
| leakage_pa, 0 V to vdd | 4.61 pA | 6.84 pA | 2.74 pA |
| Gate current inside the thresholds | 0.64 pA | 1.03 pA | 0.34 pA |
| input_ff at 100 MHz | 0.144 fF | 0.140 fF | 0.150 fF |
| supply_ua at mid-window | 8.28 µA | 6.88 µA | 10.28 µA |
| Search's band and the line bench's band, 1.0 GHz | 4, 5 | 0, 1 | 10, 10 |
| Search's band and the line bench's band, 0.75 GHz | 9, 9 | 4, 5 | 15, 15 |
| Lock points, 1.0 GHz | 0.3155, 0.3566 V | 0.2800, 0.3409 V | 0.3673 V |
| Lock points, 0.75 GHz | 0.3351 V | 0.2880, 0.3413 V | 0.3471 V |
| lock_margin_mv, nearest lock point to a threshold | 115.8 mV | 89.6 mV | 137.6 mV |
| lock_points_flagged | 0 | 0 | 0 |
| Stop level, 1.1 periods at 1.0 and 0.75 GHz | 0.665, 0.672 V | 0.615, 0.624 V | 0.711, 0.716 V |
| Stop level, 0.85 periods at 1.0 and 0.75 GHz | 0.018, 0.014 V | 0.027, 0.022 V | 0.011, 0.010 V |
| Net charge at the threshold, 1.1 periods at 1.0 and 0.75 GHz | 2.72, 3.69 fC | 1.82, 2.70 fC | 3.64, 4.84 fC |
| Net charge at the threshold, 0.85 periods at 1.0 and 0.75 GHz | -1.83, -2.45 fC | -1.60, -2.15 fC | -2.15, -2.87 fC |
| Nearest control to the threshold after the release, all four cases | 161.9 mV | 133.4 mV | 185.6 mV |
| held_cases_flagged | 4 | 4 | 4 |
| CPU seconds | 133.1 | 136.0 | 170.9 |

The lock points at tt agree with the line bench's places of 0.52 and 0.45 in the window in the CI run
(0.356 and 0.335 V). At the smallest net charge at a threshold, 1.6 fC at ss, the loop capacitor of 460 fF
moves by 3.5 mV a cycle, so a held line takes the control from a lock point to the threshold in about 40
reference cycles, five logic cycles, by hand from the map. The flag then stays high, and the logic clears lock
16 logic cycles later.

The loop bench at tt with the detector in the top (`signoff sim signoff/dll.toml loop --corner tt` on commit
2d93619, 1670 CPU seconds) met every row: locked 1, static phase error 0.154 ps, bandwidth 14.94 MHz, model
error 9.06 %, power 2.615 mW, and rail_flagged_cycles 0, with `outside` low in all 18 reference cycles of each
ten-cycle run. The top has 1405 transistors with the detector's 21.

### Full held runs by hand

These runs are not part of CI. They show directly what the charge map of the CI bench argues, that a held line
keeps `outside` high for 16 logic cycles and more. You run them with `make rail`, which runs
`benches/rail_detect.py --full --corner C` at tt, ss and ff one after the other and exits non-zero when any
case fails. Set `SPICE_SLOT_FOLDER` first where other benches share the machine. Signoff refuses the option.

Each run measures the window and the lock points as the CI bench does, and then runs each of the four held
cases as one transient on the same ideal taps, real PFD, pump, bias and detector as the map and release decks.
The control starts on the loop capacitor at the lock point of the end's searched band that the bench finds,
nothing holds it, and the pump runs it out. The deck lasts 32 logic cycles of eight reference cycles, a limit
by count. `outside` is read against vdd/2 at the first rising edge of tap 0 and at every eighth one after, the
sampling edges of a logic clock at reference divided by eight. Reading 0 falls before the PFD is enabled. The
run prints the logic cycle of the first high reading, the whole logic cycles from it to the last high reading
before any low one, and the control at the end of the deck. A case counts when those whole cycles are 16 or
more. The run also prints the lowest output over those cycles in every sample, not just at the readings.

Every figure below comes from the schematic, from one run of `make rail` at commit 2db16f4 (the bench and
measurement code of commit d38e07c are the same, and its target there stopped at the first failing corner in
place of running on), run by hand outside CI with `SPICE_SLOT_FOLDER` set. Every
full deck ran through at its first step of 2 ps, and none ran again at 1 ps. The lock point is the one of the
search's band, 4 and 9 at tt, 0 and 4 at ss, 10 and 15 at ff.

| Case | Figure | tt | ss | ff |
|---|---|---|---|---|
| 1.0 GHz, 1.1 periods | Lock point, control at the first high reading | 0.3155, 0.5250 V | 0.2800, 0.4836 V | 0.3673, 0.5655 V |
| | First high reading, whole logic cycles high after it | 5, 27 | 7, 25 | 3, 29 |
| | Control at the end, lowest output in the high cycles | 0.6656 V, 0.700 V | 0.6155 V, 0.665 V | 0.7106 V, 0.735 V |
| 1.0 GHz, 0.85 periods | Lock point, control at the first high reading | 0.3155, 0.1875 V | 0.2800, 0.1862 V | 0.3673, 0.1815 V |
| | First high reading, whole logic cycles high after it | 3, 29 | 3, 29 | 3, 29 |
| | Control at the end, lowest output in the high cycles | 0.0166 V, 0.700 V | 0.0249 V, 0.632 V | 0.0115 V, 0.735 V |
| 0.75 GHz, 1.1 periods | Lock point, control at the first high reading | 0.3351, 0.5742 V | 0.2880, 0.4816 V | 0.3471, 0.6153 V |
| | First high reading, whole logic cycles high after it | 4, 28 | 5, 27 | 3, 29 |
| | Control at the end, lowest output in the high cycles | 0.6720 V, 0.700 V | 0.6240 V, 0.665 V | 0.7152 V, 0.735 V |
| 0.75 GHz, 0.85 periods | Lock point, control at the first high reading | 0.3351, 0.1649 V | 0.2880, 0.1643 V | 0.3471, 0.1856 V |
| | First high reading, whole logic cycles high after it | 3, 29 | 3, 29 | 2, 30 |
| | Control at the end, lowest output in the high cycles | 0.0131 V, 0.700 V | 0.0199 V, 0.665 V | 0.0092 V, 0.735 V |
| All | Cases counted, 16 whole logic cycles or more | 4 of 4 | 4 of 4 | 4 of 4 |
| All | CPU seconds of the full decks, 1.0 GHz 1.1 and 0.85, 0.75 GHz 1.1 and 0.85 | 264.7, 249.7, 302.0, 296.9 | 283.0, 283.1, 323.6, 319.8 | 275.4, 268.6, 279.1, 282.1 |
| All | CPU seconds of the run, window and short lines included | 1135.9 | 1235.9 | 1144.7 |
| All | Wall time, two decks at a time | 624 s | 1411 s | 590 s |

Every case counted at every corner, so the runs show what the charge map argues. In every case `outside`
stayed high from its first high reading to the end of the deck with no low reading and no sample under vdd/2,
so the whole cycles high are the deck's limit of 32 less the first high reading. The control at the end lies
within 3 mV of the map's stop level of the CI run on commit cb23832 in every case (tt 0.665, 0.018, 0.672 and
0.014 V in the order of the table). The slowest first rise is the 1.0 GHz line held at 1.1 periods at ss, at
reading 7, 56 reference cycles after the first launch. That case has the longest way to run, 195 mV from the
lock point to the high threshold, with 1.82 fC of net charge a cycle at the threshold in the CI run. The
estimate above of about five logic cycles is short for that case, and the logic still sees 25 high readings. The wall time at ss includes waits for
processor slots held by other benches. The run folders under `build/runs/` are shared by the corners, so only
the decks and logs of the last corner, ff, are kept there, and the figures above come from the printed log.

## Not done

The bench does not draw offsets on the input pairs. With 20 mV over the square root of the fins, each 4-fin
device has a sigma of 10 mV and a pair 14 mV, which the 89.6 mV between the nearest lock point and a threshold
at ss covers six times. The loop bench ran at tt only, and the ends bench, the doubled-wire corner and the whole
transistor loop (`make sim`) did not run with the detector in the top. The logic bench still takes `outside` and
`up_long` from the model, and no long-pulse detector is built, since the plan lets either detector serve.
