# clip-fll block crossings

## 1. Cases

clip-fll must hold its figures at every device and passive corner of the kit, from -40 C to 125 C and from
1.62 V to 1.98 V. The three sign-off corners join these ranges in one way each. The block testbenches of the design
review were also run once, outside CI, at four other crossings of the ranges, with the sign-off corners beside them
for reference. Each case sets the device corner, the temperature, the supply, and the corners of the poly resistors
and the MIM capacitor, as listed below.

| case       | devices | temperature | supply | resistors | capacitors | crossing                     |
|------------|---------|-------------|--------|-----------|------------|------------------------------|
| tt         | tt      | 27 C        | 1.8 V  | nominal   | nominal    | sign-off corner              |
| slow       | ss      | -40 C       | 1.62 V | high      | high       | sign-off corner              |
| fast       | ff      | 125 C       | 1.98 V | low       | low        | sign-off corner              |
| ss_cold    | ss      | -40 C       | 1.62 V | nominal   | nominal    | slow and cold                |
| ff_hot_low | ff      | 125 C       | 1.62 V | nominal   | nominal    | fast and hot at low supply   |
| ss_rc_low  | ss      | 27 C        | 1.8 V  | low       | low        | passives against transistors |
| ff_rc_high | ff      | 27 C        | 1.8 V  | high      | high       | passives against transistors |
| fs_cold    | fs      | -40 C       | 1.62 V | nominal   | nominal    | fast NMOS, slow PMOS, cold   |
| sf_cold    | sf      | -40 C       | 1.62 V | nominal   | nominal    | slow NMOS, fast PMOS, cold   |

The slow corner already joins slow devices, cold and low supply with high passives, so ss_cold and ff_hot_low keep
nominal passives. The passives are crossed with the devices at 27 C and 1.8 V, which is the trim condition.

## 2. Method

tools/crossings.py runs the eight findings testbenches at every case with plain ngspice, one thread for each run
and two runs at a time, and leaves each run's deck and log and a crossings.json with every figure in the run
folder. Each deck gets a header built from the kit's own files in the way that the kit's `.lib` sections build
theirs: the device parameters and corner models of the device corner, then the resistor and capacitor parameters
and the rescap files of the passive corner. The standard cells are the extracted ones that `signoff sim` uses,
taken from the cells.spice of one of its runs, so the script's tt, slow and fast figures agree with those of
`signoff sim` and every crossing is read against them.

The table in section 3 was made with these two commands, from commit 87fcd6b with the findings testbenches and
tools/crossings.py of this change and the phase generator that `make build` synthesises from the RTL of the same
change:

    signoff sim signoff/clip_fll.toml vco_tuning --corner tt
    python3 tools/crossings.py RUN_FOLDER --cells build/signoff/clip_fll.sim.vco_tuning/spec/vco_tuning/tt/cells.spice

All circuits are schematics, and the front end carries its estimated wire loads. res_xhigh_po is flat in
temperature in these testbenches, so the front-end balance at -40 C and 125 C includes the drift that the accuracy
rows remove by restoring its TC. The balance at the largest and smallest trim code is predicted from the nominal
code with f proportional to 1/C, and was checked by runs at code (63, 63) at ss_rc_low and at code (0, 0) at
ff_rc_high, where it matters.

## 3. Results

The figures below are grouped by block, each with its budget from the plan, and belong to the 10 MHz range unless
the row names 2.5 MHz. A figure given as a target has no limit of its own. VCTRL - Vbal at the VCO's lock point is
the lock point of vco_tuning less the balance point of integrator_gain.

