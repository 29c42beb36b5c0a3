# Transitions: the late EN fall ran at the early point

The transitions testbench drops EN twice: once just after a rising edge of CLK_OUT, and once late in the high
phase, where a 220 kohm and 250 fF delay the register's request. In its first run (`signoff sim
signoff/clip_fll.toml transitions --corner tt,slow`) both falls came 2.4 ns after the rising edge, at tt and at
slow, so the late point was never tested.

Cause. The deck set the second run's values with `alterparam drop_at=3u drop_ohms=220k`. ngspice's alterparam
takes one parameter a line and leaves the rest of the line unread, so drop_at moved and drop_ohms stayed at
1 ohm; the same held for three of the four RANGE request times on the line before (a small deck with two
parameters on one line, a 250 fF load and 1 ohm against 220 kohm, gave the same 1.05 ns delay in both runs).

Fix. One alterparam a line.
