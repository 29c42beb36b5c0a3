clip_fll stability bench
* ----------------------------------------------------------------------------
* stability.sp    Locked loop response to a 4 LSB fine-code step
* ----------------------------------------------------------------------------

.param vsupply={vdd}
.param range_2m5=0 coarse=26 fine=32 fine_next=36 fine_step_at=3u
.param enable_at=1n ripple_pp=0 ripple_hz=1meg ripple_delay=0
.param vctrl_start=0.8

.include benches/harness.spice
.include circuits/clip_fll.spice
.include build/phase_gen/fll_phase_gen.spice

.ic v(xdut.vctrl)={vctrl_start} v(xdut.vin)={0.497*vsupply} v(xdut.xvco.ring1)=0

.control
set num_threads=1
save v(clk_out)

* 10 MHz range
tran 1n 8u
write stability_10m.raw v(clk_out)

* 2.5 MHz range
alterparam range_2m5=1
alterparam fine_step_at=12u
reset
tran 1n 32u
write stability_2m5.raw v(clk_out)
.endc
.end