| figure                                       | budget               | tt     | slow   | fast   | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|----------------------------------------------|----------------------|--------|--------|--------|---------|------------|-----------|------------|
| front-end balance at the nominal code (MHz)  |                      |   9.98 |   7.95 |  12.69 |   10.49 |       9.27 |     14.01 |       7.36 |
| balance at the largest code (MHz)            | at most 10           |   7.14 |   5.61 |   9.21 |    7.51 |       6.63 |     10.19 |       5.18 |
| balance at the smallest code (MHz)           | at least 10          |  13.98 |  11.36 |  17.43 |   14.68 |      13.00 |     19.19 |      10.54 |
| balance at the largest code, 2.5 MHz (MHz)   | at most 2.5          |  1.768 |  1.393 |  2.274 |   1.859 |      1.644 |     2.510 |      1.288 |
| balance at the smallest code, 2.5 MHz (MHz)  | at least 2.5         |  3.463 |  2.818 |  4.304 |   3.631 |      3.224 |     4.726 |      2.620 |
| charge left on C0 after reset (fC)           | at most 1            |    4.8 |    3.8 |    5.9 |     3.7 |        5.1 |       4.3 |        5.6 |
| charge left on CHOLD by a sample (fC)        | at most 1            |  -0.28 |  -0.40 |  +0.13 |   -0.52 |      -0.01 |     -0.39 |      -0.07 |
| charge drawn from C0 by the active tap (fC)  | about 9 (target)     |   13.0 |   14.4 |   12.0 |    12.7 |       12.0 |      11.2 |       14.3 |
| discharge Ron over R0 (%)                    | 0.2 (target)         |  0.208 |  0.195 |  0.239 |   0.222 |      0.242 |     0.284 |      0.157 |
| reset error of the largest C0 at 12.5 ns (%) | at most 0.01         | 0.0008 | 0.0075 | 0.0004 |  0.0033 |     0.0014 |    0.0006 |     0.0012 |
| fine step (%)                                | at most 0.08         |  0.074 |  0.079 |  0.069 |   0.073 |      0.074 |     0.068 |      0.080 |
| fine span (coarse steps)                     | at least 1.5         |   1.52 |   1.52 |   1.56 |    1.52 |       1.57 |      1.50 |       1.53 |
| leakage error on VC, 10 MHz (%)              | at most 0.15         | 0.0001 | 0.0001 | 0.0149 |  0.0001 |     0.0135 |    0.0001 |     0.0002 |
| leakage error on VC, 2.5 MHz (%)             | at most 0.4          | 0.0005 | 0.0004 | 0.0596 |  0.0004 |     0.0539 |    0.0005 |     0.0008 |
| loop gain L                                  | 0.15 to 0.3          |  0.214 |  0.176 |  0.258 |   0.213 |      0.205 |     0.261 |      0.179 |
| loop gain L, 2.5 MHz                         | 0.15 to 0.3          |  0.218 |  0.179 |  0.263 |   0.217 |      0.209 |     0.266 |      0.182 |
| OTA gain A (dB)                              | at least 40          |   42.7 |   42.4 |   41.3 |    42.2 |       40.9 |      41.9 |       42.8 |
| OTA tail over gm (V)                         | 0.2 (target)         |  0.203 |  0.150 |  0.288 |   0.158 |      0.260 |     0.229 |      0.184 |
| balance point Vbal (V)                       |                      |  0.802 |  0.564 |  1.022 |   0.540 |      0.729 |     0.664 |      0.926 |
| VCTRL - Vbal, replica current (mV)           | at most 30           |   0.09 |   0.20 |   0.56 |    0.23 |       1.57 |      0.21 |       0.05 |
| slew of VCTRL per cycle (mV)                 | at least 40          |   22.3 |   13.7 |   36.6 |    17.5 |       26.5 |      30.2 |       16.9 |
| slew of VCTRL per cycle, 2.5 MHz (mV)        | at least 40          |   22.7 |   13.9 |   37.7 |    17.8 |       27.0 |      30.8 |       17.2 |
| VCTRL at the VCO's lock point (V)            |                      |  0.803 |  0.433 |  1.226 |   0.461 |      0.832 |     0.724 |      0.879 |
| VCTRL - Vbal at the VCO's lock point (mV)    | at most 30           |     +1 |   -131 |   +204 |     -78 |       +103 |       +60 |        -47 |
| VCTRL - Vbal, 2.5 MHz (mV)                   | at most 30           |     -3 |   -153 |   +229 |     -97 |       +127 |       +55 |        -48 |
| k_VCO (/V)                                   | at most 8            |   3.14 |   3.37 |   2.69 |    3.55 |       2.54 |      3.15 |       3.02 |
| k_VCO, 2.5 MHz (/V)                          | at most 8            |   3.48 |   3.57 |   3.01 |    3.76 |       2.89 |      3.41 |       3.33 |
| VCO at VCTRL = VSS (MHz)                     |                      |  146.2 |   92.5 |  195.5 |   102.0 |      129.6 |     129.9 |      162.2 |
| CLK_OUT over CLK_VCO at VCTRL = VSS          | 0.25                 | 0.2500 | 0.2500 | 0.2500 |  0.2500 |     0.2500 |    0.2500 |     0.2500 |
| phase generator, highest pass (MHz)          | above the VCO at VSS |    585 |    311 |    782 |     289 |        617 |       437 |        772 |
| phase generator, lowest failure (MHz)        |                      |    695 |    370 |    930 |     343 |        733 |       520 |        917 |
| VCO at VCTRL = VDD (MHz)                     | above 0, below 20    |   1.37 |   0.57 |   2.88 |    0.64 |       1.42 |      1.23 |       1.56 |
| VCO supply sensitivity at fixed VSG (%/V)    |                      |   0.47 |   0.68 |   0.44 |    0.58 |       0.44 |      0.50 |       0.47 |

## 4. Misses and proposed mends

