# Loop: extra counts on the 2.5 MHz range with a 1 ns step cap

On the 2.5 MHz range with the step capped at 1 ns, the output period dropped from 404 ns to 353 ns and 359 ns
for two periods, about once every 30 periods, and the meter then needed more periods than the run held. The
events record showed CLK_OUT rising on a falling edge of CLK_VCO, so the counter had taken one count too many.

Between edges the ring runs slowly on this range and ngspice grows its step to the cap. The step that contains a
clock edge then starts 0.6 ns ahead of it, and the flop resolved wrongly inside it, as on the 10 MHz range before
the cap. A DC supply without the ripple source's breakpoints showed the same events, and a 0.5 ns cap removed them
over a 12 us run.

The 2.5 MHz loop runs cap the step at 0.5 ns. This costs about 22 s of CPU per simulated microsecond.
