# Supply sensitivity of the line

## Symptom

The first full line bench at typical gave a supply sensitivity of -0.409 on band 6 at the middle of the window, against the budget of |S| < 0.4. The line delay fell faster than the supply rose.

## Cause

The supply leg of the bias (30 kΩ from the input diode to vss) drew a current that grows about twice as fast as vdd_line, and it carried close to half of the bias current. That more than cancelled the rise of the delay with the larger swing.

## Fix

The supply leg is now 33 kΩ. The supply step on band 6 at typical then gave S = -0.346 and a mid-window delay of 1.036 ns, 3.8 % slower than before.
