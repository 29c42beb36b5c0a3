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
change. Findings R1 to R11 came from the first check of the plan, and C1 to C3 from a second one. S1 to S8
came from a check of the first loop as built, with its netlists, its lock waveform, its block testbench figures
and its measured CPU time. T1 to T7 came from a check of the loop on the extracted front end, with a clean-clone
CI run measured and loop runs at tt, slow and the fs and sf device corners. U1 to U4 came from a check of the CI
run with every row, its CPU sampled by testbench.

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
     - Revised by S6. CLK_OUT is not held off, because a hold-off counter would add about 40% to the
       transistors of every loop run. The datasheet gives the lock time and the start-up frequency of both
       ranges, and a READY output comes with the power-down mode.
     - lock row on the 10 MHz range, the model's 2.5 MHz lock record and the datasheet (neither built yet)
   * - C3
     - RANGE quartered the OTA tail but not its device widths, so the load left replica density, Vbal moved by
       about 0.2 V and L nearly doubled on the 2.5 MHz range.
     - major
     - RANGE also divides the widths of the input pair and of the mirror load by four.
     - integrator_gain and integrator_balance on both ranges, stability_2m5
   * - S1
     - A 10 MHz loop run costs 46 s of CPU per simulated microsecond (4.6 s per output period) and a 2.5 MHz
       run 8.8 s per period. With a trim at every temperature, fresh trims that start 20% to 27% off at the
       passive corners and 83-period runs, the rows need about 41,000 s of CPU (86 minutes on eight cores)
       before any fault reruns, and the accuracy_2m5 chain at slow or fast meets its 60-minute bench limit.
     - critical
     - The accuracy rows carry no temperature list and trim once per corner. The trim search takes its first
       code from a front-end block run, chained runs start from a predicted state, bench limits follow the
       measured chain and faults are aimed at short rows. CI must end within 80 minutes, measured on a clean
       clone, and the 30-minute aim stays recorded as out of reach.
     - CI time, CPU table in the README
   * - S2
     - After the 26% code step at slow and fast the loop took 27 to 33 periods to settle, which left less than
       the 32-period window, so every testbench that trims there stopped before its window. The start value of
       VCTRL also ignored that CINT and the VCO control device return to VDD. Going from the 1.8 V trim to
       1.62 V leaves the source-gate voltage 180 mV short, which is 0.72 in ln f at 4 /V.
     - major
     - Every loop run starts with VCTRL where the VCO block alone runs at the expected frequency at the run's
       own supply and temperature, plus the offset of the locked loop against the VCO block learnt from the
       run before, so the change of VDD and the code step are both in the prediction. The trim search takes
       its first code from the front end's own balance. A run's length follows its predicted start error, and
       a run that still ends short is continued once from its final state.
     - accuracy and supply rows with figures at slow and fast
   * - S3
     - At tt the trimmed loop reads -0.37% at -40 C and +0.38% at 125 C. The linear residual of about
       +45 ppm/K is about eleven tap joints, so the TC tap was not rebalanced after the long runs of the
       divider were merged.
     - major
     - A sweep on the extracted front end with the TC restored, over the three corners, finds joint 51 with
       R0 legs of 6 and 24 units of 7.86 um best, at 0.16% with the rest of the loop, and the tap is there now.
       VR moves to 0.62 of VDD; the sample switches, the OTA and L were checked again at every corner (second
       table of section 2), and the OTA's input pair is now svt. The trimmed loop reads -0.21% at -40 C and
       +0.02% at 125 C at tt, and 0.27% at worst at slow (.ci/run of commit 1631f2d). The accuracy testbench
       prints the front end's drift with the flat TC beside the restored one, and an estimate of the loop's
       error with the flat device.
     - accuracy_10m and accuracy_2m5 at every corner, frontend_drift_10m
   * - S4
     - VIN holds each sample through the next cycle, so a correction acts partly before and partly after the
       next discharge, and the error follows e(n+1) = (1 - aL) e(n) - (1 - a) L e(n-1). With a = 0 the poles
       are complex for L above 0.25, L = 0.42 overshoots by about 14% and L = 1 oscillates, so the planned
       range of 0.2 to 1.0 was wrong. The stability row at tt read 55.9%, because a 4 LSB step (0.36% of the
       period) was read against about 0.05% of ripple after a glitch from trim plates switched while charged.
     - major
     - L is chosen from the second-order loop with the real sample timing, 0.15 to 0.3 at every corner and
       range. CINT of 18 units gives L of 0.214 and 0.218 (tt), 0.175 and 0.178 (slow) and 0.258 and 0.264
       (fast) on the 10 MHz and 2.5 MHz ranges in integrator_gain. The code steps at a moment that does not
       disturb the charged plates, the step is at least twenty times the ripple, and L is printed beside the
       overshoot.
     - loop_stability_10m and loop_stability_2m5 at every corner
   * - S5
     - At the nominal code the front end balances at 7.95 MHz (slow) and 12.69 MHz (fast) in
       frontend_phases. Linear interpolation of VIN - VRS from a clock pair near 10 MHz reads zero drift as
       -0.05% and +0.14%, passes a 1.20% fault as 1.00% and fails a sound 0.80% as 1.12%. Kit inverters in
       place of the phase generator's output cells add an edge drift of their own.
     - major
     - A secant search finds the balance period of each temperature to 0.01%, with the phases driven through
       sky130_fd_sc_hd__buf_2 as in the phase generator.
     - frontend_drift_10m
   * - S6
     - The OTA tail is a quarter on the 2.5 MHz range, so lock takes about four times the 10 MHz figure (8 to
       9 us). Until then CLK_OUT runs fast, starting from a quarter of the VCO's top frequency, and no port tells
       the user when it is valid. vco_tuning puts that start at 36.5 MHz (tt) and 48.9 MHz (fast) on the 10 MHz
       range, and at 12.1 MHz and 17.9 MHz on the 2.5 MHz range, which is up to seven times the set frequency.
     - major
     - No hold-off, which revises C2. The model measures lock on the 2.5 MHz range, the datasheet gives the
       lock time and start-up frequency of both ranges, and a READY output comes with the power-down mode.
     - the model's 2.5 MHz lock record and the datasheet (neither built yet)
   * - S7
     - Channel and overlap charge of the reset PMOS leave VC about 5 mV above VDD, which is 4.8 fC on C0 at tt,
       3.8 fC at slow and 5.9 fC at fast in frontend_phases against 1 fC. The charge grows less than in
       proportion to VDD, so it adds to the supply sensitivity.
     - minor
     - Open. With ideal reset switches the front end's own balance slope falls from 0.353 to 0.262 %/V between
       1.62 V and 1.8 V at tt (design note "Loop: where the supply sensitivity comes from"), so the residue
       matters, but the discharge width error at slow is the larger term. A dummy switch or a two-step reset is
       the next step.
     - frontend_phases (q_reset), supply_sensitivity row
   * - S8
     - The planted faults were scheduled after the parts they test, so each part would first land with no
       fault aimed at it.
     - minor
     - Each fault lands with its part: the layout fault with the drawn front end, the model fault with the
       model, and the logic fault with the logic bench.
     - faults land with their parts
   * - T1
     - RANGE reaches the OTA slices, the VCO's control units and its ring loads from the pin, while the
       discharge leg takes it at the start of cycle 0. At tt a toggle while locked gave one 351 ns period and
       -2.3% for 4 us going down, and +1.4% and 0.9 us going up.
     - moderate
     - Open. A phase generator that gives its held range to the integrator and the VCO was built with T2 and
       withdrawn with it (design note "Phase generator: the clean stop on EN left the loop's start to the
       operating point").
     - signoff/pending (phase_gen_clean_stop)
   * - T2
     - EN low clears the counter at once, so CLK_OUT can fall two gate delays after it rose, a runt pulse into
       the converter's logic, and the enable clamp then speeds up the ring.
     - major
     - Open. The clean stop took the reset off the phase flops, and the loop runs then started from whatever
       state the operating point gave them: VRS at 0.63 V in one run and VCTRL running away in another (same
       design note). The phase generator stays as it was until a version that keeps a known start state passes
       the whole CI.
     - signoff/pending (phase_gen_clean_stop)
   * - T3
     - Ripple and stability ran at the nominal code, which balances at 7.94 MHz at slow and 12.59 MHz at
       fast, and the two ripple phases were five output periods apart, the same alignment with the sign
       flipped.
     - bench
     - Supply, ripple and stability run at the trim's first code. The ripple testbench reads four alignments a
       quarter output period apart, each over two whole ripple periods by time, and reports the worst.
     - supply_ripple, loop_stability_10m and loop_stability_2m5 rows
   * - T4
     - At slow the trimmed loop locks with VCTRL near 0.42 V, where the OTA's held input error rises steeply
       (2.4 mV at 0.40 V, about 0.5%). The fs and sf device corners had never been run.
     - moderate
     - fs and sf at -40 C and 1.62 V join the crossings, with the held input error at the lock point of a
       part trimmed to 10 MHz on both ranges. At sf it reads 1.16 mV on 10 MHz and 5.06 mV on 2.5 MHz, and
       at slow 1.81 mV on 2.5 MHz, past 1 mV, so the lock point must rise (wider VCO control and replica
       units); that change is not made yet and stands in signoff/pending (design note "Integrator: the held
       input error passes 1 mV at sf, and at slow on 2.5 MHz").
     - integrator_balance testbench through tools/crossings.py, supply_sensitivity row at slow
   * - T5
     - The fixed TC tap rests on the kit card's tc1 of res_xhigh_po, a fit that may be 12% off, about 0.5% of
       period at 125 C.
     - risk
     - frontend_drift prints the drift with tc1 at 0.85 and 1.15 of the card beside the nominal figure. The
       open taps stay reachable by a metal-only change.
     - frontend_drift testbench (figures with no row)
   * - T6
     - accuracy_2m5 and the mismatch samples ran only where a switch in the product code was set, and CI still
       took 88 minutes. The loop gain of 0.15 to 0.22 left a slow pole near 0.8 a period, and the meter waited
       for two eight-period means to agree to 0.01%.
     - major
     - The meter opens its window from a bound on the tail's bias that counts the loop's wander as noise, the
       trim's first code is searched on the front end so that every run starts near lock, and the supply
       testbench is one stepped run. The switch is removed (U2). L is not centred (design note "Loop: shorter
       runs at L near 0.25 failed at slow").
     - tests/test_meter.py; signoff/pending (loop_cpu_budget, loop_gain_centred, ripple_one_run)
   * - T7
     - The fine span is 0.90 of the coarse step from 31 to 32 and the largest fine step is 0.109% of C0, both
       from the bottom-plate parasitics of the switched nodes.
     - minor
     - Open. Moving the switched node to the plate with the smaller parasitic is a layout change still to be
       made (doc/frontend_layout.md), and the trim still stops after two or three loop runs.
     - frontend_trim testbench, trim_10m row
   * - U1
     - The ripple shift is one-signed (-0.156% to -0.526% over four alignments at slow), so some block
       rectifies the supply edges.
     - major
     - Open. The decomposition block by block at slow's worst alignment waits until every part of the
       specification is built.
     - supply_ripple row; signoff/pending
   * - U2
     - The cost of the runs decided which rows CI could sign off. Every run read its row to 0.01% with the
       default solver, and the ripple, supply and lock testbenches ran past their share of the CPU.
     - major
     - Each testbench reads its row to about a twentieth of its limit (never finer than 0.01%), and the
       accuracy, stability, lock and typ testbenches run on KLU, one bound and one solver for each chain.
       Probes within a quarter of the bound count as noise. The lock and typ decks are shorter. accuracy_2m5
       and the mismatch samples run in every CI, with no switch (design note "Meter: a bound and a solver for
       each testbench, and the probes that refused them").
     - CI time and the CPU of each testbench, printed by .ci/run and given in the README
   * - U3
     - With the OTA's tail from a replica of the VCO's control unit, the OTA has almost no tail above the lock
       point, and a coarse step at fast on 2.5 MHz became a slew-limited swing.
     - major
     - Open. A minimum tail beside the replica, keeping the held error at the lock point within 1 mV.
     - loop_stability rows, crossings, supply_sensitivity; signoff/pending integrator_held_error
   * - U4
     - A stop that acts on EN alone leaves the phase flops to the operating point at power-up and in a
       simulation.
     - moderate
     - Open. A late enable that alone clears the flops and clamps VCTRL, with EN only stopping the counter.
     - transitions testbench at tt and slow; signoff/pending phase_gen_clean_stop

2. Block testbench figures
==========================

The findings testbenches were run at the three sign-off corners with
``signoff sim signoff/clip_fll.toml BENCH --corner CORNER``, as ``make findings`` runs them, on the circuits of
commit 87fcd6b and the phase generator synthesised from the RTL of this change. Every figure is from the
schematic, with the front end's estimated wire loads. The table gives the figures that bear on the findings, each
with its budget from the plan. Where a testbench reports both ranges, the 10 MHz figure comes first.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 12 12 12

   * - Figure
     - Testbench
     - Budget
     - tt
     - slow
     - fast
   * - Loop gain L per cycle
     - integrator_gain
     - 0.15 to 0.3
     - 0.214, 0.218
     - 0.175, 0.178
     - 0.258, 0.264
   * - OTA gain A
     - integrator_gain
     - at least 40 dB at 125 C
     - 42.7 dB
     - 42.4 dB
     - 41.3 dB
   * - OTA tail over gm
     - integrator_gain
     - 0.2 V (target)
     - 0.203 V
     - 0.150 V
     - 0.287 V
   * - Balance point Vbal
     - integrator_gain
     -
     - 0.802 V
     - 0.564 V
     - 1.022 V
   * - VCTRL at the VCO's lock point
     - vco_tuning
     -
     - 0.802 V
     - 0.433 V
     - 1.226 V
   * - VCTRL - Vbal at the VCO's lock point
     - vco_tuning, integrator_gain
     - at most 30 mV
     - +0.2 mV
     - -131 mV (not met)
     - +204 mV (not met)
   * - VCTRL - Vbal with the replica current
     - integrator_balance
     - at most 30 mV
     - 0.09 mV
     - 0.20 mV
     - 0.56 mV
   * - Slew of VCTRL per 10 MHz cycle
     - integrator_slew
     - at least 40 mV
     - 22.3 mV (not met)
     - 13.7 mV (not met)
     - 36.6 mV (not met)
   * - Slew of VCTRL per 2.5 MHz cycle
     - integrator_slew
     - at least 40 mV
     - 22.7 mV (not met)
     - 13.9 mV (not met)
     - 37.7 mV (not met)
   * - k_VCO
     - vco_tuning
     - at most 8 /V
     - 3.13, 3.40 /V
     - 3.38, 3.60 /V
     - 2.65, 3.13 /V
   * - VCO at VCTRL = VSS
     - vco_tuning
     - below the toggle limit
     - 146.2, 48.3 MHz
     - 92.3, 26.9 MHz
     - 195.6, 71.7 MHz
   * - Phase generator on a driven clock, highest pass and lowest failure
     - vco_tuning
     - above the VCO at VCTRL = VSS
     - 585, 695 MHz
     - 310, 369 MHz
     - 782, 930 MHz
   * - CLK_OUT over CLK_VCO at VCTRL = VSS
     - vco_tuning
     - 0.25
     - 0.2500
     - 0.2500
     - 0.2501
   * - VCO at VCTRL = VDD
     - vco_tuning
     - above 0, below half the locked value
     - 1.37, 1.02 MHz
     - 0.57, 0.42 MHz
     - 2.84, 2.18 MHz
   * - Discharge Ron over R0
     - frontend_phases
     - 0.2% (target)
     - 0.208%
     - 0.196%
     - 0.239%
   * - Charge left on C0 after reset
     - frontend_phases
     - at most 1 fC
     - 4.8 fC (not met)
     - 3.8 fC (not met)
     - 5.9 fC (not met)
   * - Charge left on CHOLD by a sample
     - frontend_phases
     - at most 1 fC
     - -0.28 fC
     - -0.40 fC
     - +0.11 fC
   * - Charge drawn from C0 by the active tap
     - frontend_phases
     - 10 fF on the tap (target), about 9 fC
     - 13.0 fC
     - 14.4 fC
     - 12.0 fC
   * - Reset error of the largest C0 after 12.5 ns
     - frontend_trim
     - at most 0.01%
     - 0.0008%
     - 0.0075%
     - 0.0004%
   * - Fine step, overlap in coarse steps
     - frontend_trim
     - at most 0.08%, at least 1.5
     - 0.074%, 1.52
     - 0.079%, 1.52
     - 0.069%, 1.56
   * - Front-end balance at the nominal code
     - frontend_phases
     -
     - 9.975, 2.471 MHz
     - 7.947, 1.972 MHz
     - 12.686, 3.132 MHz
   * - Net leakage on VC, and its error on each range
     - frontend_leakage
     - at most 0.15% and 0.4% at ff and 125 C
     - 0.014 nA, 0.0001%, 0.0005%
     - 0.009 nA, 0.0001%, 0.0004%
     - 1.38 nA, 0.014%, 0.058%
   * - VCO supply sensitivity at a fixed source-gate voltage
     - vco_supply
     -
     - 0.47, 0.32 %/V
     - 0.72, 0.23 %/V
     - 0.42, 0.28 %/V

The slew misses follow from the doubled CINT that brought L into its range (S4). By the plan's estimate, the slew
to the lock point plus about 20 cycles, lock from VCTRL at VSS still takes about 5 us at slow and fast on the
10 MHz range, inside the 10 us budget, and the lock row is the figure that counts. VCTRL at the VCO's lock point
moves against Vbal with the process and the temperature, because the OTA tail comes from a resistor-defined
reference while the control voltage that the ring needs for 40 MHz follows the devices. Through A this is an
input offset of 1.0 mV (slow) and 1.8 mV (fast), which the 27 C trim removes only where it does not move with
temperature.

The TC tap moved to joint 51 afterwards (S3), which raises VR, VIN and VRS from 0.50 to 0.62 of VDD and R0 by 47%.
The findings testbenches were run again at the three corners on that front end, from its extracted layout, with
the integrator testbenches' inputs at 0.616 VDD (``signoff sim signoff/clip_fll.toml BENCH --corner CORNER`` for
each testbench of ``make findings``, on the circuits of commit cc01ce9, and the integrator testbenches again on
those of commit 1631f2d with the svt input pair). The table gives the figures that moved.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 12 12 12

   * - Figure
     - Testbench
     - Budget
     - tt
     - slow
     - fast
   * - Loop gain L per cycle
     - integrator_gain
     - 0.15 to 0.3
     - 0.187, 0.190
     - 0.152, 0.154
     - 0.223, 0.228
   * - OTA gain A
     - integrator_gain
     - at least 40 dB at 125 C
     - 44.9, 44.9 dB
     - 45.2, 45.1 dB
     - 42.4, 42.4 dB
   * - VCTRL - Vbal with the replica current
     - integrator_balance
     - at most 30 mV
     - 0.09, 0.08 mV
     - 0.20, 0.18 mV
     - 0.58, 0.21 mV
   * - Sampling share alpha of VIN
     - frontend_phases
     - 0.8 (plan)
     - 0.81, 0.80
     - 0.79, 0.79
     - 0.78, 0.78
   * - Discharge Ron over R0
     - frontend_phases
     - 0.2% (target)
     - 0.142%
     - 0.133%
     - 0.163%
   * - Charge left on C0 after reset
     - frontend_phases
     - at most 1 fC
     - 3.2 fC (not met)
     - 1.6 fC (not met)
     - 4.2 fC (not met)
   * - Front-end balance at the nominal code
     - frontend_phases
     -
     - 9.932, 2.500 MHz
     - 7.956, 1.998 MHz
     - 12.465, 3.154 MHz
   * - Net leakage on VC, and its error on each range
     - frontend_leakage
     - at most 0.15% and 0.4% at ff and 125 C
     - 0.014 nA, 0.0002%, 0.0006%
     - 0.010 nA, 0.0001%, 0.0004%
     - 1.87 nA, 0.021%, 0.086%
   * - Reset error of the largest C0 after 12.5 ns and 25 ns
     - frontend_trim
     - at most 0.01%
     - 0.044%, 0.007%
     - 0.085%, 0.014%
     - 0.032%, 0.005%

With the inputs 0.2 V higher, the lvt input pair left saturation where the loop locks at slow, -40 C (VCTRL at 0.42
V), and the 2.5 MHz loop read -2.8% there; A at Vbal had only fallen to 36.5 to 41.0 dB (design note "Integrator:
the lvt input pair fails at VR = 0.62 VDD"). The pair is now svt, which the table gives. L falls with K_FE (VR
ln(VDD/VR), 0.54 V in place of 0.62 V) and stays inside its range. The reset error of the largest C0 after 12.5 ns
grew, because the 24 units of the 2.5 MHz leg follow VC through their own resistance. The reset phase lasts one VCO
period (25 ns at 10 MHz), after which the error is at most 0.014%, and the nominal C0 at the balance point reads
0.006% to 0.010% (frontend_phases). The leakage testbench now holds VC at the balance point and reads the current
after 250 ns, because the same idle leg took more than 60 ns to settle and read as 12 nA of leakage at tt.
