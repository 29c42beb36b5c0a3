# Integrator: the enable clamp pulled VCTRL down at every start

Every loop run starts with EN low for the operating point, so that the phase generator begins from reset, and
raises EN within the first nanoseconds. With the clamp NMOS at W = 4 um, L = 1.2 um, VCTRL fell from its initial
condition of 0.80 V to 0.735 V in that first nanosecond, and the loop spent 0.5 us slewing back before it could
settle.

The clamp only has to hold VCTRL near VSS against the OTA's output current while EN is low. It is now
W = 0.42 um, L = 1.2 um. It holds VCTRL at about 0.1 V with EN low, and a 0.2 ns enable edge moves a VCTRL near
lock by a few millivolts.
