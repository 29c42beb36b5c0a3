# Phase generator: the first discharge after enable used the 10 MHz leg

A 2.5 MHz loop run started 3 mV from its locked VCTRL still took 40 output periods to settle, against 20 on the
10 MHz range. The period first fell by 12% and then recovered over about 30 periods.

The range register was cleared with the counter and loaded only on entering cycle 0. After enable the counter
leaves reset into cycle 1, so the first discharge ran with the cleared register through the 10 MHz leg, and the
sample of that short time constant pulled VIN far below VRS.

The range register is now cleared by EN alone and loads RANGE on every VCO edge while the enable synchroniser still
holds the counter, as well as on entering cycle 0. The first discharge uses the selected leg, and a change of RANGE
while running still takes effect only at the start of a cycle. Yosys now maps the phase generator to a21oi_1,
a31o_1 and nand2_1 cells in place of and3_1 and mux2_1, and the signoff configuration lists them.
