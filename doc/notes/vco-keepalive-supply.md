# fll_vco: always-on keep-alive current made f follow VDD

With a keep-alive stack of long PMOS devices (gates at VSS) from VDD to VRING, sized to about 7% of the lock
current, vco_supply gave 10.7 %/V on the 10 MHz range and 12 %/V on the 2.5 MHz range at tt, with the
control units held at a fixed VSG. With the stack disconnected the same bench gave 0.6 %/V.

The stack sees the whole supply as its VSG, so its current rises by about 1.5 /V of its own value, and its share
of the ring current carries that straight into f. At that share the loop would need about 13 mV more VCTRL across
the supply range, which uses most of the supply budget of the OTA at 40 dB.

The stack is now switched by KEEP_B, which a weak inverter (XKD against the XKN stack) pulls low only when VCTRL
is within about 0.4 V of VDD (trip at 1.24 V at tt, 0.93 V at ss and -40 C, 1.64 V at ff and 125 C). No
keep-alive current flows at lock, and vco_supply now gives 0.43 to 0.69 %/V on the 10 MHz range and 0.05 to
0.36 %/V on the 2.5 MHz range at the three corners.
