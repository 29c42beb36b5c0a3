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

A second look did not reproduce the doubling. With `rusage all` after the tran of 1.5 us decks written by
`clipfll.loop.deck` at tt, 10 MHz, code 26/32 and VCTRL 0.8033, started near lock on this machine while other runs
shared it, the netlist of commit 4c9b1f4 took 9,306 timepoints and 37,136 Newton iterations and the present netlist
with the extracted front end 9,595 and 37,953, at 48 s to 55 s and 49 s to 61 s of CPU per simulated microsecond
(repeats of one deck spread by 10% to 15%). So a period near lock costs about 5.3 s against 4.8 s. The extracted
front end (1,041 capacitors and 316 MIM devices) costs about 10% more per iteration. The phase generator's new
cells, the doubled CINT, the enable clamp and the CLK_OUT load each change the counts by less than 3%. About 60%
of the steps sit at the 0.25 ns cap, which sets the floor. The TC-restored res_xhigh_po copy that the temperature
testbenches use adds about 24% per iteration. The schematic front end, having lost its wire loads, runs near
12.3 MHz at the nominal code, so it packs more periods into a microsecond.

ngspice's KLU solver took 22% to 25% off at the same steps and iterations, but three pairs of 5.6 us runs from
nearby starts read +20 to +227 ppm against the default solver (mean +123 ppm), and the KLU runs spread by 174 ppm
against 40 ppm. The decks keep the default solver.
