# Loop: the start left VRS at 0.63 V and kicked VCTRL by 24 mV

The `.ci/run` of commit 1a1ed9c failed trim_10m and accuracy_10m at tt and lock_range and lock_time at slow: each
run's window opened too late ("settled after 46 periods, which leaves 22 of the 32 window periods"). Every trim
run at tt started about 8% slow and decayed by about 0.8 a period, and its continuation, started from the locked
VCTRL of 0.803 V, did the same.

Cause. The phase generator's flops below the enable synchroniser have no reset since the clean stop on EN, so the
operating point of a run leaves them anywhere. In the trim run at tt it came up with the reset phase off, so VRS,
the held reference sample, floated in the operating point and settled at 0.633 V against 1.109 V. The first cycles
then integrated that error: a 300 ns copy of the deck, saving VRS and the phases, showed VCTRL rising from
0.804 V to 0.827 V by 200 ns, while VRS was refreshed in the first reset at about 70 ns. The old phase generator
held the reset while EN was low, which set VRS to VR in every operating point.

Fix. Every loop deck starts VRS at the divider ratio beside VIN (`.ic v(xdut.vrs)`). The same 1 us copy of the deck
then held VCTRL within 1.4 mV of its start and its periods within 0.3% of the locked period from the first one.
