# fll_vco: first ring ran at a high supply node

The first ring, with nfet_01v8 at W = 0.42 um and L = 0.15 um and a PMOS well at VDD, settled at VRING = 0.95 V
for 8 uA at 40 MHz, which leaves too little VSD for the control units at 1.62 V.

The narrow short nfet_01v8 has a threshold of about 0.77 V at tt, and the standard pfet_01v8 has almost no drive
below VSG = 0.7 V at L = 0.25 um and above. A PMOS well at VDD adds body effect on top.

The ring uses nfet_01v8_lvt at W = 2 um and pfet_01v8_lvt with its well at VRING, which gives VRING = 0.81 V at
lock at tt.
