..
   ----------------------------------------------------------------------------
   design_review.rst    Review findings of the clip-fll plan
   ----------------------------------------------------------------------------

==========================
clip-fll design review
==========================

1. Findings
===========

The plan was checked against the specification by working concrete cases through it at the worst corner. Each
finding below names the case that fails, its severity, the change made, and the testbench or run that shows the
change. Findings R1 to R11 came from the first check of the plan, and C1 to C3 from a second one.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single tapped R0 string leaves its idle 2.5 MHz section to discharge and recharge from C0 every cycle.
       At tt and mid code about 81 fC is lost, VC drops by 72 mV and the loop locks near 11.4 MHz.
     - critical
     - Two separate R0 legs joined at VC, each with its own discharge switch. R0 is drawn narrow, and every
       capacitance on VC is counted in the trim range and the reset window.
     - typ rows at the nominal code, frontend_phases (capacitance on VC, reset settling error)
   * - R2
     - With the inputs shorted outside the integrate phase, the finite gain of a plain 5T OTA leaves an input
       error of (VCTRL - Vbal)/(0.375 A), which gives 0.2 to 0.6 %/V of supply sensitivity.
     - major
     - VIN is held on CHOLD so the OTA integrates all cycle. The ring runs from the starved node behind a level
       shifter, and the OTA load is a replica of the VCO control device. A is at least 40 dB at 125 C.
     - supply row, integrator_gain and integrator_balance (A, VCTRL - Vbal)
   * - R3
     - Lock time and loop gain were budgeted with the whole cycle as integrate phase. With guards the average
       slew was 0.14 V/us and lock at the slow corner took 16 to 20 us.
     - major
     - Integration over the whole cycle, tail over gm of 0.2 V, and a lock budget of 10 us.
     - lock row, stability rows on both ranges
   * - R4
     - A 32-period mean taken from an initial condition averages the loop's own settling. A 5 mV start error
       reads as 0.12% to 0.25%.
     - major
     - The meter waits until the period moves less than 0.01% over eight periods, and refuses a window that
       never settles.
     - meter tests with a settling waveform, trim and accuracy rows
   * - R5
     - The ripple mean over 32 periods covers 3.2 ripple periods, so the result moves by up to 0.3% with the
       start of the window.
     - major
     - Clean and rippled runs are averaged over 40 periods (four ripple periods) at two ripple phases, and the
       worse is reported.
     - ripple row
   * - R6
     - The discharge switch Ron alone takes half of the supply sensitivity budget, because Ron scales as
       1/(VDD - Vt).
     - major
     - An always-on replica NMOS under R2, with Ron_rep/R2 = 1.39 Ron/R0, cancels the switch through the
       logarithm. The 2.5 MHz switch keeps the same Ron/R0, so one replica serves both legs.
     - supply row
   * - R7
     - Leakage onto VC at ff and 125 C was not budgeted. A wide reset PMOS and discharge NMOS leave 10 to 40 nA,
       which is up to 1.3% on the 2.5 MHz range.
     - major
     - A leakage line in the error budget, and switches sized for leakage as well as Ron.
     - frontend_leakage at the fast corner, accuracy_2m5 at the fast corner
   * - R8
     - The CPU budget did not close. Lock runs near 100 s and about 250 loop runs put CI at 20 to 32 minutes.
     - major
     - The trim search uses at most three loop runs, runs save only the measured nodes, and the CPU time of
       every testbench is recorded.
     - CPU table in the README, CI time
   * - R9
     - The fine bank could not meet both its step and its span, and its series node was driven below VSS during
       the discharge.
     - major
     - Fine step at most 0.08% of C0, span at least 1.5 coarse steps, series node reset to VDD with VC.
     - frontend_trim (fine step and overlap over all codes), trim row
   * - R10
     - The error budget omitted the corner supply against the 1.8 V trim and used a tap chosen at the nominal
       resistor corner, which summed to 1.015%.
     - minor
     - The tap is balanced over the resistor corners and the corner supply has its own budget line.
     - accuracy rows at every corner
   * - R11
     - Adding the noise of every resistor by hand would count res_high_po twice, because only the behavioural
       res_xhigh_po body is silent in .noise.
     - minor
     - Only the res_xhigh_po bodies get hand-added noise.
     - jitter testbench (not built yet, listed in signoff/pending)
   * - C1
     - C0 stores VDD at the end of reset while VR follows VDD all the time. At 2.5 MHz five resets span two
       ripple periods, so the mean stored VDD is off by up to 10 mV and a part trimmed 0.6% off is pulled by
       about 0.6%. At 10 MHz the resets fall evenly and the error cancels.
     - major
     - VR is sampled onto its own hold capacitor (VRS) at the same instant that reset ends, and the OTA compares
       VIN with VRS. The supply_ripple row is specified on the 10 MHz range, so the 2.5 MHz case is an own
       testbench.
     - ripple row, ripple_2m5 case in signoff/pending until it runs
   * - C2
     - After every enable, CLK_OUT runs at up to five times 10 MHz for about 1 us while VCTRL slews, and no port
       says when the clock is valid.
     - major
     - Not built yet. CLK_OUT must be held low after EN rises and released without a short pulse once a cycle
       count that covers lock at every corner has passed, within 15 us.
     - logic bench (not built yet, listed in signoff/pending)
   * - C3
     - RANGE quartered the OTA tail but not its device widths, so the load left replica density, Vbal moved by
       about 0.2 V and L nearly doubled on the 2.5 MHz range.
     - major
     - RANGE also divides the widths of the input pair and of the mirror load by four.
     - integrator_gain and integrator_balance on both ranges, stability_2m5
