# fll_vco: 2.5 MHz range locked well above the 10 MHz range

With exactly a quarter of the control units on the 2.5 MHz range, vco_tuning locked that range 60 to 100 mV
above the 10 MHz range at tt, where the same VCTRL gave 12.6 MHz instead of 10 MHz.

The ring takes the charge N C VRING per period, so f = I/(N C VRING). VRING is set by the ring devices and falls
from 0.81 V to 0.65 V when the current drops to a quarter, because the devices run in moderate inversion. A
quarter of the current therefore gives more than a quarter of the frequency.

Five MIM loads of 2.3 um x 2.3 um are switched onto the ring nodes on the 2.5 MHz range, which brings the two
lock points within 3.4 mV at tt. The share of the drop changes with the corner, and the gap is 21 mV at ss and
-40 C and 25 mV at ff and 125 C.
