# Phase generator: the clean stop on EN left the loop's start to the operating point

Design review T2 asks that EN falling let the output cycle finish, stop the counter in cycle 0 with CLK_OUT low,
and only then clamp VCTRL. A phase generator built that way (commits 5c35d3b to 412e652, now withdrawn) kept the
enable synchroniser under EN's clear but took the reset off the counter and the phase flops, since they must run
on after EN falls, and gave its held range to the integrator and the VCO (review T1).

Failure. A simulation's operating point then left those flops anywhere, and the loop runs, which start near lock
from `.ic` 0.2 ns before EN rises, started from whatever the operating point gave:
- In the `.ci/run` of commit 1a1ed9c every trim run at tt came up with the reset phase off, so VRS floated in the
  operating point to 0.633 V against 1.109 V; a 300 ns copy of the deck showed VCTRL kicked from 0.804 V to
  0.827 V by 200 ns, and the runs started about 8% slow and needed more periods than they had (trim_10m and
  accuracy_10m at tt gave no value). lock_range and lock_time at slow also gave no value (settled after 76
  periods of the lock deck's 87).
- Starting VRS at the divider ratio by `.ic` (commit 1f42862) cleared that case in a 1 us copy of the deck, but
  in the `.ci/run` of that commit the first trim run at tt, whose `.ic` differed only in VCTRL's fifth digit, came
  up in another state and VCTRL ran away to 1.56 V within 8 us (7 edges of CLK_OUT); lock at slow again settled
  after 75 periods.
- Its transitions testbench also set two parameters on one `alterparam` line, which ngspice reads only up to the
  first, so the late EN fall ran at the early point.

Cause. No rule that acts on EN alone can both let a running counter finish and give the operating point a known
state, because the operating point cannot tell EN low at power-up from EN just fallen. In silicon the stopped
counter reaches cycle 0 with the reset on within one output period of EN low, but a run that starts 0.2 ns before
EN rises never gets that period.

Fix, not yet made. Keep the immediate clear for the operating point and power-up and add the clean stop beside
it, for example a reset that EN clears only while the counter is already stopped, or start every loop run with EN
low for one output period with the clamp held off, and run the whole CI on it before it lands. The phase generator
stays as it was (immediate clear on EN low, RANGE from the pin), and T1 and T2 stand in signoff/pending.
