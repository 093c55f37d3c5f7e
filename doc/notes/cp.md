# Charge pump

## Design

The charge pump (`cp`) pushes an up current into vctrl while up is asserted and pulls an equal down current
while dn is asserted. Both currents come from source-switched branches. A switch at the supply side of
each current source turns its branch on, so no switch sits on vctrl itself.

The down current is a mirror of a reference current that the bias sources into the port icp. That current
is a fixed fraction of the bias's total input current, minimum-current leg included, so the pump current
follows the line current and the loop bandwidth depends only on gm of the bias and on the loop capacitor
(see the note on pump tracking). It is about 20 uA at mid-window at typical. The up current is set by a replica branch, which is a copy of both pump branches with their
switches held on. The replica amplifier drives the gate of the up sources (vbp) until the replica node sits
at vctrl. The up source then carries the same current as the down source at the present vctrl, over the
whole control window from 0.2 V to vdd-0.2 V. The amplifier is made of two 5-transistor halves in parallel,
one with an n input pair and one with a p input pair, so one half always has gain at either end of the
window.

The loop capacitor is a plain 400 fF capacitor from vctrl to vss. The loop gain per reference cycle is
G = Kdl*Icp/C, and with the tracking pump the bandwidth G·fref/2π is k·gm/(2π·C). You tune it with the
size of the pump copy Np4 in the bias (k) and with Cloop.

Two presets pull vctrl to fixed levels through lvt transmission gates from resistor dividers of vdd. The
mid preset gives vdd/2. The fast preset gives 0.7 vdd, which is vdd-0.2 V at the slow corner supply and
stays inside the window at the other corners.

## Ports

| Port | Direction | Function |
|---|---|---|
| up, upb | input | up switch (upb drives the switch, up drives a matching gate load) |
| dn, dnb | input | down switch (dn drives the switch, dnb drives a matching gate load) |
| vctrl | output | control voltage on the loop capacitor |
| icp | input | reference current from the bias, into the pump's diode |
| preset_mid | input | high pulls vctrl to vdd/2 |
| preset_fast | input | high pulls vctrl to 0.7 vdd |
| vdd, vss | supply | pump supply |

## Block bench

You run the block bench with `build/venv/bin/python benches/cp_block.py --corner tt` (or `ss`, `ff`). The
bench sweeps vctrl from 0.2 V to vdd-0.2 V with each switch held on and with both off. It then applies
equal 30 ps up and down pulses from 50 ohm sources with 20 ps edges at three vctrl levels, and finally
presets vctrl from the far rail.

| Figure | Meaning |
|---|---|
| cp.icp_up_mid_ua, cp.icp_down_mid_ua | pump currents at mid window |
| cp.mismatch_max_pct | largest up and down current mismatch over the window |
| cp.leakage_max_na | largest vctrl current with the pump and presets off |
| cp.leakage_phase_ps | that leakage as a phase error at 0.75 GHz, I*T/Icp |
| cp.pulse_charge_low_ac, _mid_ac, _high_ac | net charge of equal pulses driven with simultaneous edges |
| cp.preset_mid_v, cp.preset_fast_v | preset levels |
| cp.preset_*_settle_ns | time to settle within 5 mV from the far rail, 400 fF plus 1 fF wire |

Note that the equal-pulse charge uses simultaneous ideal edges. Cdntrim is set for the edges of the real
detector, so the phase error that the loop sees is `pfd.null_offset_ps` of the detector block bench.

## Results

The figures below come from `benches/cp_block.py` at each corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Up current at mid window (uA) | 20.3 | 16.1 | 26.1 |
| Down current at mid window (uA) | 20.3 | 16.1 | 26.1 |
| Largest mismatch over the window (%) | 0.51 | 1.01 | 0.32 |
| Leakage with the pump off (nA) | 0.07 | 2.3 | 0.06 |
| Leakage as phase error at 0.75 GHz (ps) | 0.005 | 0.19 | 0.003 |
| Equal-pulse net charge at 0.2 V, mid, vdd-0.2 V (aC) | -25, -19, -26 | -24, -26, -46 | -19, -15, -13 |
| Mid preset level (V) | 0.350 | 0.3325 | 0.3675 |
| Fast preset level (V) | 0.490 | 0.4655 | 0.5145 |
| Slowest preset settling to 5 mV (ns) | 6.1 | 8.3 | 4.3 |
| CPU time of one run (s) | 53 | 38 | 50 |

## Known issues

The net charge at zero phase still depends on vctrl when the pump is driven by the real detector. At the
slow corner the detector bench puts the null at -2.8 ps with vctrl at 0.2 V, 1.0 ps at mid window and
3.5 ps at vdd-0.2 V. The idle level of each switch node is clamped by vctrl near its own end of the window,
so the charge that node dumps after a pulse changes with vctrl. The equal-pulse test with ideal edges does
not show the effect, so you must judge it from `pfd.null_offset_low_ps` and `pfd.null_offset_high_ps`.
A steered pump, with its off current sent to a node that a follower holds at vctrl, was tried. After the
first long one-sided pulse it drifted for several cycles and did not flatten the null, so it was not kept.

## Design failures fixed

### Current mismatch at the top of the control window

The first cut used 4-fin PMOS current sources. Their gate sat near 0.26 V, so the output of the replica
amplifier was close to the tail node of its n input half and the input pair left saturation. The amplifier
gain fell, the replica node lagged vctrl by 37 mV at vctrl 0.5 V, and the up current was 5 % below the down
current there. The PMOS sources were widened (now 12 fins) and the up switch kept at 8 fins, which moves vbp
to about 0.33 V at typical and leaves headroom at the slow corner. The mismatch is now about 1 % or less
over the window at every corner.

### Leakage at the slow corner

With lvt pump switches, the off up switch leaked 10 nA onto vctrl at ss and 100 C. That is 0.8 ps of phase
error at 0.75 GHz, most of the 1 ps budget. The pump switches, their replica copies and the gate load
dummies are now rvt devices, and the leakage fell to about 2 nA.

### Net charge at zero phase

Driven by the real detector, the pump gave 50 to 70 aC of net up charge at zero phase at every corner, about
3 ps of static phase error. After each pulse, the node between each switch and its source settles back to
its idle level through the source and into vctrl. The up node swings further than the down node, so it
dumps more charge. Equal fin counts in the two branches did not remove it. A 0.95 fF capacitor on the down
switch node (Cdntrim) balances the two dumps, and the charge at zero phase is now within 20 aC at tt, ss and
ff. The trim is now the gate of a 19-fin device (Ndntrim), see the note on the pump trim capacitor. You
must recheck the null when a pump switch or source changes size.

### Preset settling

The presets first used rvt switches of 40 nm length from 40 k and 35 k dividers. At mid supply both devices
of the transmission gate had little overdrive, and settling to 5 mV took 12 to 14 ns at typical. The
switches are now 8-fin lvt devices and the dividers were lowered to 24 k and 25 k in total.
