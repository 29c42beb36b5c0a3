# clip-fll RANGE and EN transitions

## 1. Operation

The phase generator takes RANGE into its held range on entering cycle 0, and on every VCO edge while the counter
rests in cycle 0. The held range and its complement select the discharge leg of the front end and drive the OTA
slices of the integrator, the control units of the VCO and its ring loads, so every block changes range at the
same VCO edge. The output period in which that edge falls holds cycles 2 and 3 of the old range and cycles 0 and 1
of the new one, and lies between the two periods.

EN is sampled by a two-flop synchroniser on the rising edges of CLK_VCO. When the synchronised enable is low, the
counter runs on to cycle 0 and stops there with CLK_OUT low and the front end held in reset, so the last output
cycle is whole. EN_LATE, from the block fll_enable_delay, rises with EN and falls 1.2 us to 2.2 us after it. Its
fall clears every flop of the phase generator and drives the integrator's clamp through EN_B. In the operating
point and at power-up EN_LATE is low, so every flop starts cleared and VCTRL clamped.

The ports that changed are listed in the table below.

| port         | block         | direction | function                                                   |
|--------------|---------------|-----------|------------------------------------------------------------|
| EN_LATE      | fll_phase_gen | input     | clears every flop; from fll_enable_delay                   |
| EN_B         | fll_phase_gen | output    | complement of EN_LATE, drives the VCTRL clamp              |
| RANGE_HELD   | fll_phase_gen | output    | held range, to the integrator and the VCO (high: 2.5 MHz)  |
| RANGE_HELD_B | fll_phase_gen | output    | its complement                                             |
| EN           | fll_enable_delay | input  | EN pin of clip_fll                                         |
| EN_LATE      | fll_enable_delay | output | EN or the hold node, released at once and held after EN   |

The stop takes at most two VCO periods to pass the synchroniser and one output period to finish, which is about
750 ns on the 2.5 MHz range at slow before trim. EN_LATE must therefore hold for longer than that at every corner.

## 2. Late enable

The late enable was simulated alone with `signoff sim signoff/clip_fll.toml enable_delay --corner tt` (and
`--corner slow`, `--corner fast`) at commit dfb4a63. EN comes through a kit inverter, and EN_LATE carries 30 fF.
The results are given in the table below.

| figure                          | tt      | slow (ss, -40 C, 1.62 V) | fast (ff, 125 C, 1.98 V) |
|---------------------------------|---------|--------------------------|--------------------------|
| EN rise to EN_LATE rise         | 0.21 ns | 0.33 ns                  | 0.18 ns                  |
| EN fall to EN_LATE fall         | 1.64 us | 2.20 us                  | 1.22 us                  |
| EN_LATE fall time, 90% to 10%   | 3.3 ns  | 21.4 ns                  | 1.7 ns                   |
| supply current, EN high         | 0.3 nA  | 0.07 nA                  | 152 nA                   |
| supply current, EN low          | 0.8 nA  | 0.05 nA                  | 529 nA                   |

The currents at fast are leakage of the off devices at 125 C. Note that ngspice runs res_xhigh_po flat in
temperature, so the hold time at -40 C and 125 C comes from the device and resistor corners alone.

## 3. Transitions testbench

The testbench `python3 -m clipfll.benches transitions` runs the whole loop at the corner's supply and temperature
at the nominal code, started near lock on 10 MHz as every loop run is. It holds no row. It makes four runs, two at
a time:

| run         | stimulus                                                                                    |
|-------------|---------------------------------------------------------------------------------------------|
| range_rise  | RANGE to 2.5 MHz after 31 periods, back to 10 MHz 24 periods later, each change on a rising edge of CLK_OUT (start of cycle 2) |
| range_fall  | the same, each change on a falling edge of CLK_OUT (start of cycle 0, just after RANGE is sampled) |
| stop_early  | EN falls 0.1 of the CLK_OUT high time after a rising edge, and the run goes on 2.4 us (2.8 us at slow) |
| stop_late   | EN falls 0.85 of the high time after a rising edge                                          |

After each RANGE change the testbench prints the transitional period, the largest period error after it against
the mean of the last eight periods of the new range, the time from the change until every later period stays
within 0.5% of that mean, the shift of VCTRL between the two lock points, and the shortest CLK_OUT high and low
times from two periods before the change to four periods after the transitional one. Around each EN fall it prints
the shortest high and low times of the locked clock over the eight periods before, the shortest high and low times
from two periods before the fall on, the CLK_OUT rising edges after the fall, the time to the last falling edge,
the time to the fall of EN_LATE, and any edge of CLK_OUT after it.

## 4. Results

The tt figures come from `signoff sim signoff/clip_fll.toml transitions --corner tt` at commit dfb4a63, and the
slow figures from `signoff sim signoff/clip_fll.toml transitions --corner slow` at commit 426e8f2. The two commits
differ in the testbench alone: the stop runs last 2.8 us in place of 2.4 us after EN, and the span for the shortest
pulses after a RANGE change was lengthened (section 5). The RANGE changes give the figures below.

