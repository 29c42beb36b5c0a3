# Meter: the scatter of the lock record's second half refused its settled end

In the `.ci/run` of commit 8bde987 the lock testbench gave no figure at tt and fast: the meter refused the record
because its six-period means scattered by 8.1e-4 and 1.4e-3, more than the 5e-4 of a settled loop.

Cause. The meter read the scatter over the second half of the record. A loop run is some 63 periods long and
its second half is settled, but the lock run lasts 11 us from VCTRL at ground, and at tt and fast the loop still
slews through periods 70 to 100 of its 139.

Fix. The scatter is read over the second half of the record, but over its last 32 periods at most (commit
98edee6). On the raw files of that run the lock post-processing then reads 4.19, 4.00 and 4.43 us, as before the
window rule, and every loop run of the `.ci/run` of commits 7c05e71 and 8bde987 reads the same frequency as with
the earlier scatter. tests/test_meter.py has a record with an 80-period slew before its settled end.
