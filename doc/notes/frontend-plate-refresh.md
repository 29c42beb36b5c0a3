# Front end: off-plate refresh slowed the reset

With the first pull-up stacks on the off bank plates (two hvt PMOS of 0.42 um, one of them L = 0.5), VC was still 440 uV below VDD 7.5 ns into the reset and 74 uV below at its end, far slower than the 0.5 ns time constant of XMRST and C0.

The pull-ups turn on with the reset, before VC has risen, and charge each off plate towards VDD while the plate is still down by the discharge swing. When VC then rises, the plate is pushed above VDD (21 mV on bit 5), and the same pull-up bleeds the excess back through the unit capacitors into VC for more than 20 ns.

The pull-up only has to replace leakage, so its static device is now long (hvt, 0.42/4, about 2 uA). The overcharge is then small, and VC is within 0.0016% of VDD at the end of the reset at tt. An L of 8 was tried first and aborts the ss model at -40 C (BSIM4 parameter check, Pclm negative in that bin), so L = 4 is used. After a trim change an off plate needs a few microseconds to reach VDD.
