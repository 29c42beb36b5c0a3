# Loop: numerical jitter of the discharge width

With the step capped but reltol left at 1e-3, the locked period still moved by 0.3% from one output period to
the next, and its mean over 12 periods differed by 0.65% between a 0.25 ns and a 0.1 ns step cap. The held
sample VIN - VRS jumped by about 5 mV per cycle, which is 0.2 ns of discharge time.

The discharge width is the time reference. VC falls at about 25 mV/ns when the discharge switch opens, so an
error of one step in the turn-off moment reads directly as period error. At reltol = 4e-4 the wander was still
0.3%, at 2e-4 it fell to about 0.05% with a 50 s/us CPU cost, and at 1e-4 to 0.04% at 65 s/us.

The loop decks run at reltol = 2e-4. The meter's settling test compares the mean of the last eight periods with
the mean of the eight before, because single periods carry this ripple.
