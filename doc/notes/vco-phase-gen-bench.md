# vco_tuning: the phase generator slows every run of the tuning curve

With the synthesised phase generator instanced beside the VCO, each 275 ns run of the tuning curve took 2.1 s of
CPU at tt against 0.32 s for the VCO alone, even with the flops held still. The cells add 329 transistors to
the 81 of the VCO, and ngspice evaluates every one of them at every iteration. The whole testbench went from 11 s
to about two minutes at each corner.

Instancing the phase generator only for its own runs, through a `.if` block with alterparam and reset, fails in
the same way as in the loop harness: the kit's model parameters become undefined at parse time. The phase
generator is therefore always present, and a mux of three sky130_fd_sc_hd__nand2_1 cells feeds it either CLK_VCO
or a driven clock. The tuning runs select the parked driven clock.

At tt the phase generator passes at 585 MHz and fails at 700 MHz both through the mux and with the driven clock's
buffer wired straight to its clock pin, so the mux does not move the limit. PH_RST_B is the first phase to lose
its edges, because the half-period paths into the falling-edge flops are the slowest, so the toggle search counts
PH_SMP and PH_RST_B as well as CLK_OUT and PH_DCHG_10M.
