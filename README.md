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

RESULTS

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

The front end alone shows what the restored TC does. Its balance period at the nominal code moves by +0.25% at
-40 C and -0.13% at 125 C against 27 C at tt with the TC restored, and by -2.24% and +4.71% with the kit's flat
device (`python3 -m clipfll.frontend drift` and `drift --flat-tc` through the frontend_drift testbench, on the
schematic at joint 67, as recorded in the design note on the tap rebalance). No whole-loop run is made with the flat
device.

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
| supply       | command | trim, then 1.62 V, 1.8 V and 1.98 V at 27 C                     |
| ripple       | command | clean and rippled supply, 40 periods, two ripple phases         |
| stability    | command | coarse LSB step (about 1%) on both ranges, overshoot and fitted L |
| lock         | deck    | from EN with VCTRL at ground                                    |
| frontend_drift | command | front end alone, balance period at -40 C, 27 C and 125 C      |

The row accuracy_10m_mismatch runs the accuracy testbench once for each of five fixed seeds at tt. The five
samples cost about 13,000 s of CPU on the extracted front end, and each 2.5 MHz accuracy run takes about 25
minutes, so the two together do not fit in CI's time limit beside the other rows. The mismatch samples and the
accuracy_2m5 runs therefore run only when CLIPFLL_FULL is set, as `make corners` sets it. In CI they exit with
that reason, and their rows stand in signoff/pending.

The frequency meter (clipfll/meter.py) finds the rising edges of CLK_OUT at VDD/2 with linear interpolation,
waits until the mean of eight periods moves less than 0.01% against the eight before, and returns the mean of
the next 32 periods. It refuses a missing, truncated or garbled raw file, a missing signal, and a window that
never settles. The trim search (clipfll/trim.py) takes its first code from the front end's own balance at 27 C
and 1.8 V (clipfll/frontend.py), uses at most three loop runs, predicting from f proportional to 1/C, and writes
each code with the frequency it reached.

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

A loop run starts with VCTRL at the value that the VCO block alone needs for the expected frequency at the run's
supply and temperature (clipfll/vco.py), plus the offset between the locked loop and the VCO block learnt from the
run before. Its length is the settling time of that start error at the loop's decay rate, the meter's two
settling spans and the window. A run that still ends before its window is continued once from its final state.

## 7. CPU time

CPU
