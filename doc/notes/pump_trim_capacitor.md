# Pump trim capacitor and the passive spread

## Symptom

With the null trimmed by an ideal 0.43 fF capacitor on the down switch node (Cdntrim, written as `{0.43f*cfac}`), the pump bench gave nulls of at most 0.73 ps in the middle 60 % of the window at tt, ss and ff. At the crossing of slow devices with low passives (`build/venv/bin/python benches/cp_block.py --corner ss_low_passives`) the null reached -1.96 ps at the low edge of the middle and -1.48 ps at mid window.

## Cause

The trim balances the charge that the up switch node dumps into vctrl, and that charge is set by device capacitance, which follows the process and not cfac. An ideal capacitor follows cfac, so at ss with cfac at 0.85 it lost 0.065 fF against the ss corner's 0.49 fF. The null moves by about 1 ps for each 0.1 fF at the low edge, so that alone shifted it by more than 1 ps.

## Fix

The trim is now the gate of an lvt NMOS (Ndntrim, 19 fins, 20 nm) on the down switch node, with its source, drain and body on vss. It tracks the device capacitance of the up node across process and is not scaled by cfac. One fin moves the null by about 0.2 ps at the low edge at tt. With it the largest null at ss with low passives fell to 1.12 ps, and the three corners stayed below 0.7 ps.
