# Pump current that tracks the bias

## Design

The pump current is a fixed fraction k of the current that sets the line's bias. That current is the current of the bias input diode Np1, which is the sum of the degenerated input leg and the supply leg, so the minimum current at vctrl = 0 V is included. A PMOS copy of Np1 (Np4, 18 of 24 fins) sources its current into the port icp. In the pump that current enters the diode Nref, which has the same size as the down source, and the replica amplifier's two tails are quarter copies of Nref.

At a lock point the line gain is Kdl = T·gm/I, where I is the bias current and gm = dI/dvctrl. With Icp = k·I the loop bandwidth G·fref/2π becomes k·gm/(2π·C). The line current and the reference period cancel, so the bandwidth spreads only with gm of the bias, with k and with the loop capacitor C.

| Port | Block | Direction | Function |
|---|---|---|---|
| icp | bias | output | copy of the input diode current, k = 0.77 to 0.79 of it with the pump's diode as load |
| icp | cp | input | reference current of the down sources, the replica and the amplifier tails |

## Choice of k and C

You get k from the copy ratio of Np4 and the ratio of Nref to the pump sources. Np4 has 18 fins against 24 in Np1, and Nref equals the down source, which gives k = 0.77 to 0.79. The copy carries a little more than 18/24 because its drain sits lower than the drain of Np1. This k keeps the pump near 20 µA at mid window at typical, the current the switches and the charge trim were first sized for.

The loop capacitor Cloop is 400 fF and scales with cfac. It was chosen so that the lowest and highest predicted bandwidths over the three corners sit about equally far inside 10 and 40 MHz on a log scale. The bench measures the capacitance on vctrl by an AC run with the pump off, so the figure below includes the device capacitance on that node.

## Running the bench

You run the bench from the project root with the corner set.

```
build/venv/bin/python benches/cp_block.py --corner tt
```

It sweeps vctrl from 0 V to vdd with the real bias as the pump's reference, once with up on, once with down on and once with both off. The off current over the window comes from a second sweep with no shunt resistors, because the first sweep needs 10 GΩ shunts to converge at ss and -40 °C. It then drives five pumps, each with its bias, from the real detector at five control levels with tap 8 4 ps early and 4 ps late, and takes the null as the phase of zero net charge. Last it presets vctrl from the far rail. The pump's vctrl and the bias input share one node, as in the top level.

## Results

The figures are schematic simulations from `build/venv/bin/python benches/cp_block.py --corner tt` (and `ss`, `ff`) with the circuits as they are now. The middle of the window is the middle 60 % of 0.2 V to vdd - 0.2 V.

| Figure | tt | ss | ff |
|---|---|---|---|
| Middle of the window (V) | 0.260 to 0.440 | 0.253 to 0.412 | 0.267 to 0.468 |
| gm of the bias in the middle of the window (µS) | 54.6 to 76.4 | 43.2 to 60.0 | 70.8 to 98.1 |
| k in the middle of the window | 0.774 to 0.787 | 0.783 to 0.793 | 0.775 to 0.788 |
| Loop capacitance on vctrl (fF) | 400.8 | 461.0 | 340.9 |
| Predicted bandwidth in the middle of the window (MHz) | 16.8 to 23.9 | 11.7 to 16.4 | 25.6 to 36.1 |
| G a cycle at 1.0 GHz | 0.105 to 0.150 | 0.073 to 0.103 | 0.161 to 0.227 |
| G a cycle at 0.75 GHz | 0.141 to 0.200 | 0.098 to 0.138 | 0.214 to 0.302 |
| Pump current over the whole window (µA) | 12.5 to 28.5 | 11.4 to 22.6 | 14.4 to 37.2 |
| Pump current at mid window (µA) | 19.5 | 16.4 | 24.2 |
| Largest up and down mismatch, middle of the window (%) | 0.17 | 0.35 | 0.10 |
| Largest up and down mismatch, whole window (%) | 1.01 | 1.69 | 0.70 |
| Up current with vctrl at 0 V (µA) | 11.5 | 10.2 | 13.6 |
| Down current with vctrl at vdd (µA) | 39.3 | 31.2 | 50.8 |
| Leakage with the pump off (nA) | 0.05 | 1.98 | 0.06 |
| Mid preset level and settling to 5 mV (V, ns) | 0.350, 12.1 | 0.332, 16.4 | 0.367, 8.6 |
| Fast preset level and settling to 5 mV (V, ns) | 0.490, 11.8 | 0.465, 16.0 | 0.514, 8.3 |
| CPU time of the bench (s) | 178 | 174 | 160 |

