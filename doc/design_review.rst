Design review
=============

The plan in sortedge-clock architecture was reviewed before design by reviewers who had only the Specification and the
plan. Findings 1 to 10 are kept in Design review of the architecture. A second reading added cases A1 to A5.
Findings 11 to 22 come from the review of the first transistor loop and of the changed plan, findings 23 to 32
from the review of the design at every corner and of the plan changed after it, findings 33 and 39 from the
review of the landing with the doubled-wire corner and the jitter, rail-start and interpolator benches, and findings
40 to 43 from the review of the leaner sign-off run, the rail detector and the model comparison, and finding 44
from the layout flow of the logic. Findings 34 to 38
belong to the background phase-spacing trim that follows the specification, and they wait for it.

Cases
-----

Each row gives a case, its severity, the change to the plan and the test or run that covers it. The status tells you
whether that bench exists yet. T stands for one reference period.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 30 19 8

   * - No.
     - Case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - 1
     - The band search decided one logic cycle after setting a trial code, so through the two-flop synchroniser it
       read the word of an earlier code. From band 0 with band 5 right, it ended at band 8 or 12 and raised no flag.
     - high
     - Each step waits one logic cycle for the line and two for the synchroniser and decides on the third, 12 logic
       cycles in all (128 ns at 0.75 GHz). A second failed PFD start reruns the search.
     - Logic bench from band 0 and 15, right band 3, 5 or 10, both reference ends. It must pick the model's band.
     - covered by the logic bench, every case passes
   * - 2
     - With the mask on the reference input only, a line longer than one period paired the wrong edges. From 1.5 T the
       loop went to 2 T or to the slow rail. The ends bench preset the fast end first and never started at a rail.
     - high
     - The same mask gate sits on both PFD inputs, in mode short or long as the word with tap 8 selects. The ends runs
       start at each rail with the band set and no preset.
     - Loop bench started at 0.98 T and 1.02 T. Model starts from both rails at every corner. The ends bench starts
       the whole transistor top from both rails at both reference ends.
     - the retimed enable arms both masks; model rail starts in the model bench; the ends bench locks all four
       transistor starts at tt (ends note)
   * - 3
     - The fast preset can leave the line near 0.5 T, which reads as no delay for several logic cycles. Taken as a
       false lock, it restarted the start without end.
     - high
     - The lock and false-lock checks arm 16 logic cycles after PFD enable. After that, any word other than one period
       for two logic cycles is a failed start.
     - Logic bench starting the line at 0.3 T and 0.5 T. It must lock with no restart.
     - covered by the logic bench, both cases pass
   * - 4
     - With taps 1, 3, 5 and 7 a line of 2.86 to 3.2 T at 50 % duty gave the one-period word, so a lock at three
       periods (375 ps a stage at 1.0 GHz) kept the lock flag.
     - high
     - The detector samples taps 1, 2, 3, 5, 6 and 7. One period is taps 1, 2, 6 and 7 at 0, 0, 1, 1 with taps 3 and 5
       not at 1, 0, which rejects 1.15 to 8.5 T. The bias keeps the slow rail below 8 T.
     - Decoder test, 0.3 to 8 T in 0.01 T steps at 40, 50, 60 % duty. Model held at 2, 3, 5, 7 T must not lock.
     - covered by the decoder test and the held-line model cases
   * - 5
     - At lock taps 3 and 5 sit 2.5 % of a period (25 ps at 1.0 GHz) from the falling reference edge at 40 and 60 %
       duty. About 5 ps of fall and rise mismatch a stage from NMOS band switches turned the word to 0111.
     - high
     - Taps 3 and 5 only reject two periods. Each stage keeps its fall minus rise delay below 5 ps at every band.
     - Line bench prints each stage's fall minus rise delay and the duty of taps 3, 5 and 8. Loop bench at 1.0 GHz
       with 40 % duty and 0.75 GHz with 60 % duty at every corner.
     - covered by the line and loop benches
   * - 6
     - A stopped reference stops the logic clock. Lock stays set, the pump drives the control to a rail, the APB slave
       cannot answer, and the loop may return at a harmonic.
     - high
     - Registers run on pclk and watch a toggle from the logic clock. After 64 pclk cycles without it, pd_en clears,
       the logic is held in reset, lock clears and the sticky flag sets. The full start runs on return.
     - Logic bench stops the reference high or low for 2 µs. Lock must fall, up and down stay low, relock within 1 µs.
     - covered by the logic bench, every case passes
   * - 7
     - A mask gate on tap 0 alone delayed it by 28 to 34 ps at the slow corner, five to seven times the static phase
       error limit. The detector clock load on tap 0 moved stage 1's delay by 2 to 6 ps.
     - high
     - Identical mask gates and reset paths on both PFD inputs. The detector is clocked from a buffer on tap 0, with
       the same buffer as a dummy on taps 1 to 8.
     - Loop bench phase error at every corner. Line bench prints stage 1 against stages 2 to 8. PFD bench prints the
       tap 0 and tap 8 path mismatch.
     - covered by the loop, line and PFD benches
   * - 8
     - The jitter budget left out the threshold spread of the gate each tap drives, 1 to 1.5 ps a tap at 4.0 GHz with
       3-fin inputs. The worst of 16 seeds came to 11.6 to 14 ps against 12 ps.
     - high
     - The worst of 16 counts as 5.7 to 6.9 per-tap sigmas. Spacing stays below 1.5 ps, stage sigma below 0.8 %, and
       pulse generator and merge below 0.7 % with inputs of about 24 fins.
     - Dj bench at typical with 16 seeds on both edges of the divided clock.
     - met: worst of 16 7.38 ps at 4.0 GHz and 8.52 ps at 3.0 GHz in the CI run, each sample held at its own
       null, with the closing period of each sample printed beside the loop bench's nominal spread (dj note)
   * - 9
     - A gain band of 0.04 to 0.25 cannot hold over the whole control window, where the spread is about 14. At the
       fast corner the bandwidth at the bottom of the window would reach 52 to 70 MHz.
     - medium
     - The gain band applies at the lock points only. A degenerated bias input device bounds the spread of Kdl/D.
     - Line bench prints Kdl/D for every band across the window at each corner. The model's rows are not built.
     - printed by the line bench, model row bandwidth measured
   * - 10
     - At 15 minutes a loop run, one corner took 30 minutes before the model script. A full landing cost 350 to 380
       CPU minutes, over the 30-minute aim on 8 cores.
     - high
     - The cost per step is measured first on a 10 ns transient of the top. Where a corner's loop passes 30 minutes,
       the two-run form of the specification serves, with a smooth behavioural line in its settling run.
     - The cost note gives 32 ms a time point for 1018 transistors. The loop bench prints its CPU time.
     - covered by the loop bench, see finding 14
   * - A1
     - The search keeps the last code that reads short, not the closest band. With bands of 1000 to 1200 ps and 1150
       to 1350 ps and a 1240 ps reference, it keeps the first band, which ends at 1200 ps.
     - high
     - Bands are sized so each reaches the next band's mid-window delay inside the control window at every corner.
     - Line bench prints that margin for each band at each corner.
     - printed by the line bench
   * - A2
     - Taps 1, 2, 6 and 7 read 0, 0, 1, 1 for lines of 0.67 to 1.14 T at 50 % duty (0.53 T at 60 %). A temperature
       drift to the control's end leaves the line at 1.1 T with periods of 275, 275, 275 and 175 ps, still locked.
     - high
     - The logic also watches for PFD up or down pulses longer than about 5 % of a period. If they last 16 logic
       cycles, lock clears and the band search runs again.
     - Logic bench with the control at its end and the line at 1.1 T. Lock must clear and the search run again.
     - covered by the logic bench, with the flag taken from the model
   * - A3
     - At 0.8 GHz the logic clock is 100 MHz and a toggle every logic cycle has a 20 ns period. A pclk of 50 or 25 MHz
       samples it at the same phase each time and reports a running reference as lost.
     - high
     - The toggle changes once every eight logic cycles, so each level lasts at least 64 ns.
     - Logic bench at 0.75 and 1.0 GHz with pclk at 25, 50, 100 and 200 MHz. No loss may be reported.
     - covered by the logic bench
   * - A4
     - A mask that opens while its input is high makes a false edge and drives the line towards zero delay. At 1.0 GHz
       and 60 % duty a 520 ps fast preset line opens the tap 0 gate while tap 0 is high until 600 ps.
     - high
     - Masks open only while their input is low. The fast preset line stays below 0.95 T in any band the search picks.
     - PFD bench at 60 % duty with tap 8 at 0.52 T in both modes and several enable times, row mask_false_edges.
       Line bench prints the fast preset line per band.
     - covered by the PFD and line benches
   * - A5
     - The calibration-failure flag sets for a reference the line can lock to. At ss band 0 spans 980 to 1120 ps, and
       at 1.0 GHz the search ends at code 0 reading long though lock at 1000 ps is possible.
     - medium
     - The flag sets only when the search ends at code 0 or 15 and the PFD starts in that band also fail.
     - Logic bench at ss with a 1.0 GHz reference. The flag must stay clear and the loop must lock.
     - covered by the logic bench
   * - 11
     - At ss the fixed 20 µA pump gave G = 0.10 a cycle (16 MHz) against 0.27 at tt (42.3 MHz). After 55 cycles the
       ss phase error still moved 2.3 ps over the last 20, and ff would come closer to 50 MHz than tt.
     - high
     - The pump current is a fixed fraction k of the current that sets the line's bias, so the bandwidth is
       k·gm/(2π·C) and the line current cancels. The budget is 10 to 40 MHz at every lock point.
     - Loop bench rows at tt, ss and ff. Pump bench prints gm and the predicted bandwidth. Model bench prints the
       largest bandwidth over every lock point.
     - fixed in the pump and bias (pump copy 0.19 of the bias input current since the bias runs four times its
       first current for noise, 400 fF); loop locked at tt, ss and ff in CI; ss settles at 8.0 MHz, under the
       plan's 10 MHz floor (no row)
   * - 12
     - The bands did not cover the corner spread. Band 0 and band 15 measured 809 and 1413 ps at mid-window at tt,
       1056 and 1851 ps at ss, 602 and 1043 ps at ff, a ratio of 1.75 against the 2.35 needed.
     - high
     - Every lock point lies in the middle 60 % of the control window at every corner and both reference ends. The
       band capacitors and fixed loads cover a ratio of about 2.5.
     - Line bench prints each lock point's band, control and place in the window at every corner. Loop bench at ff.
     - fixed in the band plan (ratio 2.60 at ss, 2.48 at ff); line bench met at four crossings (crossings note),
       ss_cold_high_supply not run
   * - 13
     - An enable with tap 8 within about 25 ps of the next tap 0 armed the first-edge mask too late. The PFD missed
       an edge and the pump ran one way for a whole period, a 130 to 180 ps excursion.
     - high
     - The rise of pd_en is retimed on the rising edge of tap 4, which lies between the edges that must pass for any
       line shorter than two periods.
     - PFD bench row enable_excursion, at least 16 enable phases of a line from 0.97 to 1.03 periods, at most
       10 ps at every corner.
     - fixed, enable_excursion met at tt, ss and ff
   * - 14
     - The whole transistor loop costs 45 to 75 CPU minutes a corner, and CI took 57 minutes on 8 cores before the
       model, logic, jitter, rail-start and interpolator benches existed.
     - high
     - The two-run form of the specification serves at every corner. The whole transistor loop at typical is a make
       target with recorded results.
     - CI prints its wall time and each bench's CPU minutes, under 200 in all.
     - two-run form built and its cost cut, processor slots shared by the benches (cost note); CI took 35 minutes
       and 232.5 CPU minutes, still over its 30-minute aim
   * - 15
     - The settling run of the two-run form stopped on its time step where sharp behavioural comparator sources met
       the kit's transistors.
     - medium
     - Each behavioural stage is smooth. A current set by the bias and limited by a tanh of its input drives a node
       capacitance, so no source switches in a step.
     - Loop bench prints the fit error of the behavioural line at the chosen band, within 2 %.
     - fixed, fit error 0.71 to 0.80 % at tt
   * - 16
     - With the pump current copied from the bias input device alone, the pump carries only leakage at the slow rail,
       so a start from there never pulls in.
     - high
     - The pump copies the total current that sets the bias, the minimum-current leg included.
     - Model runs from the slow rail at both reference ends with no preset. The ends bench starts from the slow rail
       on transistors at tt.
     - fixed in the pump; model rail starts pass at tt, ss and ff with a measured swallow ratio; the ends bench's
       slow-rail starts capture at cycles 27 and 20 at tt
   * - 17
     - After a reference loss the toggle counter sat in the held logic and the tap 4 flop could not clear without a
       clock. The pump ran the control to a rail and the DLL stayed off until rst_n.
     - high
     - pd_en low clears the tap 4 flop and the PFD at once. The toggle counter is outside the hold and reset by rst_n
       only. The hold is released after two toggle changes.
     - Logic bench with the reference stopped high and low for 2 µs. PFD bench row disable_stuck.
     - fixed in the PFD and logic; disable_stuck met, logic cases pass
   * - 18
     - A ten-cycle transistor run that starts with the PFD enabled sees tap 0's first edge with no tap 8 edge before
       it and corrects in the wrong direction. A start from the behavioural fit is also 20 to 27 ps from lock.
     - high
     - The run starts with pd_en low, from the control at which the transistor line spans one period plus a known
       offset in each direction, and enables the PFD once the line has filled.
     - Loop bench prints the correction's sign, the count of output cycles and the word in each of the ten cycles.
     - fixed in the loop bench
   * - 19
     - The line current cancels from the bandwidth only where gm of the bias is flat. With a weakly degenerated input
       G_tt/G_ss came near 3.8 at one frequency.
     - medium
     - The budget is set in bandwidth, 10 to 40 MHz, and Kdl·I/T is measured at every lock point before k is chosen.
     - Line bench and model bench figures per lock point.
     - printed by the line, pump and model benches
   * - 20
     - A 20 % window on the ratio of successive phase errors passes any G from 0 to 0.26 when G = 0.08.
     - medium
     - The agreement compares G, the share of the error corrected in a cycle.
     - Row model_agreement. The planted pump fault moves a model row.
     - row model_agreement built; the planted pump fault moves the model bandwidth
   * - 21
     - With nominal devices at lock, the output period spread by 6.3 ps pk-pk at tt, 6.1 ps at 0.75 GHz and 7.8 ps at
       ss, against 1.5 ps of systematic spacing in the plan.
     - high
     - The source is found from the eight tap spacings and the combiner's delay from each input, and the systematic
       spread is cut below 2 ps at every corner.
     - Ten-cycle transistor runs print the tap spacings, the combiner's delay from each input and the spread.
     - fixed with seven loaded dummy stages, spread 0.26 to 0.77 ps by the tap spacing bench
   * - 22
     - The PFD's reset pulse at zero phase error is 47 ps at tt, 66 ps at ss and 35 ps at ff. A detector of up or down
       pulses longer than a sixteenth of a period would clear lock at ss while locked.
     - medium
     - A long-pulse detector measures the difference between up and down, or a detector of the control outside its
       window serves instead.
     - Logic bench with the loop locked at ss, where lock must hold, and the line held at 1.1 and 0.85 periods.
     - the rail detector on vctrl is built, its thresholds within 10.4 mV of the model's window and the four held-line
       cases flagged at tt, ss and ff (rail_detect bench); the logic bench still takes outside and up_long from the model

   * - 23
     - A 10 mV threshold shift on each device of stage 1 at the tt lock points gave a rising-edge delay sigma of
       1.64 % at 1.0 GHz and 1.59 % at 0.75 GHz, twice the plan's 0.8 %. Eight drawn samples of the line, combiner and
       output buffer gave output period spreads up to 15.6 ps at 4.0 GHz and 22.6 ps at 3.0 GHz.
     - high
     - The stage is scaled five times for matching (widths and capacitors by five, resistors by a fifth), which keeps
       its delay and gain and divides the sigma by the square root of five.
     - Bench match with its own row stage_sigma_pct at tt, then the dj bench with 16 samples.
     - stage scaled five times; stage_sigma_pct met at 0.752 % (match bench at tt in the CI run); the dj bench gives 7.38 ps and 8.52 ps at 4.0 and 3.0 GHz
   * - 24
     - The CI line bench printed only the pairs around the chosen bands, so band_overlap stayed pending at every corner.
     - high
     - The line bench reads all 16 bands at both window ends and the middle from the short line, one transient a
       control, at every corner.
     - Row band_overlap at tt, ss and ff in CI, and the full line by hand against the short line.
     - met in CI at tt, ss and ff over all 15 pairs; the full line by hand at tt came within -1.22 to +0.45 % of the short line
   * - 25
     - CI took 324 CPU minutes before the dj, ends, pi and doubled-wire benches exist, and the four ten-cycle runs at ff
       alone took 53.
     - high
     - Each bench has a CPU share. The loop bench runs one ten-cycle transistor run a reference end and fits its
       behavioural line from the short line.
     - .ci/run prints each bench's CPU minutes and the total, under 150 after this work.
     - one ten-cycle run an end and the fit from the short line, larger steps where they held; CI at commit 2d9541e took
       155.3 CPU minutes and 25 minutes of wall time, pending after three attempts (cost note)
   * - 26
     - The model's random jitter at tt was 2.22 ps, of which the bias gave 2.05 ps, because bias noise reaches all
       eight stages at once.
     - medium
     - A filter on vbn and vbp with its pole at 300 MHz or above, and more bias current where that is not enough.
     - Model bench prints the bias share of rj_ps at every corner, and the pending list carries the plan's 2 ps budget.
     - open: rj_ps 1.94, 2.30 and 1.71 ps at tt, ss and ff with the bias at about 94 % of its power; filter not built
   * - 27
     - A scale of four gives 0.82 % and 0.80 %, which misses 0.8 %. The tap loads do not scale, so the scaled stage is
       faster, and a scaled stand-in for them would put 9 fF more on mid than on out.
     - medium
     - Scale by five, keep the 3 fF tap-load stand-in on mid unscaled, check the band plan again and budget the power
       below 3.5 mW.
     - Row stage_sigma_pct at tt, line bench at every corner, row power.
     - scaled by five, stand-in unscaled, fixed loads raised so the band plan holds at tt, ss and ff; power in the README
   * - 28
     - The bench shares added to 246 CPU minutes, 123 minutes on 2 cores, and several sat below measured figures.
     - high
     - Shares costed from measured runs, about 330 CPU minutes in all. A machine of 2 cores cannot run the whole
       specification within CI's 120 minutes.
     - .ci/run prints each bench's CPU minutes and the total.
     - printed by .ci/run; with every bench but the flow, the CI run at commit beb559d took 327.1 CPU minutes and 48 minutes of wall time, over the plan's
       330, the dj and ends benches the largest shares over their own (cost note)
   * - 29
     - Four rail starts stopped only once the phase error had settled would take about 52 CPU minutes on transistors.
     - high
     - Each start stops once the word has read one period for three cycles and the pump has corrected toward one
       period in each.
     - ends bench row one_period_tt with its CPU minutes.
     - the row is met at tt (2 of 2 at both ends), at 77.3 CPU minutes in the CI run against a share of 35, on the
       pending list (ends note)
   * - 30
     - A supply run of two reference cycles sees two of the ten samples of a 100 MHz sine at 1.0 GHz and reads 32 to
       70 % of the swing.
     - medium
     - The supply run measures at least one whole sine period after the line has filled.
     - dj bench figure supply_pp_ps with the cycles measured.
     - met: 3.78 ps over ten reference cycles, one whole period of the sine (dj note)
   * - 31
     - A bias filter low enough for 1 ps at ss passes the bias's supply compensation at 41 % and 66° late at 100 MHz,
       and the ten-cycle runs would correct only a quarter of G in their first cycle.
     - medium
     - The pole stays at 300 MHz or above. The plan's random-jitter budget is 2 ps.
     - Model bench with the pole, loop bench agreement, dj bench supply run.
     - filter not built; the plan's budget is on the pending list
   * - 32
     - At ss, -40 °C and 0.665 V the ten-cycle runs raised pd_en while the line still drifted from its uic start, read a
       correction of the wrong sign and a static phase error of -6.07 ps.
     - high
     - Every transistor run that judges the loop starts from its operating point with the control held and pd_en low,
       and raises pd_en after a fixed count of fill cycles. The line delay's movement over the two cycles before pd_en
       rises must stay below 0.2 ps.
     - Loop bench at every corner prints the movement, and the loop bench ran by hand at the crossings.
     - the top has no operating point, so each ten-cycle run starts from uic with the control held, the bias held at its operating point until launch 1.5 or 2.5 and seven fill launches, and fails above 0.2 ps (eight launches and no bias hold before the note's section Held bias start); locked by hand at ss_cold and ff_hot_low_supply
       on the raised fixed loads (commit 27a8449), with 0.021 to 0.080 ps of movement before pd_en rises
   * - 33
     - The tree that took 327.1 CPU minutes and 48 minutes 54 seconds on the developers' 8 cores took 714 CPU
       minutes and 112 minutes 13 seconds on another machine of 8 cores, 8 minutes short of CI's limit before the
       flow bench exists. Every rail start stopped on its 3 ps step and ran again at 2 ps, and the dj bench spent a
       search run and one or two measured runs on each sample.
     - high
     - The whole run keeps to the specification's aim of 30 minutes on 8 cores, about 225 CPU minutes, from fewer
       runs and never coarser ones. Each deck starts at the step that runs through, and the dj bench reaches each
       sample's null inside one run.
     - .ci/run prints each bench's CPU minutes and the wall time. The dj figures are recorded seed by seed before
       and after (dj note).
     - missed after three recorded attempts: the CI runs at commits f0109c1, 3a0be5a and 273b7bb took 48 minutes
       44 seconds, 39 minutes 53 seconds and 42 minutes 38 seconds on 8 cores, the best at 3a0be5a; the 8 cores
       were busy to minute 35 in the last, so only less CPU shortens it; the dj bench fell from 130.1 to 97.8,
       98.5 and 85.3 CPU minutes and its worst samples read 7.25 and 8.18 ps before and after (dj note); the CI
       run at 73381fa with the cores halved printed 256.5 CPU minutes and took 73 minutes 26 seconds on 4 cores;
       the landing's run at be7dd61 took 35 minutes 58 seconds on 8 cores, the best so far; the CI run at bb372ca
       with the cores halved, on a machine where the same benches took 1.5 to 2.1 times the CPU minutes, printed
       445.3 CPU minutes and took 128 minutes 58 seconds on 4 cores (cost note, CI on a slower machine);
       ci_cpu_aim on the pending list
   * - 39
     - At 0.87 GHz and 45 % duty the ten-cycle errors fell by a steady 0.902 to 0.909 a cycle, 5 % from the model,
       while the fit of one series, which also frees a first share and a tail, read G 0.0856 and 19.3 % against the
       20 % limit. The row's figure moved with the reference frequency while the loop did not.
     - high
     - The model runs the ten-cycle run's start offset through its own cycle equations, and the row compares the
       steady decay of both runs from the same pairings. The fit's shapes are printed beside it.
     - Loop bench model_agreement at every corner, and the loop bench by hand at 0.87 GHz with 45 % duty
       (two-run note).
     - met: model_agreement reads 5.36, 3.48 and 5.53 % at tt, ss and ff and 4.82 % at ss_wire in the CI runs at
       73381fa and bb372ca, with the bias shares in the model (9.41, 6.45, 16.61 and 7.77 % at 273b7bb, set each time by the
       0.75 GHz end), and 4.07 % by hand at 0.87 GHz with 45 % duty before the shares (two-run note)
   * - 40
     - On a machine that ran the same work 1.6 times slower, the line and pi benches at ss_wire ran their first
       runs in their first two minutes and then waited 24 to 29 minutes for a processor slot behind the loop and
       ends chains, until their 30-minute time-outs. CI was red after 72 minutes 34 seconds.
     - high
     - The line, pi, rail detector, pfd, model and match benches ask for slots before the chains. A rail start, a
       ten-cycle run or a whole-loop run never holds the last two slots, so two slots always turn over on short
       runs. Every wait over 5 s is logged, and .ci/run prints the longest wait of each bench.
     - taskset -c 0-3 bash .ci/run on a clean clone, green in under 100 minutes, with its bench table in the cost
       note, and the landing's run on 8 cores.
     - partly met: no short bench starves. The CI run at 73381fa was green in 73 minutes 26 seconds on 4 cores,
       and no short bench waited more than 3.1 minutes for one run against its 30 or 60 minutes (cost note, CI
       with the cores halved). The CI run at bb372ca, run the same way on a machine where the same benches took
       1.5 to 2.1 times the CPU minutes, was green in 128 minutes 58 seconds, over the 100 minutes, with no short
       bench waiting more than 4.3 minutes and every bench within 58 % of its time-out; that run is bound by its
       CPU time, which stays on the pending list as the benches' shares and ci_cpu_aim (cost note, CI on a slower
       machine)
   * - 41
     - A settling run that ends at the first halt where it has settled still holds part of its decay in its last
       20 errors, so the static phase error read 1.066 ps at ss against 0.719 to 0.727 ps from full-length runs.
     - medium
     - The row reads the asymptote c of a fit of e_n = c + a r^n to the later part of the settling decay, with
       the window mean printed beside it, and an end whose fit fails does not lock.
     - Loop bench at every corner, and both forms on one full-length settling run at ss.
     - met: on full runs of 160 cycles at ss the asymptote at the halt lay within 0.027 ps of the window mean at
       the end, where the window mean at the halt lay 0.36 to 0.56 ps off; the CI runs at 73381fa and bb372ca read 0.11, 0.53
       and 0.14 ps at tt, ss and ff and 0.51 ps at ss_wire, with window means of 0.30, 1.05, 0.29 and 1.04 ps
       (two-run note)
   * - 42
     - The 0.75 GHz end set model_agreement at every corner, 14 to 24 % of its steady decay above the model's G,
       because part of each correction reaches the line on later launches through the bias, which the model left
       out. The margin at ff was 17 %.
     - medium
     - The model bench measures, at each corner, the share of a 10 mV control step that each launch after it sees
       on the short line with all sixteen stages on the bias, and the model's cycle equations, its loop response
       and its bandwidth carry those shares.
     - model_agreement at every corner before and after, with the model's bandwidth, lock time and random jitter.
     - met: the shares read 0.69, 0.94, 0.99 and 1.01 on the first four launches at every corner, and
       model_agreement fell from 9.41, 6.45, 16.61 and 7.77 % to 5.36, 3.48, 5.53 and 4.82 % at tt, ss, ff and
       ss_wire in the CI runs at 73381fa and bb372ca; the model's bandwidth rose to 16.8, 9.0 and 30.7 MHz, its lock time
       stayed at 539, 549 and 539 ns and its random jitter moved by at most 0.01 ps (two-run note, model guide)
   * - 43
     - At ss devices, -40 °C, 0.665 V and passives at 1.15, the settling run's G read 0.0975 at 1.0 GHz in band 0
       against a steady decay of 0.0638 on transistors and 0.0679 for the model's run.
     - medium
     - The settling run started from uic and raised pd_en after three launches, before the pump's replica
       amplifier had settled, so the up current was weak over the first pairings and the fit took that step for
       a fast decay. pd_en now rises after 1.5 ns of quiet and eight fill launches.
     - Loop bench at ss_cold by hand, with a note, and the loop bench at every corner.
     - met at ss_cold on 0888441 (settling G 0.0693 and 0.0987 against steady decays of 0.0638 and 0.1166) and at
       every end of tt, ss, ff and ss_wire in the CI runs at 73381fa and bb372ca, at most 19.7 % apart at ff and 0.75 GHz;
       at the five crossings on the circuits of be7dd61 it is met except at ff_high_passives and 0.75 GHz,
       20.1 % under the steady decay, so settling_gain_ff_750 stays on the pending list (crossings note, third
       round)
   * - 44
     - The status bus to pclk (band, mode, state, with lock, failure and loss toggle) and the control bus to
       clk_logic (enable, start band) passed per-bit two-flop synchronisers, so a bus could arrive as a value
       never held. With a bus skew of up to 1000 ps modelled, 7 of 192 BAND reads through 8 searches were
       never held, and enable with start band 15, 13 or 10 in one write ran the mid preset at band 14, 8 or 2.
     - medium
     - Both buses pass a toggle handshake that holds the bus from the request until the acknowledge returns
       and takes it whole (rtl/dll_bus_crossing.sv). Lock, failure and the loss toggle keep their own
       synchronisers. The SDC names each request and acknowledge stage and bounds the held bus to 5000 ps
       against a hold of 10000 ps at the fastest pclk.
     - Logic bench cases status_read_in_search and enable_with_start_band with the bus skew modelled, both
       failing on 04f6391. Flow bench for the new crossings' bounds.
     - met: failures 0 in 46 cases on 1d073ed, flow bench violations 0 and slack 54.74 and 14.86 ps at the
       slow and fast corners (design note on the buses between clk_logic and pclk), the same in the CI run at
       bb372ca

The cost per step is in the design notes. The datasheet holds the doubled-wire margins so far.

Simulation of the first loop added one more case. Each PFD mask was armed by the other input's first edge, so a
start within the arming time of one period missed one edge. Finding 13 covers it, and the retimed enable fixes it.

Cases found sound
-----------------

The reviewers found the following parts of the plan sound. The 20 fF output spine costs about 40 µW at 4 GHz. The
supply sensitivity budget gives 4.3 to 4.5 ps for S = 0.4. Gate leakage on the control node is about 0.5 pA a fin at
100 °C. The combiner's pulse width suits the TSPC divider from the slow to the fast corner, and the control window has
enough range. The loop also rides through a single missing or extra reference edge and a reference step from 0.75 to
1.0 GHz while locked.
