# Loop: the replica OTA tail with the late enable failed its first whole CI

Commits 4aeabd1 to a274249 made three changes together. The OTA tail came from a replica of one VCO control unit
on VCTRL, so the OTA balanced at the lock point at every corner, with CINT cut from eighteen units to thirteen to
put L near 0.25. Loop runs started IBIAS from an operating point. The phase generator gave its held range to the
integrator and the VCO and stopped cleanly on EN, with a late enable (fll_enable_delay) that alone clears the flops
and clamps VCTRL. Block and loop runs of the single changes had passed. The integrator_balance figures are
schematic; every loop figure here, in this table and from the CI run below, is on the extracted core (the front end
from its extracted layout, the other blocks from their schematics).

| testbench (signoff sim, work tree of the change)        | before (commit 9480124)            | with the change                    |
|---------------------------------------------------------|------------------------------------|------------------------------------|
| integrator_balance, held error at the VCO's lock point  | -1.84 mV (slow, 2.5 MHz), +2.63 mV (fast) | within 0.86 mV at every crossing, sf_cold included |
| stability, fitted L (tt with fourteen CINT units, slow and fast with thirteen) | 0.17 / 0.15 / 0.27 on 10 MHz       | 0.24 / 0.23 / 0.30 on 10 MHz, 0.22 / 0.27 / 0.27 on 2.5 MHz |
| lock, time from EN (tt, slow, fast)                     | 4.19 / 4.00 / 4.43 us              | 3.15 / 3.29 / 3.70 us              |
| supply, slow                                            | 1.371 %/V                          | 0.839 %/V                          |
| ripple, worst alignment (slow, fast)                    | 0.526% / 0.338%                    | 0.359% / 0.117%                    |

The late enable had passed typ, lock and trim at tt and lock at slow on its own, and its transitions testbench at
tt and slow, but had not run with the replica tail.

Failure. The `.ci/run` of commit a274249 on a clean clone with an empty HOME ended SIGNOFF FAIL for clip_fll after
87 minutes:
- The stability testbench at fast gave no value. Its 2.5 MHz run locked flat at 2.407 MHz with VCTRL at 1.265 V
  before the step, and after the coarse step VCTRL swung from 0.82 V to 1.42 V with the output between 2.31 MHz and
  3.18 MHz. Above the lock point the replica leaves the OTA little tail, so it slews down slowly (5.5 mV a cycle at
  tt against 22.8 mV before), and a large step at fast turns into a slew-limited swing.
- The supply testbench at slow gave no value: its 1.62 V segment of 62 periods held no settled window, as in the
  first runs of the replica tail, where the period shifted by about 8e-4 some 30 periods into the run.
- `make findings` failed, because benches/vco_tuning.sp still instantiated the phase generator with its old ports.

The other rows read: trim_10m 0.015%, accuracy_10m 0.049% (tt), 0.375% (slow) and 0.420% (fast), lock 3.15, 3.29 and
3.70 us, typ 9.953 MHz and 2.504 MHz at 48.7 uA, supply 0.452 %/V (tt) and 0.602 %/V (fast), ripple 0.360% (tt),
0.359% (slow) and 0.118% (fast), and fitted L of 0.298, 0.239 and 0.289 on 10 MHz and 0.251 and 0.244 on 2.5 MHz
at tt and slow.

Fix, not yet made. The product stays as at commit 9480124, and the three changes stay in the history for the next
attempt, one at a time with a whole CI each: the late enable first, with the vco_tuning testbench on its ports;
then the replica tail with a minimum tail that keeps the down-slew near its former rate above the lock point, with
the 2.5 MHz stability run at fast and the supply run at slow as its first checks.

Two smaller failures came on the way, each with its own note in those commits. Runs planned at a decay of 0.8
(54 periods) left the meter no window in the ripple's clean run at slow, where the locked period wanders by up to
4e-4 over some 20 periods, so the plan went back to 0.88 (design note "Loop: 54-period runs left the meter no window
at -40 C"). With the replica off while EN is low, every near-lock run first charged the tail for about 200 ns and
pulled the held VIN down by 45 mV through the input pairs, so the runs started 2.3% off until IBIAS was started from
an operating point.
