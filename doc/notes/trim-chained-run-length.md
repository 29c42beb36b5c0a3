# Trim: the second loop run is too short at the passive corners

At the slow and fast corners the nominal code locks 20% to 27% away from 10 MHz, so the trim search's second run
starts with a large step of C0. The second run is a chained run of 58 output periods that starts from the first
run's final VCTRL. After such a step the loop needed 28 periods before the mean of eight periods stopped moving,
which left 29 or 30 of the 32 window periods, and the meter refused the run. Every command testbench that trims
at those corners (accuracy_10m, accuracy_2m5, supply and the trim row) then gave no figure there.

At the typical corner the step is small, the loop settles within 20 periods, and the same runs measure.

The fix is not made yet. A chained run must hold the fresh run's length whenever the predicted code moves C0 by
more than a few percent, or the search must start from a code predicted for the corner.

Until the run lengths follow the step, the command testbenches stop before their first loop run in the cases that
cannot give a figure: accuracy_10m at the slow and fast corners, accuracy_2m5 everywhere and supply everywhere.
Each such run exits with that reason, and the rows stand in signoff/pending. The supply testbench shares the
fault, because its 1.62 V run after the 1.8 V trim needed 33 periods to settle at the typical corner.
