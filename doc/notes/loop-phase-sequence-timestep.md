# Loop: phases out of sequence under ngspice's default step control

The first whole-loop runs at tt never locked. The output period wandered between 60 ns and 210 ns, and the phase
outputs skipped states: a discharge followed a discharge with no reset between them, and CLK_OUT changed while
CLK_VCO was steady. The same synthesised phase generator ran its sequence correctly when driven by a PULSE source.

A PULSE source sets breakpoints at its corners, so ngspice takes short steps at every clock edge. CLK_VCO comes
from the ring, which sets no breakpoints, and at the default reltol of 1e-3 ngspice stepped across clock edges
with steps near 1 ns. Within one such step the kit flops resolved to the wrong state, and the local truncation
error test accepted the result because the flop's outputs did not move.

The loop decks now cap the step at 1/400 of the output period (0.25 ns on the 10 MHz range) and run at
reltol = 2e-4. The phase sequence is then correct over every run made since.
