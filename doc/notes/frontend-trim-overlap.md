# Front end: coarse MSB step exceeded the fine span

The first trim run gave a coarse step of 10.1 fF on average but 17.7 fF from code 31 to 32, so the fine span of 16.2 fF covered only 0.92 coarse steps there, against at least 1.5. The fine step was also 0.086% of the smallest C0, above the 0.08% limit.

Each off bit still adds its plate parasitic through its unit capacitors. Going from 31 to 32 turns five small bits off and one large bit on, so every fixed per-bit parasitic (estimated wire load, pull-up drain) counts five times against once. The netlist had given every plate the same 2 fF wire load.

The plate wire loads now scale with the bit (0.2 fF plus 0.1 fF per unit), and the fine network was enlarged (XCSER 177 fF, fixed part 0.53 pF, so a = 724 fF). The MSB step is now 12.5 fF, the fine span 19.0 fF (1.52 steps) and the largest fine step 0.074% at tt. The remaining MSB excess comes from the minimum-size pull-up on every plate and should be checked again after extraction.
