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
| fll_frontend   | circuits/fll_frontend.spice   | reset, R0 legs, C0 banks, divider with TC tap, VR and VC samples |
| fll_integrator | circuits/fll_integrator.spice | 5T OTA with replica load, CINT, RANGE scaling, EN clamp    |
| fll_bias       | circuits/fll_bias.spice       | peaking current reference for the OTA tail                 |
| fll_vco        | circuits/fll_vco.spice        | replica control source, starved ring, level shifter        |
| fll_phase_gen  | rtl/fll_phase_gen.sv          | Gray counter, phases with half-period guards, CLK_OUT      |
| clip_fll       | circuits/clip_fll.spice       | top level                                                  |

The phase generator is synthesised by Yosys to sky130_fd_sc_hd cells (tools/synth_phase_gen.tcl), and
tools/phase_gen_spice.py writes it as a SPICE subcircuit of those cells, so every loop run simulates the logic
as the cells' transistors. Both outputs are build files and are not committed.

## 2. Results

The table below gives the figures of the first cut. Every figure is from the schematic (no layout is drawn yet),
simulated on transistors in ngspice 45 with estimated junction areas and wire loads. typ comes from
`signoff sim signoff/clip_fll.toml typ --corner tt` on the current testbench. The other rows come from one
`signoff run` of commit 75f8061 on a clean clone, which was stopped after 86 minutes, before the fast-corner
ripple and stability runs and most mismatch samples had ended.

| row              | limit            | tt                | slow (ss, -40 C, 1.62 V) | fast (ff, 125 C, 1.98 V) |
|------------------|------------------|-------------------|--------------------------|--------------------------|
| typ_10m          | 9.5 to 10.5 MHz  | 9.992 MHz         |                          |                          |
| typ_2m5          | 2.375 to 2.625 MHz | 2.472 MHz       |                          |                          |
| supply_current   | at most 90 uA    | 49.0 uA           |                          |                          |
| trim_10m         | at most 0.1%     | 0.0052%           |                          |                          |
| lock_range       | 7.0 to 14.5 MHz  | 9.993 MHz         | 7.941 MHz                | 12.711 MHz               |
| lock_time        | at most 15 us    | 2.15 us           | 2.30 us                  | 1.93 us                  |
| accuracy_10m     | at most 1.0%     | 0.372%, 0.017%, 0.380% at -40, 27, 125 C | not run yet     | not run yet              |
| accuracy_10m_mismatch | at most 1.0% | no figure for sample 2 at -40 C (run too short); the other samples were not reached | | |
| supply_ripple    | at most 0.3%     | 0.034%            | no figure (run too short) | not reached in that run  |
| loop_stability_10m | overshoot at most 20% | 55.9% (not met) | no figure (not settled before the step) | not reached in that run |
| loop_stability_2m5 | overshoot at most 20% | 6.8%          | no figure (post-processing stopped at 10 MHz) | not reached in that run |
| accuracy_2m5     | at most 1.2%     | not run yet       | not run yet              | not run yet              |
| supply_sensitivity | at most 0.4%/V | not run yet       | not run yet              | not run yet              |

Rows that are not met yet, and parts that are not built yet, are listed with their reason in signoff/pending,
which CI prints at the end of every run. The command testbenches for accuracy_2m5 and supply, and for
accuracy_10m at the slow and fast corners, stop before their first loop run, because their chained loop runs are
still too short to settle after a large step of the code or the supply.

## 3. Temperature behaviour of res_xhigh_po in ngspice

ngspice evaluates res_xhigh_po flat in temperature. The kit writes its body as a resistance that depends on the
node voltages, and ngspice does not apply a model's tc1 and tc2 to such a resistor (SkyWater PDK bug report "ngspice
does not apply tc1, tc2 to resistors with equation for r"). With the device flat, the divider cannot compensate R0,
and the loop would show several percent of drift over temperature.

