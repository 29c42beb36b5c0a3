# clip-fll RANGE and EN transitions

## 1. What changed in the phase generator

RANGE used to reach the OTA slices, the VCO's control units and its ring loads straight from the pin, while the
discharge leg took it only at the start of cycle 0, and EN low cleared the counter at once, which could cut a
CLK_OUT high phase to a few gate delays (design review T1 and T2). fll_phase_gen now:

- takes RANGE whenever the counter enters or stays in cycle 0, and gives that held range and its complement
  (RANGE_HELD, RANGE_HELD_B) to the integrator and the VCO as well as to the discharge leg, so all of them switch
  at the same cycle boundary and no discharge is cut short;
- on EN falling, masks the discharge and the sample at once, lets the counter run to the end of the output cycle,
  stops it in cycle 0 with CLK_OUT low and the reset on, and only then raises CLAMP, which pulls VCTRL to ground;
- leaves cycle 0 after EN rises only once a whole reset has run (design note "Phase generator: the operating point
  left the phase flops anywhere").

## 2. Testbench

benches/transitions.sp runs the loop at the nominal code from near lock. Registers clocked by CLK_OUT take each
request, so every change lands at a known point of the output cycle: RANGE goes to 2.5 MHz and back to 10 MHz
once after a falling edge (3.5 us and 14.5 us) and once after a rising edge (18 us and 29 us), and EN drops after
a rising edge at 32.5 us. A second, 3.5 us run drops EN late in the high phase, through 220 kohm and 250 fF.
clipfll/transitions.py prints, for each RANGE change, the longest transitional period, the largest period error
against the new range's settled period, and the time back within 0.5% of it, and for each EN fall the shortest
CLK_OUT high and low times around it against those of the locked clock. `make transitions` runs it at tt and slow;
it has no locked row and is not part of CI, for its length (signoff/pending).

## 3. Results at slow

From `signoff sim signoff/clip_fll.toml transitions --corner tt,slow --samples 0` at commit c3d2a91, schematic
blocks with the kit cells. The tt run did not finish within its 60 minutes beside a CI run on the same cores, so
only slow gave figures. That commit predates the start fix of design note "Loop: the start left VRS at 0.63 V and
kicked VCTRL by 24 mV", so each run began with that kick, and both runs start VCTRL at the tt lock point of 0.8 V,
far from the 0.43 V at which the loop locks at slow.

| RANGE change                    | request after | longest period | largest error | back within 0.5% |
|---------------------------------|---------------|----------------|---------------|------------------|
| 10 MHz to 2.5 MHz at 3.56 us    | falling edge  | 299.7 ns       | +12.0%        | 5.60 us          |
| 2.5 MHz to 10 MHz at 14.94 us   | falling edge  | 329.4 ns       | -7.3%         | 2.04 us          |
| 10 MHz to 2.5 MHz at 18.12 us   | rising edge   | 298.2 ns       | +11.8%        | 5.53 us          |
| 2.5 MHz to 10 MHz at 29.17 us   | rising edge   | 329.4 ns       | -7.4%         | 1.79 us          |

The settled periods were 501.3 ns and 126.7 ns. Each change moved VCTRL by 0.2 mV to 9.7 mV at the switch and
then by about 26 mV to the new range's lock point; the two ranges' lock points at slow lie 21 mV apart in the VCO
block alone (crossings document, section 5), and the loop must integrate that after each change. The settled
periods still drifted by 0.5% to 1.8% over their measurement spans, so the loop had not fully settled between
changes, and the recovery times are upper bounds.

| EN fall | after the rising edge | locked high, low | shortest high, low around the fall | CLK_OUT stops after | CLAMP after the stop |
|---------|-----------------------|------------------|------------------------------------|---------------------|----------------------|
| 1, at 32.61 us | 4.85 ns        | 63.26, 63.53 ns  | 63.24, 63.53 ns                    | 58.4 ns             | 31.8 ns              |
| 2, at 3.08 us  | 38.45 ns       | 198.0, 175.6 ns  | 73.5, 76.6 ns                      | 35.0 ns             | 36.0 ns              |

Neither fall left a CLK_OUT high or low time shorter than that of the clock before it. In the second run the
loop was still far from lock at 3 us (its periods near 370 ns against 127 ns locked, from the 0.8 V start), so its
"locked" times are those of that clock; the shortest times around the fall, 73.5 ns and 76.6 ns, are still longer
than the locked slow clock's 63 ns.

Not run yet: the tt corner on the same commit, and both corners after the VRS start fix; both stay in
signoff/pending.
