# Trim: the first code from the capacitance table started the slow runs 3.8% off

In the `.ci/run` of commit 5fac2f7 the first trim run at slow locked at 10.384 MHz, 3.8% above the target, at code
6/35, and so did the first trim run of the supply testbench. Both runs then needed a continuation, and the
accuracy chain at slow took three trim runs and two continuations, 63 minutes in all.

Cause. The first code came from one front-end balance at the nominal code and the capacitance table of design.py,
which was measured at tt. At slow the trim needs about 0.78 of the nominal C0, among the lowest coarse codes, and
there the table misses the drawn bank by several percent (design note "Trim: two runs left 0.6% to 0.8% at the slow
corner"). The loop itself follows the front end closely: the balance at code 6/35, run afterwards on the same
netlist, reads 10.389 MHz against the loop's 10.384 MHz.

Fix. The first code is now searched on the front end alone, with the same search as the loop trim and up to four
balances, each a few seconds of CPU. The first loop run starts from the balance at that code, so it starts near
lock and is as short as the later ones. At slow it chose code 8/44 and the first loop run locked at 9.9925 MHz
(-0.075%), within 3.4e-4 of its start (`signoff sim signoff/clip_fll.toml accuracy_10m --corner slow`, work tree
of this change).
