clip_fll lock bench
* ----------------------------------------------------------------------------
* lock.sp    Lock from enable with VCTRL at ground, 10 MHz range
* ----------------------------------------------------------------------------

.param vsupply={vdd}
.param range_2m5=0 coarse=26 fine=32
.param enable_at=200n ripple_pp=0 ripple_hz=1meg ripple_delay=0

.include benches/harness.spice
Vtc0_n tc0_n 0 {pin_n(bit(coarse, 0))}
.include circuits/clip_fll.spice
.include build/phase_gen/fll_phase_gen.spice

* EN is low until enable_at, which holds VCTRL at ground
.ic v(xdut.vctrl)=0 v(xdut.xvco.ring1)=0

.control
set num_threads=1
save v(clk_out) v(xdut.vctrl)
tran 1n 11u 0 0.25n
write lock.raw v(clk_out) v(xdut.vctrl)
.endc
.end
