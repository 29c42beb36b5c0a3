# Integrator: L of 0.42 made the loop ring

With nine CINT units (8.8 pF) integrator_gain read L = 0.34 at the slow corner, 0.42 at tt and 0.50 at the fast
corner (0.52 on the 2.5 MHz range). VIN holds each sample through the next cycle, so part of each correction can
act one cycle late, and the loop is then second order with complex poles above L = 0.25. The stability runs at tt
showed about 20% of overshoot in the eight-period means.

CINT is now eighteen units (17.6 pF). integrator_gain reads L = 0.175 at slow, 0.215 at tt and 0.26 at fast, inside
0.15 to 0.3 on both ranges. The slew rate halves with it, so the lock takes about twice as long (lock testbench: 3.6 us at the fast
corner with the schematic front end, 3.7 us at the slow corner with the extracted one), and the lock deck now runs
11 us so that the final frequency still has its settled window.
