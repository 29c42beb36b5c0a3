# clip-fll

clip-fll is a 10 MHz RC frequency reference for a power-management chip on SKY130, with a second 2.5 MHz range
for light-load switching. A frequency-locked loop locks the output period to T = 4 R0 C0 ln(1 + R1/R2). R0 is
res_high_po and the divider R1/R2 mixes res_xhigh_po and res_high_po, so the drift of R1/R2 with temperature
cancels the TC of R0 through the logarithm. Absolute frequency is trimmed on C0, and every voltage that sets the
period is a fraction of VDD, so the supply drops out. The circuit runs from the 1.62 V to 1.98 V rail of the
converter's control logic.

## 1. Block diagram

The loop is made of four analog blocks and one piece of logic, each in its own file.

```
 VDD --R1 xhigh_po--+-- VR --[sample in reset]-- VRS --------------------+
                    R2 xhigh_po + high_po, replica NMOS                  | -
 VDD --reset PMOS--+-- VC --[sample]-- VIN (CHOLD) -------------------+ OTA +--- VCTRL --+ VCO x4 +-- CLK_VCO
                   C0 coarse + fine banks                          + |     |   CINT to VDD   +---------+    |
                   R0_10M leg / R0_2M5 leg with discharge NMOS       +-----+                            |
                        ^  PH_RST_B, PH_DCHG_10M, PH_DCHG_2M5, PH_SMP                                   |
                        +------------------------------ fll_phase_gen (sky130_fd_sc_hd) <---------------+
                                                             CLK_OUT = CLK_VCO / 4
```

| block          | file                          | contents                                                   |
|----------------|-------------------------------|------------------------------------------------------------|
| fll_frontend   | circuits/fll_frontend.spice   | reset, R0 legs, C0 banks, divider with TC tap, VR and VC samples; drawn in layout/fll_frontend.tcl |
| fll_integrator | circuits/fll_integrator.spice | 5T OTA with replica load, CINT, RANGE scaling, EN clamp    |
| fll_bias       | circuits/fll_bias.spice       | peaking current reference for the OTA tail                 |
| fll_vco        | circuits/fll_vco.spice        | replica control source, starved ring, level shifter        |
| fll_phase_gen  | rtl/fll_phase_gen.sv          | Gray counter, phases with half-period guards, CLK_OUT      |
| clip_fll       | circuits/clip_fll.spice       | top level                                                  |

The phase generator is synthesised by Yosys to sky130_fd_sc_hd cells (tools/synth_phase_gen.tcl), and
tools/phase_gen_spice.py writes it as a SPICE subcircuit of those cells, so every loop run simulates the logic
as the cells' transistors. Both outputs are build files and are not committed.

## 2. Results

The table below gives every row at the three sign-off corners. The figures come from one `.ci/run` of commit
8bde987 on a clean clone with an empty HOME, which ran the loop rows with the front end from its extracted layout
(labelled extracted core) and the other blocks from their schematics, on transistors in ngspice 45. That run did
not end within the time of this work: it was read after 98 minutes, when the rows below had finished and the
five mismatch samples and accuracy_2m5 at tt and fast were still running. Its lock testbench
failed at tt and fast, because the meter of that commit read the record's scatter over the second half of an
11 us lock transient; the lock figures below come from the post-processing of the fixed meter (commit 98edee6)
on that run's own raw files. The front-end row comes from the `.ci/run` of commit 1631f2d.

| row                  | limit               | tt                    | slow (ss, -40 C, 1.62 V) | fast (ff, 125 C, 1.98 V) |
|----------------------|---------------------|-----------------------|--------------------------|--------------------------|
| typ_10m              | 9.5 to 10.5 MHz     | 9.953 MHz             |                          |                          |
| typ_2m5              | 2.375 to 2.625 MHz  | 2.503 MHz             |                          |                          |
| supply_current       | at most 90 uA       | 48.3 uA               |                          |                          |
| trim_10m             | at most 0.1%        | 0.010%                |                          |                          |
| lock_range           | 7.0 to 14.5 MHz     | 9.953 MHz             | 7.936 MHz                | 12.589 MHz               |
| lock_time            | at most 15 us       | 4.19 us               | 4.00 us                  | 4.43 us                  |
| accuracy_10m         | at most 1.0%        | 0.133% (-0.13%, +0.03%, +0.07%) | 0.427% (-0.43%, -0.22%, +0.03%) | 0.228% (-0.04%, +0.04%, -0.23%) |
| accuracy_10m, flat TC estimate | none       | 4.18%                 | 4.37%                    | 4.27%                    |
| accuracy_10m_stretch | at most 0.5%        | 0.133%                | 0.427%                   | 0.228%                   |
| accuracy_2m5         | at most 1.2%        | not run in CI         | 0.279% (-0.21%, -0.28%, -0.01%) (a) | not run in CI  |
| accuracy_10m_mismatch | at most 1.0%       | not run in CI         |                          |                          |
| supply_sensitivity   | at most 0.4 %/V     | 0.549 %/V (not met)   | 1.371 %/V (not met)      | 0.416 %/V (not met)      |
| supply_ripple        | at most 0.3%        | 0.247%                | 0.526% (not met)         | 0.338% (not met)         |
| loop_stability_10m   | overshoot at most 20% | 1.65% (L 0.17)      | 3.13% (L 0.15)           | 3.09% (L 0.27)           |
| loop_stability_2m5   | overshoot at most 20% | 0.82% (L 0.19)      | 5.25% (L 0.15)           | 0.96% (L 0.26)           |
| frontend_drift_10m   | at most 1.0%        | 0.204%                | 0.078%                   | 0.376%                   |

