# Loop: with the mismatch samples and accuracy_2m5, CI ran past 120 minutes

The `.ci/run` of commit 8bde987 ran every row, with accuracy_2m5 and the five mismatch samples and no switch. After
84 minutes its other jobs had used about 37,000 s of CPU on the eight cores, and the samples only then started,
because signoff runs eight jobs at once and starts the samples after every other job. Each sample is a chain of
one balance search, one or two trim runs and two temperature runs, some 25 minutes beside the others, so the run
could not end within 120 minutes.

Cause. The shorter runs cut a run from 72 to 83 periods to 63 and the trim to one or two runs, but the ripple
testbench now takes five runs a corner (7,100 s), and a 2.5 MHz chain still costs 2,200 s to 3,100 s.

Fix, not yet made. accuracy_2m5 and the samples stay under `make corners` (CLIPFLL_FULL=1), and their rows stay in
signoff/pending. The next levers are a centred loop gain, which halves the settling of every run, and a ripple
testbench that shares its clean run with the stability testbench.
