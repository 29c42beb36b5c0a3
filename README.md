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
9c86cab on a clean clone with an empty HOME, which ran every row, accuracy_2m5 and the five mismatch samples
included, with the loop rows on the extracted core (the front end from its extracted layout, the other blocks from
their schematics) on transistors in ngspice 45. That run was stopped after 119 minutes with three mismatch samples
still running, because it could not end within CI's 120 minutes (section 7), and fll_frontend.toml was not reached.
The landed commit therefore runs accuracy_2m5 and the samples under `make corners` only (section 4). Its circuits
and every testbench but ripple are those of commit 9c86cab. The front-end row comes from the `.ci/run` of commit
1631f2d.

| row                  | limit               | tt                    | slow (ss, -40 C, 1.62 V) | fast (ff, 125 C, 1.98 V) |
|----------------------|---------------------|-----------------------|--------------------------|--------------------------|
| typ_10m              | 9.5 to 10.5 MHz     | 9.952 MHz             |                          |                          |
| typ_2m5              | 2.375 to 2.625 MHz  | 2.503 MHz             |                          |                          |
| supply_current       | at most 90 uA       | 48.3 uA               |                          |                          |
| trim_10m             | at most 0.1%        | 0.010%                |                          |                          |
| lock_range           | 7.0 to 14.5 MHz     | 9.953 MHz             | 7.936 MHz                | 12.588 MHz               |
| lock_time            | at most 15 us       | 4.19 us               | 4.00 us                  | 4.35 us                  |
| accuracy_10m         | at most 1.0%        | 0.128% (-0.13%, +0.06%, +0.11%) | 0.413% (-0.41%, -0.22%, +0.05%) | 0.217% (-0.03%, +0.04%, -0.22%) |
| accuracy_10m, flat TC estimate | none       | 4.14%                 | 4.35%                    | 4.26%                    |
| accuracy_10m_stretch | at most 0.5%        | 0.128%                | 0.413%                   | 0.217%                   |
| accuracy_2m5         | at most 1.2%        | 0.159% (-0.04%, -0.02%, -0.16%) (a) | 0.277% (-0.21%, -0.28%, -0.01%) (a) | 0.283% (+0.01%, +0.00%, -0.28%) (a) |
| accuracy_10m_mismatch | at most 1.0%       | 0.283% and 0.243% (samples 1 and 4) (a) |                |                          |
| supply_sensitivity   | at most 0.4 %/V     | 0.549 %/V (not met)   | 1.371 %/V (not met)      | 0.416 %/V (not met)      |
| supply_ripple        | at most 0.3%        | 0.247%                | 0.526% (not met)         | 0.341% (not met)         |
| loop_stability_10m   | overshoot at most 20% | 2.03% (L 0.23)      | 4.34% (L 0.15)           | 5.68% (L 0.24)           |
| loop_stability_2m5   | overshoot at most 20% | 0.91% (L 0.21)      | 4.06% (L 0.15)           | 2.38% (L 0.21)           |
| frontend_drift_10m   | at most 1.0%        | 0.204%                | 0.078%                   | 0.376%                   |

