# fll_vco: output inverters drew most of the current at ff and 125 C

At ff, 125 C and 1.98 V the block drew 21.9 uA at lock on the 10 MHz range, of which 6.8 uA went into the first
output inverter and 5.6 uA into the driver, and the duty cycle of CLK_VCO was 70%. On the 2.5 MHz range it drew
10.9 uA, far more than the ring itself.

The level shifter output swings at its tail current into about 9 fF. At that corner the tail gave only 1.4 uA,
and a quarter of that on the 2.5 MHz range, so LSOUT took 10 to 50 ns per edge and both inverters conducted
through most of it.

The four tail units now stay on in both ranges, the small keep-alive of the shifter tail stays on, and the first
inverter PMOS was halved to reduce the load on LSOUT. The fast corner now draws 17.3 uA at a duty cycle of 58%,
and tt draws 14.7 uA at 54%.
