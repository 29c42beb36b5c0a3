# fll_vco: long devices at L = 20 um fail at ss

Every operating point at the ss corner failed once the keep-alive detector used a stack of nfet_01v8 at
W = 0.42 um and L = 20 um (gmin and source stepping fail, then NaN on every node). Without ng_nomodcheck, the
pfet_01v8 keep-alive stacks at the same size also stop the run at ss with "Fatal: Pclm is not positive".

A single device of either type with a resistor load fails the same way at ss, at -40 C and at 27 C. L = 19 um
still fails for the PMOS, and L = 18 um converges for both types at tt, ss and ff.

Every long device in the block now uses W = 0.42 um and L = 18 um.