The predicted bandwidth is the same at both reference ends, because the period cancels. Only G changes with the reference, and it stays inside 0.063 to 0.25 at 1.0 GHz and 0.084 to 0.34 at 0.75 GHz.

The pump null is the phase of tap 8 after tap 0 at which the pump's net charge is zero, with the real detector driving the pump.

| vctrl | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| 0.2 V | -0.11 | -2.83 | +0.43 |
| low edge of the middle | +0.40 | -0.70 | +0.38 |
| vdd/2 | 0.00 | -0.45 | -0.02 |
| high edge of the middle | -0.05 | +0.40 | -0.30 |
| vdd - 0.2 V | +0.90 | +1.98 | +0.15 |

The largest null in the middle of the window is 0.70 ps (ss, low edge). A run with tap 8 2 ps early and late in place of 4 ps gave the same nulls within 0.03 ps at ss and ff, with the earlier ideal trim capacitor. Outside the middle of the window the null at ss reaches 2.8 ps, so the band search must keep the lock point inside it.

## Crossings

The bench also ran once at four crossings of the specification's ranges, with `--corner` set to each name below from the bench's corner table.

| Figure | ss_cold | ff_hot_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| Process, supply, temperature, rfac and cfac | ss, 0.665 V, -40 °C, 1.15 | ff, 0.665 V, 100 °C, 0.85 | ss, 0.665 V, 100 °C, 0.85 | ff, 0.735 V, -40 °C, 1.15 |
| Predicted bandwidth in the middle of the window (MHz) | 10.8 to 17.4 | 24.0 to 32.1 | 18.2 to 26.5 | 15.6 to 21.3 |
| k in the middle of the window | 0.753 to 0.766 | 0.793 to 0.803 | 0.771 to 0.779 | 0.784 to 0.798 |
| Largest up and down mismatch, middle of the window (%) | 0.10 | 0.41 | 0.50 | 0.12 |
| Up current with vctrl at 0 V (µA) | 7.8 | 14.4 | 12.8 | 10.6 |
| Nulls at the low edge, middle and high edge (ps) | not measured | +0.16, +0.44, +0.92 | -1.12, -0.63, +0.16 | +0.60, +0.13, -0.20 |
| Leakage with the pump off (nA) | 0.03 | 2.65 | 2.02 | 0.06 |
| Slowest preset settling to 5 mV (ns) | not run | 8.7 | 9.6 | 15.1 |

The slow and cold crossing sets the lowest bandwidth, 10.8 MHz. Its null deck did not converge to an operating point with the gate-capacitance trim, so the bench stopped there and the null and presets at that crossing are not measured. With the earlier ideal trim capacitor the same crossing gave a largest null of 1.49 ps. The largest measured null at a crossing is 1.12 ps, at ss with low passives.

## Known issues

The prediction takes Kdl from gm of the bias, which assumes that the line delay is inversely proportional to the bias current. The first loop agrees with that assumption. It measured G = 0.27 at typical with a 20 µA pump and 200 fF, which gives Kdl·I/T near 2.9 /V, against gm/I = 2.8 /V of the bias at mid window. The line bench's figure kdl_over_d at typical (1.63 to 1.70 /V, from the earlier 30 kΩ supply leg) is lower. If the line bench's figure held at the lock points, every bandwidth above would be about 0.6 times as large, and the slow corner would fall to about 7 MHz at the low edge. You must check the bandwidth at the lock points with the line bench's Kdl·I/T and with the loop bench before you rely on this table.

Np4 carries about 11 to 13 % more than 18/24 of the input current when its drain is held at 0 V, as in the line bench, because the copy then sees the full supply across it. A bias current taken from i(Vicp) divided by the fin ratio is high by that much.

Every change of a pump switch, source or of the trim Ndntrim moves the null. The note "Pump null with a tracking current" gives the sizes and their effect.
