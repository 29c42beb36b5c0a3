# Front end: testbench settings that misread the circuit

At the default reltol of 1e-3 the frontend_phases testbench read 10.9 fC for the charge the active R0 tap takes back from C0 after the discharge, against 13.2 fC at 1e-5, and the implied discharge time moved by 0.37%. The tap recharge and the switch turn-off are fast events on a node that is otherwise quiet, and the loose tolerance lets the integrator step over them. The testbenches now run at reltol 1e-4, which agrees with 1e-5 to 0.05% at under half the CPU.

An .ic on VRS held VR at its guess during the operating point, because XMVRS is on at time zero, and VR then drifted with the divider time constant of 200 ns for the rest of the run, so VR differed by 9 mV between the two ranges. Only VIN has an initial condition now.

The first trim testbench measured C0 with an ac probe and left the off plates and the series node floating. Each operating point then needed gmin stepping (174 iterations), and the plates settled wherever leakage balanced, which moved cmin by 5 fF. The plates are now tied to their discharge level through 1 Gohm, which the 1 MHz probe does not see. The leakage testbench read a current that alternated by 4 nA between time points with trapezoidal integration, and runs with gear.