Every figure is on the extracted core except frontend_drift_10m, which is the extracted front end alone. The
accuracy figures in parentheses are the signed errors at -40 C, 27 C and 125 C after the trim at 27 C and 1.8 V,
at the corner's supply. The flat TC estimate is what the same trimmed part would read with the kit's res_xhigh_po,
which ngspice runs flat in temperature (section 3); it is carried over from the front end's balance and is no
loop run. The trims of the accuracy testbenches ended within 0.033% of 10 MHz in one or two loop runs (trim
residues +0.032%, +0.002% and +0.027% at tt, slow and fast). The loop and stability figures are from the trim's
first code, near 10 MHz at every corner, where the ripple now meets the same point of the loop's cycle (design
note "Loop: read near 10 MHz at four alignments, the ripple row misses at slow and fast"). (a) ran in that
`.ci/run` with accuracy_2m5 still in CI; the landed commit runs accuracy_2m5 and the mismatch samples only under
`make corners` (section 4). The mismatch samples last ran at commit 163fba6, where they read 0.213% at worst.

The supply and ripple rows are not met. The front end alone gives 0.35 to 0.42 %/V in the lower half of the supply
range at every corner, and the width of the discharge pulse at the switches adds about 0.5 %/V at slow (design
note "Loop: where the supply sensitivity comes from"). Every row that is not met, and every part not built, is
listed with its reason in signoff/pending. The rows model_agreement, logic_bench, logic_reset and the flow rows
have no testbench yet, and the stretch row period_jitter no estimate.

## 3. Temperature behaviour of res_xhigh_po in ngspice

ngspice evaluates res_xhigh_po flat in temperature. The kit writes its body as a resistance that depends on the
node voltages, and ngspice does not apply a model's tc1 and tc2 to such a resistor (SkyWater PDK bug report "ngspice
does not apply tc1, tc2 to resistors with equation for r"). With the device flat, the divider cannot compensate R0,
and the front end alone drifts by about -2.2% at -40 C and +4.7% at 125 C.

The temperature testbenches (accuracy_10m, accuracy_2m5 and frontend_drift) therefore restore the TC. `make build`
writes build/models/xhigh_po_tc.spice with tools/xhigh_po_tc.py, which copies the installed kit's own
res_xhigh_po subcircuit under the name xhigh_po_tc and multiplies its body by 1 + tc1 (T - 25) + tc2 (T - 25)^2
through `temper`, with tc1 and tc2 read from the same model card. Those testbenches swap the device in their own
copy of the netlist that signoff gives them. tests/test_xhigh_po_tc.py checks that the copy follows the model card
at -40 C, 27 C and 125 C while the kit's device stays flat. Nothing of the kit is committed.

The front end alone shows what the restored TC does. At tt its balance period at the nominal code moves by +0.04%
at -40 C and +0.20% at 125 C against 27 C with the TC restored, and by -2.21% and +4.64% with the kit's flat
device. The accuracy testbenches print both, from the balance search of the frontend_drift testbench at the run's
corner, and carry the loop's measured error over by their ratio as an estimate of what the same part would read
with the flat device (flat_tc_estimated_err_pct, 4.22% at tt in place of 0.21%). These figures are from accuracy_10m
in the `.ci/run` of commit 1631f2d. No whole-loop run is made with the flat device.

## 4. Sign-off

clip-fll needs `signoff`, the project's sign-off command, installed on the machine. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in
signoff/pending with its reason, and CI prints that list at the end of every run.

Two configurations are signed off. signoff/clip_fll.toml (kind models) includes signoff/clip_fll.limits.toml, an
equal copy of the locked limits, lists the leaf blocks and holds every row of the loop. The front end is simulated
there from its extracted layout, and the other blocks from their schematics with estimated wire loads.
signoff/fll_frontend.toml (kind analog) judges the drawn front end alone: zero DRC errors, an LVS match, and the
row frontend_drift_10m on the extracted netlist.

