# Integrator: a tail from fll_bias left Vbal off the lock point and L uncentred

With its tail from the peaking reference, the OTA balanced where its load units carried a share of a current set by
resistors, while the VCO locks where its control units carry what the ring needs at 40 MHz. The two parted over the
corners (Vbal 0.561 V against a lock point of 0.433 V at slow, 1.018 V against 1.226 V at fast), so the held input
error at the lock point was -0.96 mV and -1.84 mV at slow and +2.13 mV and +2.63 mV at fast on 10 MHz and 2.5 MHz
(`signoff sim signoff/clip_fll.toml integrator_balance --corner tt,slow,fast` at commit 9480124), and -5.06 mV on
2.5 MHz at sf, -40 C and 1.62 V. The tail current rose by 2.2 times from slow to fast while the ring's current
barely moved, so gm over CINT, and with it L, rose from slow to fast: the stability testbench fitted L = 0.15 at
slow and 0.27 at fast on 10 MHz, and no size of CINT could centre both.

Fix. The tail now comes from a replica of one VCO control unit whose gate is VCTRL (XMR), switched off while EN is
low (XMRS), into the existing tail mirror. Each load unit then carries exactly the current of a VCO unit at the same
VSG, so the OTA balances at whatever VCTRL the loop locks, and gm grows where the ring needs more current. fll_bias
now gives only a floor of about 40 nA that keeps the OTA alive with VCTRL near VDD, where the replica turns off.
CINT went from eighteen units to thirteen to bring L near 0.25.

Held input error at the VCO's lock point after the change (same command, work tree of this change with fourteen
CINT units; the error does not depend on CINT):

| corner | lock point 10 MHz | held error 10 MHz | lock point 2.5 MHz | held error 2.5 MHz |
|--------|-------------------|-------------------|--------------------|--------------------|
| tt     | 0.803 V           | +0.055 mV         | 0.800 V            | +0.054 mV          |
| slow   | 0.433 V           | -0.048 mV         | 0.412 V            | -0.196 mV          |
| fast   | 1.226 V           | +0.212 mV         | 1.253 V            | +0.229 mV          |

L fitted by the stability testbench with fourteen CINT units (`signoff sim signoff/clip_fll.toml stability --corner
tt,slow,fast` on the same tree) was 0.240, 0.258 and 0.245 on 10 MHz and 0.220, 0.235 and 0.192 on 2.5 MHz at tt,
slow and fast, with overshoots of 2.5% to 4.0%. With thirteen units the same testbench at slow and fast fitted
0.234 and 0.297 on 10 MHz and 0.269 and 0.274 on 2.5 MHz, with overshoots of 1.9% to 5.1% (`--corner slow,fast`).
The fit moves by about 0.03 from run to run with its early share, so these figures place L in 0.2 to 0.3 with
little margin at fast on 10 MHz.

The OTA slews more slowly downwards from high VCTRL, because the replica then gives little current: at tt
integrator_slew reads 5.5 mV a cycle down against 22.8 mV before, and 47.7 mV up against 22.5 mV. The loop meets
high VCTRL only after an overshoot above lock, which the lock testbench shows.

Start of the loop runs. Every loop run starts near lock from `.ic` with EN low in the operating point, where the
replica is off and the tail carries only the floor. After EN rose, IBIAS charged for about 200 ns, the tail nodes
fell, and the input pairs' gate capacitance pulled the held VIN down by 45 mV before the first sample: the supply
run at slow started 2.3% off and its first segment did not settle within 54 periods (`signoff sim
signoff/clip_fll.toml supply --corner slow` on the work tree of this change). Loop runs now also start IBIAS at its
value for the start VCTRL with EN high, from an operating point of the integrator and fll_bias (clipfll/loop.py).
The same 20-period start at slow then begins 0.55% off and VCTRL moves by 1 mV instead of 9 mV.