Every figure is on the extracted core except frontend_drift_10m, which is the extracted front end alone. The
accuracy figures in parentheses are the signed errors at -40 C, 27 C and 125 C after the trim at 27 C and 1.8 V,
at the corner's supply. The flat TC estimate is what the same trimmed part would read with the kit's res_xhigh_po,
which ngspice runs flat in temperature (section 3); it is carried over from the front end's balance and is no
loop run. The trims of the accuracy testbenches ended in one to three loop runs with residues within 0.057% of the
target. The supply, ripple and stability figures are from the trim's first code, near 10 MHz at every corner. The
ripple row reads the worst of four alignments: -0.001%, +0.057%, -0.247% and +0.029% at tt, -0.156%, -0.526%,
-0.249% and -0.290% at slow, and -0.102%, -0.064%, -0.341% and +0.058% at fast. (a) ran in that `.ci/run`; the
landed commit runs accuracy_2m5 and the mismatch samples only under `make corners`. Samples 2, 3 and 5 had not
finished when the run was stopped.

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
the samples after every other job, and each sample is a chain of a front-end balance search, one to three trim
runs and two temperature runs side by side. With those samples and accuracy_2m5 in it, the `.ci/run` of commit
9c86cab could not end within CI's 120 minutes (section 7), so both run only when CLIPFLL_FULL is set, as `make
corners` sets it. In CI they exit with that reason, and their rows stand in signoff/pending.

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
| typ          | 5% about 10 MHz      | 0.25%      | KLU     | 6 us and 24 us decks          |
| lock         | 0.5% lock tolerance  | 0.025%     | KLU     | one 9.5 us deck               |
| trim         | 0.1%                 | 0.01%      | default | 63                            |
| accuracy_10m, accuracy_2m5 | 1.0%, 1.2% | 0.05%     | KLU     | 54                            |
| supply       | 0.4 %/V over 0.18 V  | 0.01%      | default | 63 in the first segment       |
| ripple       | 0.3%                 | 0.015%     | default | 60 clean, 52 rippled          |
| stability    | 20% of the step      | 0.01%      | KLU     | 43 before the step            |

A tail that is e at the window's first period and decays by r a period biases the 32-period mean by e A(r),
with A(r) = (1 - r^32) / (32 (1 - r)), about e / (32 (1 - r)). The tail itself is read from three probes, the
means of the three runs of six periods just before the window, each taken as its offset from the window's own
mean. The nearest probe is offset by e (C(r) - A(r)), with C(r) = (r^-6 - 1) / (6 (1 - r)), so the bias is at most
that offset times A(r) / (C(r) - A(r)). The decay r is solved from the ratio of neighbouring probes and is never
taken below 0.75. Probes within twice the record's scatter, or within a quarter of the bound, count as noise at
that level. Probes that stand clear of it but do not fall towards the window with one sign read as r = 1, and no
window opens there. The scatter is the rms of six-period means about a straight line over the second half of the
record, which holds the period jitter and the loop's own slow wander of a few 1e-4 but not a slow tail. In a short
record the line takes up part of that wander, so the quarter of the bound keeps a wander or a small overshoot of
the other sign from refusing the window (design note "Meter: a bound and a solver for each testbench, and the
probes that refused them"). A tail decaying by 0.99 a period could hide below it and bias the mean by 1.2 times the
bound, while the loop's own slow pole decays by less than 0.9. A record that scatters by more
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

Each ngspice run uses one thread, and signoff runs eight testbench jobs at once on the eight cores of this machine,
while a testbench runs its own loop runs side by side. .ci/run samples the CPU of every ngspice run every 2 s
(tools/cpu_sample.py) and prints the sum for each testbench and corner, which misses at most the last 2 s of each
run. The table gives those sums from the clean-clone `.ci/run` of commit 9c86cab, which ran every row, beside the
budget of the plan (architecture, section 7). That run shared the eight cores with one or two block or
transitions runs outside CI for most of its length, which slowed its jobs but not their CPU, and it was stopped
after 119 minutes with three of the five mismatch samples still running.

| testbench             | tt       | slow     | fast     | sum       | budget   |
|-----------------------|----------|----------|----------|-----------|----------|
| typ                   | 684 s    |          |          | 684 s     | 800 s    |
| trim                  | 876 s    |          |          | 876 s     | 700 s    |
| lock                  | 620 s    | 549 s    | 698 s    | 1,868 s   | 2,000 s  |
| accuracy_10m          | 1,096 s  | 2,092 s  | 2,587 s  | 5,775 s   | 4,500 s  |
| accuracy_2m5          | 3,162 s  | 3,899 s  | 4,977 s  | 12,038 s  | 5,500 s  |
| accuracy_10m_mismatch | 7,866 s (two samples ended, three stopped) | | | 7,866 s | 4,000 s |
| supply                | 2,147 s  | 2,260 s  | 2,109 s  | 6,516 s   | 4,500 s  |
| ripple                | 3,173 s  | 4,016 s  | 3,076 s  | 10,265 s  | 6,000 s  |
| stability             | 1,280 s  | 1,314 s  | 1,315 s  | 3,908 s   | 3,000 s  |
| findings testbenches  |          |          |          | 1,157 s   | 1,000 s  |
| whole run             |          |          |          | 50,953 s  | 35,000 s |

The longest chain sets the time. accuracy_2m5 at fast took 101 minutes of wall time for three trim runs, one
continued temperature run and its other runs, since each of its processes had about 45% of a core among some
seventeen runnable ngspice runs. Without accuracy_2m5 and the samples the same run had used about 31,000 s. CI aims
at 30 minutes, and the loop rows cannot meet that on transistors, so the aim stays in signoff/pending with the
measured time.