The temperature testbenches (accuracy_10m and accuracy_2m5) therefore restore the TC. `make build` writes
build/models/xhigh_po_tc.spice with tools/xhigh_po_tc.py, which copies the installed kit's own res_xhigh_po
subcircuit under the name xhigh_po_tc and multiplies its body by 1 + tc1 (T - 25) + tc2 (T - 25)^2 through
`temper`, with tc1 and tc2 read from the same model card. Those testbenches swap the device in their own copy of
the netlist that signoff gives them. tests/test_xhigh_po_tc.py checks that the copy follows the model card at
-40 C, 27 C and 125 C while the kit's device stays flat. Nothing of the kit is committed.

## 4. Sign-off

clip-fll needs `signoff`, the project's sign-off command, installed on the machine. signoff/clip_fll.toml is the
configuration of kind models. It includes signoff/clip_fll.limits.toml, an equal copy of the locked limits, and
lists the leaf blocks and the testbenches. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason.

The loop testbenches are these.

| bench        | kind    | what it runs                                                    |
|--------------|---------|-----------------------------------------------------------------|
| typ          | deck    | loop near lock on both ranges at the nominal code               |
| trim         | command | C0 trim search at 27 C and 1.8 V on the 10 MHz range            |
| trim_2m5     | command | the same on the 2.5 MHz range (`make trim RANGE=2M5`)            |
| accuracy_10m | command | trim at 27 C and 1.8 V, then the corner's supply and temperature |
| accuracy_2m5 | command | the same on the 2.5 MHz range                                   |
| supply       | command | trim, then 1.62 V, 1.8 V and 1.98 V at 27 C                     |
| ripple       | deck    | clean and rippled supply, 40 periods, two ripple phases         |
| lock         | deck    | from EN with VCTRL at ground                                    |
| stability    | deck    | 4 LSB step of TRIM_F on both ranges                             |

The frequency meter (clipfll/meter.py) finds the rising edges of CLK_OUT at VDD/2 with linear interpolation,
waits until the mean of eight periods moves less than 0.01% against the eight before, and returns the mean of
the next 32 periods. It refuses a missing, truncated or garbled raw file, a missing signal, and a window that
never settles. The trim search (clipfll/trim.py) uses at most three loop runs, predicting from f proportional
to 1/C, and writes each code with the frequency it reached.

## 5. Running

On a fresh machine with the kit tools, this sets up and runs the loop at typical on both ranges:

    python3 -m pip install -r requirements.txt && make typ

The tests (meter, trim search, raw-file checks and the restored res_xhigh_po) run with:

    make test

`make trim RANGE=10M` (or `RANGE=2M5`) runs the production trim search, `make findings` runs the block
testbenches of the design review, and `make signoff` runs `signoff run` on every configuration. `make corners`,
`make core`, `make model` and `make datasheet` are not built yet and say so.

## 6. CPU time

Each ngspice run uses one thread. The times below are the wall times of single runs during the whole
`signoff run`, while eight runs shared the eight cores of this machine, so they are close to the CPU time of each
run under that load.

| testbench            | runs                               | time of one run          |
|----------------------|------------------------------------|--------------------------|
| typ                  | one deck, both ranges              | about 1060 s             |
| trim                 | two loop runs at tt                | 513 s and 323 s          |
| accuracy_10m         | trim, then one corner run          | 420 s to 520 s per loop run |
| lock                 | one 9 us deck                      | 585 s to 656 s           |
| ripple               | one deck of three 9 us runs        | about 1500 s             |
| stability            | one deck, both ranges              | about 1300 s             |
| findings (8 decks)   | block testbenches                  | 1 s to 18 s each         |

A 10 MHz loop run costs about 50 s of CPU per simulated microsecond on an idle core, and a 2.5 MHz run about 22 s.
A loop run therefore takes 300 s to 600 s, against a planned 60 s (120 s for lock), and the whole CI takes well
over the planned 30 minutes. The loop's time reference is the discharge width, whose switch edges must be
resolved to a few ps, so the loop decks run at reltol = 2e-4 with the step capped at 0.25 ns (10 MHz range) or
0.5 ns (2.5 MHz range). At the default reltol the meter reads several tenths of a percent of numerical jitter,
and with a looser cap the phase generator's flops resolve wrongly inside long steps. The design notes describe
both.
