clip_fll stability bench
* ----------------------------------------------------------------------------
* stability.sp    Locked loop response to a fine-code step
* ----------------------------------------------------------------------------

.param vsupply={vdd}
.param range_2m5=0 coarse=26 fine=32 fine_next=48 fine_step_at=4.5u
.param enable_at=0.2n ripple_pp=0 ripple_hz=1meg ripple_delay=0
.param vctrl_start=0.8

.include benches/harness.spice
.include circuits/clip_fll.spice
.include build/phase_gen/fll_phase_gen.spice

* A 16 LSB step (about 0.5%) keeps the response above the loop's own ripple
.ic v(xdut.vctrl)={vctrl_start} v(xdut.vin)={0.497*vsupply} v(xdut.xvco.ring1)=0

.control
set num_threads=1
save v(clk_out)

* 10 MHz range
tran 1n 9.5u 0 0.25n
write stability_10m.raw v(clk_out)

* 2.5 MHz range
alterparam range_2m5=1
alterparam fine_step_at=18u
reset
tran 4n 38u 0 0.5n
write stability_2m5.raw v(clk_out)
.endc
.end
