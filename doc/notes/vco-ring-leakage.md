# fll_vco: ring stalled at VCTRL = VDD at ff and 125 C

With pfet_01v8_lvt at L = 0.35 um in the ring, the ring stopped at VCTRL = VDD at ff, 125 C and 1.98 V. VRING
settled at 0.29 V and every ring node sat at 0.28 V, so CLK_VCO stood still.

At 125 C the short lvt PMOS leaks about 0.33 uA/um at VGS = 0, a thousand times more than the NMOS. The
inverters then switch so close to VRING that they have no gain, and the ring leakage took the whole 0.2 uA of
the keep-alive stack.

The ring PMOS now uses L = 1 um (about 14 nA/um at ff and 125 C). A run with an ideal source in place of the
stack showed that the ring needs about 0.1 uA at that corner to run, and the stack gives 0.2 uA there.
