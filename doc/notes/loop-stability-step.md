# Loop: the stability step read a glitch and a step below the ripple

The first stability bench stepped TRIM_F by 16 LSB at a fixed time. The step was 0.36% of the period against about
0.05% of the loop's own period ripple, and the fine plates switched while C0 was discharging, so a large glitch
came first. The single periods then read 55.9% of overshoot at tt.

The bench now steps the coarse LSB (about 1%, twenty times the ripple) through a kit flip-flop clocked on the
falling edge of CLK_OUT. That edge falls inside the reset, so the new plate is charged from VDD while VC is held
there. A fixed settling tolerance of 1e-4 on eight-period means also refused settled runs at tt, whose
eight-period means wander by up to 4e-4 from the numerical jitter of the discharge edge. The loop now counts as
settled before the step when its last two eight-period means differ by less than 5% of the step.

The bench prints L and the early share a fitted to the response (e(n+1) = e(n) - L (a e(n) + (1 - a) e(n-1))),
with a held in [0, 1], because a free fit of both coefficients is ill-conditioned on a smooth decay. The first run
at tt after CINT was doubled read L = 0.24 and a = 1.0 with 2.4% overshoot, which is the loop's ripple.
