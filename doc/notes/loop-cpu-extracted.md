# Loop: a run costs twice the planned CPU, and CI could not hold every sample

The first whole `.ci/run` on the extracted front end was stopped after 52 minutes, when only typ, lock, trim and
accuracy_10m at the fast corner had ended. One 1.5 us loop deck at tt took 130 s of CPU with the extracted front
end, 104 s with its present schematic and 105 s with the first loop's front end schematic in its place, against
69 s (46 s per simulated microsecond) when the plan's CPU budget was measured on the first loop. Removing every coupling capacitor of the extracted
netlist did not make the run cheaper (142 s), and keeping only those above 1 fF saved 15%. The cause of the rise
since the first loop is not found yet.

At about 8.7 s of CPU per output period the rows need about 70,000 s of CPU, more than CI's 120 minutes on eight
cores. The accuracy and supply testbenches now trim their part in at most two loop runs (the trim row keeps three),
the accuracy testbench no longer runs the front end's drift on the side, and the five mismatch samples and the
2.5 MHz accuracy runs (about 25 minutes a loop run under a full CI load) run only under `make corners`. In CI they
exit with that reason, and accuracy_10m_mismatch and accuracy_2m5 stand in signoff/pending.
The next step is to find what raised the cost of a period outside the front end, starting with the phase
generator's new cells, the doubled CINT and the timestep statistics of a run (`rusage all`).
