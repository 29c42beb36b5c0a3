# Front end: reset switch leaves 5 fC on C0

With XMRST driven straight from PH_RST_B, VC sat 8.3 mV above VDD after each reset at tt, which is about 8 fC on C0. This is eight times the 1 fC allowed for charge left on C0 or CHOLD. The charge grows with VDD less than proportionally, so it adds to the supply sensitivity of the period as well as offsetting it.

The 8 um hvt PMOS is needed to settle the largest C0 (1.65 pF at ss and high capacitance) to 0.01% in 12.5 ns, and at a 100 ps gate edge about half of its channel charge and all of its overlap charge go to VC. A 5 um device no longer settles (0.14% left at 12.5 ns at ss).

The reset gates are now driven from RST_GATE, an inverter of PH_RST with a weak pull-up (pfet_01v8, 0.42/1), which ramps in 3 ns at tt and 5 ns at ss. While the gate ramps the switch still conducts, and much of the charge drains back to VDD. The residue is 4.9 fC at tt, 3.8 fC at the slow corner and 5.9 fC at the fast corner, so this item is still open. A slower ramp (L = 3) brings it to 2.3 fC at tt but takes 14 ns to reach 1.4 V at ss, which eats the guard before the discharge, and it separates the instant C0 leaves VDD further from the instant VRS is taken. A dummy or a two-step reset is the next candidate.
