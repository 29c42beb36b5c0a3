# integrator_slew found no fall at the slow corner

At the slow corner the 100 mV step reverses at 10 us on the 10 MHz range (36 us on 2.5 MHz) before VCTRL has reached 0.9 V, because the partly steered tail slews at about 8 mV per 100 ns there. The fall was timed from 0.9 V to 0.6 V, so the measure found nothing and signoff voided the run.

The fall is now timed over 0.3 V starting 50 mV below the level at the reversal, so it is found at every corner and crossing. The rise is still timed from 0.4 V to 0.7 V.
