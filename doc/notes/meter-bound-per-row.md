# Meter: a bound and a solver for each testbench, and the probes that refused them

Every loop run used to open the meter's window at a 0.01% bias bound with the default solver, whatever the row.
Each testbench now takes its own bound, about a twentieth of its row's limit and never below 0.01%, and the
accuracy, stability, lock and typ testbenches run on KLU (README, section 4.1). A run started 0.6% off then needs
54 periods at 0.05% against 63 at 0.01%, the typ decks shrink from 8 us and 32 us to 6 us and 24 us, and the lock
deck from 11 us to 9.5 us. On the KLU decks of commit 98a3691 (`signoff sim`, extracted core) lock read 4.19, 4.00
and 4.35 us at tt, slow and fast against 4.19, 4.00 and 4.43 us before, and typ 9.952 MHz, 2.5033 MHz and 48.26 uA
against 9.953 MHz, 2.503 MHz and 48.3 uA. The lock windows at 0.025% ended at 8.11, 8.86 and 7.80 us, which sets
the 9.5 us deck.

Failure 1. The clean-clone `.ci/run` of commit 54a9776 (stopped after 71 minutes, since the two failures below had
been read) continued four of its KLU accuracy runs, each at the cost of a whole run. In three of them (the -40 C
runs at tt and fast on 10 MHz and the first 2.5 MHz trim run at slow) the period settled within five periods and
then wandered by 1e-4 to 4e-4 over some twenty periods, with the sign of the nearest probe against that of the
start. The record's scatter, taken about a line over its second half (four six-period means in a 53-period run),
read only 3e-6 to 4e-5, because the line took up the wander, so the small probes counted as clear of the noise and
their changing sign as a drift.

Fix 1. Probes within a quarter of the testbench's bound also count as noise. A tail decaying by 0.99 a period could
hide there and bias the mean by 1.2 times the bound, but the loop's own slow pole decays by less than 0.9. Read
again with this rule, three of the four first runs open at the 18-period floor. The fourth (-40 C at fast) started
0.54% off and rang with a 20% overshoot that changed sign twice within the run, which the rule still refuses, and
its continuation opened at once. tests/test_meter.py holds an overshooting record that opens at the floor at 0.05%
and waits at 0.01%, and a slow tail that is still refused at 0.05%.

Failure 2. The ripple testbench's runs had been sized from the 22 periods that it reads, and at 0.015% they came
to 50 periods, while its clean run is measured with the 32-period window, which needs 51 edges. The ripple
testbench gave no figure at tt. A 22-period window in its place was refused on the same record, because the loop's
wander of 3e-4 stands well above a 0.015% bound over so short a window.

Fix 2. The ripple runs hold a whole 32-period window again (60 periods).
