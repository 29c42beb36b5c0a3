# Loop: where the supply sensitivity comes from (second attempt at the supply row)

The supply row read 0.610 %/V at tt and 1.177 %/V at slow on the extracted core (`.ci/run` of commit b76a567),
against 0.4 %/V. This attempt split the slope between the front end and the rest of the loop and tried the levers
that a block testbench can reach. No change went into the design, because the one lever that works costs the
accuracy row more than it gains.

The first table gives the slope of the front end's own balance frequency (`clipfll.frontend.balance`, 10 MHz leg,
code 27/51, 27 C) between 1.62 V and 1.8 V and between 1.8 V and 1.98 V, on the extracted netlist and corner
headers of that CI run. The variants were run on copies of the netlist.

| front end                                   | tt           | slow         | fast         |
|---------------------------------------------|--------------|--------------|--------------|
| as drawn                                    | 0.353, 0.214 | 0.421, 0.231 | 0.382, 0.217 |
| ideal sample switches, no dummies           | 0.333, 0.174 |              |              |
| ideal reset switches on PH_RST              | 0.262, 0.136 |              |              |
| XMREP W = 2.0                               | 0.394, 0.226 |              |              |
| XMREP W = 1.0                               | 0.267, 0.169 |              |              |
| XMREP W = 0.7                               | 0.187, 0.104 | 0.241, 0.104 | 0.223, 0.126 |

The whole loop read 0.610 and 0.522 %/V at tt, 1.177 and 0.490 %/V at slow, and 0.314 and 0.230 %/V at fast in
the same halves. So the rest of the loop adds about 0.26 %/V at tt and 0.76 %/V at slow in the lower half.

Loop decks of 1.5 us started near lock at slow (on copies of the supply testbench's decks) show where that comes
from. The width of PH_DCHG_10M at the discharge switches, read at 0.5 V, exceeds the VCO period by 102 ps at
1.62 V and 124 ps at 1.8 V (80 ps and 86 ps at tt). The 22 ps are 0.09% of the discharge, or about 0.5 %/V, and
they come from the output buffer's rising and falling delays, which part as the supply falls, since the hvt PMOS
loses more drive than the NMOS. With sky130_fd_sc_hd__buf_8 in place of buf_2 the width moved by the same 23 ps. The VCO period of the
discharge cycle stays within 3 ps of the mean period, so the width error is the difference between the delays
from CLK_VCO's rising edge to the two edges of PH_DCHG_10M through the flop, nor2b_1 and buf_2. Those delays are
1.23 ns and 1.33 ns at slow and 1.62 V and fall to 0.92 ns and 1.04 ns at 1.8 V, so their difference follows
about 8% of their supply dependence.
The integrator adds less: VCTRL sits 77 mV to 90 mV below MIRROR at slow, and the mean VIN - VRS moves by 0.2 mV
between 1.62 V and 1.98 V, about 0.1 %/V.

A smaller replica switch (XMREP) over-compensates the discharge switch's Ron and takes about 0.17 %/V off at every
corner at W = 0.7, but it moves the front end's drift at tt from +0.38% and -0.36% to +0.46% and -0.51% (balance
period at -40 C and 125 C, TC restored), which would put accuracy_10m near 0.85% at tt and slow. The reset switch
accounts for about 0.09 %/V and the sample switches for 0.02 %/V. The next attempt must take the supply out of the
discharge width itself, for example with a discharge driver inside the front end whose two edges are made by the
same kind of device from a supply that does not follow VDD, and then recheck the reset residue.

The `.ci/run` of commit 7d363d2, with the new start state and settling test but the same circuits, read 0.660 %/V
at tt, 1.261 %/V at slow and 0.389 %/V at fast. Its trims landed on the same codes at tt, and the spread against
the earlier run (0.610, 1.177 and 0.314 %/V) is of the size of the loop's 0.01% reading noise over 0.18 V plus the
two-run trim's residue at fast.

A third attempt tried the discharge driver itself, in the same 1.5 us loop decks at slow. A two-inverter driver
with svt PMOS (pfet_01v8, 0.84 um and 2.6 um, NMOS 0.42 um and 1.3 um, all L = 0.15 um) in place of buf_2 on
PH_DCHG_10M brought the width's excess over the VCO period, read at 0.5 V, to 72.1 ps at 1.62 V, 86.3 ps at 1.8 V
and 84.2 ps at 1.98 V. The change over the lower half falls from 22 ps to 14 ps, about 0.3 %/V, and the rest comes
from the flop and nor2b_1 ahead of it, whose PMOS are hvt as well. An lvt PMOS has no model bin at L = 0.15 um.
Even with this driver and the smaller replica the slow corner would stay near 0.9 %/V, so the row stays unmet with
its best figures (0.610 %/V at tt and 1.177 %/V at slow, `.ci/run` of commit b76a567; 0.314 %/V at fast) until
the discharge width is made without the supply, for example from a front-end driver on a regulated rail with both
edges timed from CLK_VCO by matched paths.