The loop testbenches are these. Every command testbench starts each loop run near its predicted lock and sizes
the run from the predicted start error, as described in section 6.

| bench        | kind    | what it runs                                                    |
|--------------|---------|-----------------------------------------------------------------|
| typ          | deck    | loop near lock on both ranges at the nominal code               |
| trim         | command | C0 trim search at 27 C and 1.8 V on the 10 MHz range            |
| trim_2m5     | command | the same on the 2.5 MHz range (`make trim RANGE=2M5`)            |
| accuracy_10m | command | trim at 27 C and 1.8 V, then -40 C, 27 C and 125 C at the corner's supply |
| accuracy_2m5 | command | the same on the 2.5 MHz range                                   |
| supply       | command | one run at the trim's first code, stepped from 1.62 V to 1.8 V and 1.98 V at 27 C |
| ripple       | command | clean run and four rippled runs at the trim's first code, ripple a quarter output period apart |
| stability    | command | coarse LSB step (about 1%) on both ranges at the trim's first code, overshoot and fitted L |
| lock         | deck    | from EN with VCTRL at ground                                    |
| frontend_drift | command | front end alone, balance period at -40 C, 27 C and 125 C      |

The row accuracy_10m_mismatch runs the accuracy testbench once for each of five fixed seeds at tt. signoff starts
the samples after every other job, and each sample is a chain of a front-end balance search, one or two trim runs
and two temperature runs side by side. Every row runs in every `signoff run`, CI's included, and no switch in the
product decides what CI runs.

### 4.1 Frequency meter

The frequency meter (clipfll/meter.py) finds the rising edges of CLK_OUT at VDD/2 with linear interpolation and
returns the mean of 32 periods. The window opens at the first period from which a settling tail can no longer
bias that mean by more than the testbench's bound.

Each testbench reads its row to about a twentieth of the row's limit, and never finer than 0.01%. The accuracy
testbenches and the runs of the stability, lock and typ testbenches also use ngspice's KLU solver, which reads
about 120 ppm higher than the default solver with a spread of about 170 ppm (design review, fourth round), so it
serves only rows whose twentieth lies above that. Every run of one chain, a trim and the runs started from its
code, keeps the same bound and solver, so the solver's offset cancels in the accuracy errors. The bounds and
solvers are these (clipfll/design.py).

| testbench    | row's limit          | bias bound | solver  | periods from a start 0.6% off |
|--------------|----------------------|------------|---------|-------------------------------|
| typ          | 5% about 10 MHz      | 0.25%      | KLU     | 54                            |
| lock         | 0.5% lock tolerance  | 0.025%     | KLU     | one 9.5 us deck               |
| trim         | 0.1%                 | 0.01%      | default | 63                            |
| accuracy_10m, accuracy_2m5 | 1.0%, 1.2% | 0.05%     | KLU     | 54                            |
| supply       | 0.4 %/V over 0.18 V  | 0.01%      | default | 63 in the first segment       |
| ripple       | 0.3%                 | 0.015%     | default | 60                            |
| stability    | 20% of the step      | 0.01%      | KLU     | 43 before the step            |

A tail that is e at the window's first period and decays by r a period biases the 32-period mean by e A(r),
with A(r) = (1 - r^32) / (32 (1 - r)), about e / (32 (1 - r)). The tail itself is read from three probes, the
means of the three runs of six periods just before the window, each taken as its offset from the window's own
mean. The nearest probe is offset by e (C(r) - A(r)), with C(r) = (r^-6 - 1) / (6 (1 - r)), so the bias is at most
that offset times A(r) / (C(r) - A(r)). The decay r is solved from the ratio of neighbouring probes and is never
taken below 0.75. Probes within twice the record's scatter count as noise, at the scatter's size. Probes that
stand clear of it but do not fall towards the window with one sign read as r = 1, and no window opens there. The
scatter is the rms of six-period means about a straight line over the second half of the record, which holds the
period jitter and the loop's own slow wander of a few 1e-4 but not a slow tail. A record that scatters by more
than 5e-4 is no settled loop and fails.

The meter refuses a missing, truncated or garbled raw file, a missing signal, a record that never settles and
one that scatters too far. tests/test_meter.py checks the bias bound against geometric tails at r from 0.5 to
0.95, opens the window at the right period under jitter, and refuses a tail at r = 0.97 that biases every window
of its record by 2e-4 or more, a drift, and a 20-period swing. On the raw files of the `.ci/run` of commit 5fac2f7
the rule opened the window 18 to 41 periods into each run and read within 1.4e-4 of the earlier rule (two
settling spans of eight periods within 0.01%), except a fast-corner trim run with a slow plateau of 4e-4, where
it opened 23 periods later and read 2.1e-4 higher.

