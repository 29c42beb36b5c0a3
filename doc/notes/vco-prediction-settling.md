# Loop start: the VCO prediction read the ring before VCTRL had settled

At the fast corner the first loop run started at VCTRL = 1.34 V and locked at 1.13 V, so it needed 39 periods to
settle, while the same prediction was within 1 mV at tt. The VCO block deck fed VCTRL through 20 kohm and 2 pF from
an initial condition of 0.8 V, and measured the ring's period from its second edge. Far from 0.8 V the first edges
came while VCTRL was still moving, and the ring read fast.

The block deck now drives VCTRL straight from its source at each point. The predictions then fall within 0.5 mV of
the locked loop at tt, slow and fast on the 10 MHz range.