Every block keeps working at every crossing. CLK_OUT divides CLK_VCO by exactly four at the VCO's top frequency in
every case, and the phase generator still divides at 2.8 times that frequency at ss_cold, the closest case. The
OTA gain is lowest at ff_hot_low, 0.9 dB above its budget. The misses are listed below with the mend proposed for
each.

| case       | figure                               | budget                      | measured                                 |
|------------|--------------------------------------|-----------------------------|------------------------------------------|
| ss_rc_low  | balance at the largest code          | at most 10 MHz and 2.5 MHz  | 10.14 MHz and 2.511 MHz at code (63, 63) |
| every case | slew of VCTRL per cycle              | at least 40 mV              | 13.7 mV (slow) to 37.7 mV (fast)         |
| every case | charge left on C0 after reset        | at most 1 fC                | 3.7 fC (ss_cold) to 5.9 fC (fast)        |
| all but tt | VCTRL - Vbal at the VCO's lock point | at most 30 mV               | -153 mV (slow) to +229 mV (fast)         |

At ss_rc_low the largest trim code leaves the front end 1.4% fast on the 10 MHz range and 0.4% fast on the
2.5 MHz range, so the trim cannot reach either frequency. R0 x C0 at the nominal code is 0.71 of its tt value
there, below the 0.75 that the trim range was sized for, because R0 with its switch reads 29.8 kohm, 6% below the
31.8 kohm that ff devices give at the same passives. The mend is to raise the top of the C0 range by about 2%
(about 30 fF at nominal, from 1.41 pF to 1.44 pF) and keep its bottom, which ff_rc_high needs with 5.9% to spare
(10.59 MHz at code (0, 0)). A coarse unit about 4.5% larger does this, and the fine span must grow with it,
because ss_rc_low keeps only 1.50 coarse steps of overlap.

The slew misses follow from the doubled CINT that brought L into 0.15 to 0.3. The slew per cycle is L times the
tail over gm divided by alpha K_FE k_VCO, so 40 mV at the slow corner would need a tail over gm of about 0.44 V.
By the plan's estimate, the slew to the lock point plus about 20 cycles, lock from VCTRL at VSS takes at most
7.2 us on the 10 MHz range (ff_rc_high), inside the 10 us budget. The proposed mend is to derive the slew line
from the lock budget, about 15 mV per cycle, and to let the lock row at every corner decide.

The charge left by the reset switch is the open item S7 of the design review, and the crossings add no new worst
case. A half-size dummy switch driven in antiphase, or a two-step reset, is the proposed mend.

VCTRL at the VCO's lock point follows the devices and the temperature, while Vbal follows the OTA tail from the
resistor-defined fll_bias, so the two part by up to 229 mV. integrator_balance does not show this, because it
places the lock point at the replica's current. Through A the offset at VIN is 1.0 mV at the slow corner and
1.8 mV at the fast corner on the 10 MHz range, which is 0.18% and 0.26% of frequency, and the 27 C trim removes
only the part that does not move with temperature. The
proposed mend is to feed the OTA tail from a replica of the ring's current at lock in place of fll_bias, or else
to raise A by about 15 dB, so that 230 mV is worth less than 0.05%. The accuracy rows at slow and fast will show
how much of the offset is left after the trim.

## 5. Held input error at the fs and sf crossings

fs_cold and sf_cold joined the cases after the table of section 3, with the integrator_balance figures of the
OTA's held input error: VCTRL is held where the VCO block alone runs at 40 MHz (10 MHz out) or 10 MHz (2.5 MHz
out), and VIN - VRS is swept to null the OTA's output current. 1 mV of it is about 0.2% of the output frequency.
These figures come from `python3 tools/crossings.py RUN --cases tt,slow,fs_cold,sf_cold --benches
integrator_balance --cells CELLS` at commit 1a1ed9c, CELLS being the cells.spice of a `signoff sim
signoff/clip_fll.toml typ --corner tt` run; the other testbenches were not run at these two cases on that commit.

| figure                                  | budget      | tt     | slow   | fs_cold | sf_cold |
|-----------------------------------------|-------------|--------|--------|---------|---------|
| VCTRL at the VCO's lock point (V)       |             |  0.803 |  0.433 |   0.673 |   0.430 |
| held input error (mV)                   | at most 1   |  +0.02 |  -0.93 |   -0.30 |   -1.16 |
| VCTRL at the lock point, 2.5 MHz (V)    |             |  0.800 |  0.412 |   0.649 |   0.408 |
| held input error, 2.5 MHz (mV)          | at most 1   |  +0.01 |  -1.81 |   -0.41 |   -5.06 |

The error passes 1 mV on 2.5 MHz at slow and on both ranges at sf_cold, where the lock point sits at the bottom of
the span over which the OTA keeps its gain (design note "Integrator: the held input error passes 1 mV at sf, and
at slow on 2.5 MHz"). The fix, a higher lock point from wider VCO control and replica units, is not made yet and
stands in signoff/pending.