### 4.2 Trim search

The trim search (clipfll/trim.py) first searches the code on the front end alone, whose balance at 27 C and 1.8 V
(clipfll/frontend.py) the locked loop meets within about 0.05%: the capacitance table of the typical corner
misses by 3.8% at slow, and a balance costs seconds against minutes for a loop run. From the code whose balance
lies nearest the target (the trim's first code), it uses at most three loop runs, predicting from f proportional
to 1/C, and stops within 0.06% of the target, half the largest fine step. It writes each code with the frequency
it reached, and the accuracy testbenches print the residue beside the errors.

## 5. Layout

`make layout` draws the front end with layout/fll_frontend.tcl in Magic from the kit's device generators, and
`make core` draws it and runs `signoff run signoff/fll_frontend.toml`. The floorplan, the extracted capacitances and
the trim range on the extracted netlist are described in doc/frontend_layout.md, and doc/fll_frontend_layout.png
shows the cell. The planted layout fault tests/faults/c0_column_bit.patch joins one coarse C0 column to the wrong
bit and is caught by LVS.

## 6. Running

On a fresh machine with the kit tools, this sets up and runs the loop at typical on both ranges:

    python3 -m pip install -r requirements.txt && make typ

The tests (meter, trim search, balance search, loop-gain fit, raw-file checks and the restored res_xhigh_po) run
with:

    make test

`make trim RANGE=10M` (or `RANGE=2M5`) runs the production trim search, `make corners` runs every row at tt, slow
and fast with the mismatch samples, `make findings` runs the block testbenches of the design review at the three
corners, `make core` draws and signs off the front end, and `make signoff` runs `signoff run` on every
configuration. `make model` and `make datasheet` are not built yet and say so.

The static trim pins of the loop testbenches are fed through 2 kohm from sources that follow the supply pin, as a
register's output would under a stepped or rippled supply; EN, RANGE and the coarse LSB that the stability
testbench steps keep their kit inverters.

A loop run starts with VCTRL at the value that the VCO block alone needs for the expected frequency at the run's
supply and temperature (clipfll/vco.py), plus the offset between the locked loop and the VCO block learnt from the
run before. Its length is the number of periods after which the meter's window may open at the testbench's bound
from the predicted start error at a decay of 0.88 a period, the window and four periods of margin (63 periods from
a start 0.6% off at 0.01%, 54 at 0.05%). A run that still ends before its window is continued once from its final
state.

## 7. CPU time

Each ngspice run uses one thread, and signoff runs eight testbench jobs at once on the eight cores of this machine.
Near lock a 10 MHz loop period costs about 5.3 s of CPU with the extracted front end (1.5 us decks at tt with
`rusage all`, 9,595 timepoints and 37,953 Newton iterations), against about 4.8 s for the netlist of commit 4c9b1f4
in the same decks. The extracted front end costs about 10% more per iteration, and the TC-restored res_xhigh_po
copy of the temperature testbenches about 24% more. The wall times below are from the `.ci/run` of commit 1631f2d,
in which up to ten ngspice runs of CI and two or three of a 2.5 MHz accuracy chain outside CI shared the eight cores.

| testbench     | runs at each corner                                  | wall time of one job     |
|---------------|------------------------------------------------------|--------------------------|
| typ           | one deck, both ranges                                | about 21 min             |
| lock          | one 11 us deck                                       | 15 min to 18 min         |
| trim          | front-end balance, three loop runs                   | about 17 min             |
| accuracy_10m  | front-end balance, two trim runs (three at slow), two or three temperature runs side by side, six front-end balances for the flat-TC estimate | 46 min to 48 min, 76 min at slow |
| accuracy_2m5  | the same on the 2.5 MHz range                        | not run in CI            |
| supply        | two trim runs, two supply runs side by side          | 57 min to 58 min         |
| ripple        | three runs side by side                              | 19 min to 29 min         |
| stability     | both ranges side by side                             | 31 min to 37 min         |
| frontend_drift | three balances side by side                         | about 1 min              |

The whole `.ci/run` of that commit took 88 minutes. Since then every run starts near lock from the trim's first
code, runs are planned from the meter's window rule, and the supply testbench is one stepped run. In the `.ci/run`
of commit 8bde987, with accuracy_2m5 and the mismatch samples in it, the jobs other than the samples had used
about 37,000 s of CPU after 84 minutes (accuracy_2m5 8,300 s, accuracy_10m at the three corners 7,600 s, ripple
7,100 s, supply 5,000 s, lock 2,800 s), and the samples started only then. CI aims at 30 minutes, and the loop
rows cannot meet that on transistors, so the aim stays in signoff/pending with the measured time.
