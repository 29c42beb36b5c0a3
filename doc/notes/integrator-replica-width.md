# Replica unit at W = 0.55 um stops ngspice at the ff corner

The replica unit was first drawn as sky130_fd_pr__pfet_01v8_lvt with W = 0.55 um and L = 8 um. At tt and ss it
simulates, but every run at the ff corner ends at the operating point with "Fatal: Pclm = -0.0073 is not positive",
whatever the temperature. The same happens at L = 4, 6, 10 and 16 um, and at W = 0.545 um.

ngspice puts W = 0.55 um in the 0.42 to 0.55 um bin of the lvt PMOS. In that bin the ff parameters drive Pclm below
zero as W approaches the upper edge, so BSIM4 rejects the instance. W = 0.54 um and every width from 0.555 um up
simulate at all three corners.

The unit is now W = 0.56 um, L = 8 um, which falls in the next bin and draws 0.50 uA at VSG = 1.0 V at tt (0.49 uA
at 0.55 um). The VCO control device must use the same width to stay a replica. The bias NMOS were moved from
L = 1 um to L = 1.2 um for a similar reason, because at L = 1 um the ss card warns of a negative Eta0.