| figure                                    | tt, rise  | tt, fall      | slow, rise | slow, fall |
|-------------------------------------------|-----------|---------------|------------|------------|
| 10 to 2.5 MHz, transitional period        | 208.7 ns  | 208.8 ns      | 296.3 ns   | 296.3 ns   |
| largest period error after it             | 2.71%     | 2.70%         | 11.27%     | 11.27%     |
| time back within 0.5%                     | 3.86 us   | 3.51 us       | 5.52 us    | 5.59 us    |
| locked frequency on 2.5 MHz               | 2.5029 MHz | 2.5026 MHz   | 1.9960 MHz | 1.9962 MHz |
| VCTRL shift between the lock points       | -5.47 mV  | -5.47 mV      | -24.94 mV  | -24.99 mV  |
| shortest high and low time                | 50.2 ns, 50.2 ns | 50.2 ns, 50.2 ns | 63.1 ns, 63.0 ns | 63.1 ns, 63.0 ns |
| 2.5 to 10 MHz, transitional period        | 272.9 ns  | 272.8 ns      | 329.1 ns   | 329.0 ns   |
| largest period error after it             | 1.74%     | 1.73%         | 7.01%      | 6.99%      |
| time back within 0.5%                     | 0.88 us   | 1.08 us       | 1.79 us    | 2.04 us    |
| locked frequency on 10 MHz                | 9.9552 MHz | 9.9533 MHz   | 7.9247 MHz | 7.9275 MHz |
| VCTRL shift between the lock points       | +5.77 mV  | +5.65 mV      | +25.09 mV  | +25.10 mV  |
| shortest high and low time                | 51.1 ns, 51.1 ns | 199.7 ns, 199.7 ns (a) | 58.8 ns, 58.6 ns | 58.8 ns, 58.6 ns |

(a) read over a span that ended before the switch (section 5).

The EN falls give the figures below.

| figure                                    | tt, early | tt, late  | slow, early | slow, late |
|-------------------------------------------|-----------|-----------|-------------|------------|
| locked clock, shortest high and low time  | 50.24 ns, 50.21 ns | 50.24 ns, 50.21 ns | 63.100 ns, 63.028 ns | 63.108 ns, 63.039 ns |
| from EN's fall on, shortest high and low  | 50.25 ns, 50.22 ns | 50.24 ns, 50.22 ns | 63.099 ns, 63.028 ns | 63.132 ns, 63.039 ns |
| CLK_OUT rising edges after EN falls       | 0         | 1         | 0           | 1          |
| EN fall to the last CLK_OUT fall          | 45.2 ns   | 113.8 ns  | 55.5 ns     | 139.7 ns   |
| EN fall to EN_LATE fall                   | 1.641 us  | 1.641 us  | 2.201 us    | 2.201 us   |
| CLK_OUT edges after EN_LATE falls         | 0         | 0         | 0           | 0          |
| VCTRL when EN_LATE falls                  | 0.806 V   | 0.806 V   | 0.497 V     | 0.497 V    |
| VCTRL at the end of the run               | 0.120 V   | 0.125 V   | 0.087 V     | 0.095 V    |

## 5. Findings

No CLK_OUT high or low time around an EN fall is shorter than that of the locked clock by more than the loop's
numerical scatter, at tt and at slow. The largest shortfall is 1.4 ps (slow, early), against a numerical jitter of
about 344 ppm, or 43 ps, a period. When EN falls early in the high phase the counter stops after that high phase,
and when it falls late in the high phase one more whole cycle is run. CLK_OUT then stays low, VCTRL holds its
locked value until EN_LATE falls, and no edge follows the clamp.

No runt pulse follows a RANGE change, and the transitional period lies between the periods of the two ranges. The
recovery is set by the gap between the two ranges' lock points, 5.5 mV of VCTRL at tt and 25 mV at slow, which the
loop closes in 3.5 us to 3.9 us (5.5 us at slow) on 2.5 MHz and 0.9 us to 1.1 us (1.8 us to 2.0 us at slow) on
10 MHz. At slow the first periods on 10 MHz are 7% short, so their high and low times (58.8 ns and 58.6 ns) are
shorter than those of the locked 7.93 MHz clock (63 ns). The tt figures are close to those of the earlier wiring
given in design review T1 (-2.3% and 4 us, +1.4% and 0.9 us), so that error came from the lock-point gap rather than
from the misaligned switching. A smaller gap needs the VCO's range loads retuned.

At tt the shortest pulses after the change to 10 MHz at the fall point read 199.7 ns, because the span of commit
dfb4a63 ended four new periods after the change and the fall point switches one old period later. The span now
runs four periods past the transitional one (commit 426e8f2), which the slow figures use. The tt run was not
repeated at that commit.
