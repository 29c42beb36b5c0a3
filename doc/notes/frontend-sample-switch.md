# Front end: the sample transmission gate stalls at mid rail when slow and cold

The first cut sampled VC onto CHOLD through a transmission gate of an lvt NMOS and an hvt PMOS, each 1.5 um wide. At ss, -40 C and 1.62 V the frontend_phases testbench showed VIN closing only 41% of the gap to VC per sample on the 10 MHz range, against 79% at tt, so the loop gain there would have been half of its design value. Widening the gate to 2.5 um and 4 um raised that only to 47%.

VC sits near 0.92 V when it is sampled at that corner. The NMOS then has about 0.7 V of gate drive and a body bias of 0.9 V, and the hvt PMOS has less source-gate voltage than its threshold, so both devices are in weak inversion and their resistance grows by orders of magnitude rather than in proportion to width.

Both sample switches are now native NMOS (sky130_fd_pr__nfet_03v3_nvt, L = 0.5 um), which keep about 3.3 kohm at 0.84 um over every corner and are firmly off with the gate at VSS. A dummy on the hold side, driven by the complement, takes back most of the channel charge. VIN now moves 78% to 79% per sample at every corner, and the charge left on CHOLD is at most 0.3 fC.
