# Front end: the divider dominates transient CPU

The first frontend_phases run took 28 s of CPU for one 500 ns run on the 10 MHz range. Replacing the 118 res_xhigh_po segments by plain resistors in a copy cut the transient from 27.7 s to 3.4 s, so the divider alone was 87% of the time.

The kit writes the res_xhigh_po body as a resistance that depends on node voltages, and ngspice evaluates it as a behavioural element with derivatives at every iteration. The 118 segments are needed to keep one tap step under 5 ppm/K.

The testbenches now run three output periods with a maximum step of Tv/25 and extrapolate VIN to its settled value, which keeps frontend_phases at about 15 s for both ranges. Loop runs will pay the same cost per time point.

In the whole loop the 118 segments still cost about 24 s of CPU per simulated microsecond. Away from the tap, runs
of 31 and 23 segments are now each drawn as one resistor of the same value, which leaves 14 res_xhigh_po bodies
and moves VR by 12 uV. The ten joints around VR stay open as taps. Fewer heads in the long resistors change the
string's TC slightly, so the tap must be balanced again once the temperature rows run.
