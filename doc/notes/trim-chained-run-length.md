# Trim: the second loop run is too short at the passive corners

At the slow and fast corners the nominal code locks 20% to 27% away from 10 MHz, so the trim search's second run
starts with a large step of C0. The second run is a chained run of 58 output periods that starts from the first
run's final VCTRL. After such a step the loop needed 28 periods before the mean of eight periods stopped moving,
which left 29 or 30 of the 32 window periods, and the meter refused the run. Every command testbench that trims
at those corners (accuracy_10m, accuracy_2m5, supply and the trim row) then gave no figure there.

At the typical corner the step is small, the loop settles within 20 periods, and the same runs measure.

Every loop run now starts from a predicted state and its length follows the predicted start error. The trim
search takes its first code from the front end's own balance at 27 C and 1.8 V (clipfll/frontend.py), so it lands
within about 1% and needs two loop runs. Each run starts with VCTRL at the VCO block's own VCTRL for the expected
frequency at the run's supply and temperature (clipfll/vco.py, a few seconds of CPU), plus the offset of the
locked loop against the VCO block learnt from the run before. The run holds the periods that an error of that
size needs to decay at about 0.78 per period, the meter's two settling spans and its window. A run that still ends
before its window is continued once from its final VCTRL, and a second shortfall fails the testbench with its
reason. The stop before the first loop run is gone.
