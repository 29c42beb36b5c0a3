# Integrator: the held input error passes 1 mV at sf, and at slow on 2.5 MHz

The integrator_balance testbench now finds the VCTRL at which the VCO block runs at its lock frequency on each
range, holds VCTRL there and sweeps VIN - VRS to null the OTA's output current. That null is the error the loop
keeps at its input in lock; 1 mV of it is about 0.2% of the output frequency (K_FE = 0.616 VDD ln(1/0.616)).

`python3 tools/crossings.py RUN --cases tt,slow,fs_cold,sf_cold --benches integrator_balance --cells CELLS` at
commit 1a1ed9c (CELLS the cells.spice of a `signoff sim signoff/clip_fll.toml typ --corner tt` run), schematic
blocks; the lock point is the VCTRL at which the VCO block alone runs at 40 MHz and 10 MHz, that of a part trimmed
to 10 MHz and 2.5 MHz:

| case                           | lock point 10 MHz | held error 10 MHz | lock point 2.5 MHz | held error 2.5 MHz |
|--------------------------------|-------------------|-------------------|--------------------|--------------------|
| tt, 27 C, 1.8 V                | 0.803 V           | +0.02 mV          | 0.800 V            | +0.01 mV           |
| slow (ss, -40 C, 1.62 V, high) | 0.433 V           | -0.93 mV (0.19%)  | 0.412 V            | -1.81 mV (0.37%)   |
| fs, -40 C, 1.62 V              | 0.673 V           | -0.30 mV          | 0.649 V            | -0.41 mV           |
| sf, -40 C, 1.62 V              | 0.430 V           | -1.16 mV (0.24%)  | 0.408 V            | -5.06 mV (1.05%)   |

Cause. At slow and at sf, cold, the slow NMOS puts the VCO's lock point at about 0.41 V to 0.43 V, near the bottom of the
span over which the replica-loaded OTA keeps its gain: the held error stays within 1 mV only from 0.436 V to 0.663 V
of VCTRL on 10 MHz and from 0.458 V to 0.651 V on 2.5 MHz at sf, and from 0.442 V to 0.774 V on 2.5 MHz at
slow, so both 2.5 MHz lock points lie below it.
The loop still locks there, but with an input error that moves with the supply and temperature.

Fix, not yet made. Raise the lock point at the low end with wider VCO control units and replica units, then
centre L again with CINT, and read the supply testbench's lower half at slow. Until then the margin stands in
signoff/pending.
