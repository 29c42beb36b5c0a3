clip_fll ripple bench
* ----------------------------------------------------------------------------
* ripple.sp    Mean frequency shift under 1 MHz supply ripple
* ----------------------------------------------------------------------------

.param vsupply={vdd}
.param range_2m5=0 coarse=26 fine=32 fine_next=32 fine_step_at=1
.param enable_at=0.2n ripple_pp=0 ripple_hz=1meg ripple_delay=0
.param vctrl_start=0.8

.include benches/harness.spice
.include circuits/clip_fll.spice
.include build/phase_gen/fll_phase_gen.spice

.ic v(xdut.vctrl)={vctrl_start} v(xdut.vin)={0.497*vsupply} v(xdut.xvco.ring1)=0

.control
set num_threads=1
save v(clk_out)

* Clean supply
tran 1n 9u 0 0.25n
write ripple_clean.raw v(clk_out)

* 100 mV pp square ripple, 2 ns edges, at two phases
alterparam ripple_pp=0.1
reset
tran 1n 9u 0 0.25n
write ripple_phase0.raw v(clk_out)

alterparam ripple_delay=0.5u
reset
tran 1n 9u 0 0.25n
write ripple_phase180.raw v(clk_out)
.endc
.end
