# Loop: 54-period runs left the meter no window at -40 C

With L between 0.2 and 0.3 (design note "Integrator: a tail from fll_bias left Vbal off the lock point and L
uncentred") the loop's slower pole decays by at most 0.72 a period, so runs were planned at a decay of 0.8, which
leaves the meter's three six-period probes as the limit: 54 periods from a start 0.6% off, against 63 at 0.88.

Failure. The ripple testbench at slow (`signoff sim signoff/clip_fll.toml ripple --corner slow` on the work tree of
the replica tail, ss, -40 C, 1.62 V) stopped: "no 32-period window in the 53 periods has a tail bias below 1e-04".
Its clean run had settled from a start 0.53% off within six periods, and then wandered by up to +-4e-4 with a cycle
of about 20 periods. With 54 periods only five window starts remain after the probes, and at each of them the
probes stood clear of twice the record's scatter without falling towards the window. The same testbench at fast
read its clean run and all four alignments (0.117% at worst).

Fix. Runs stay planned at a decay of 0.88 a period (63 periods near lock), which leaves some 14 window starts,
as in the `.ci/run` that passed before. The shorter runs wait for a meter that can read a settled record under
that wander. The ripple's clean run now also holds a whole 32-period window after the probes, which the 22 periods
of two ripple periods did not ensure once runs were shorter.
