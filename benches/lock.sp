clip_fll lock bench
* ----------------------------------------------------------------------------
* lock.sp    Lock from enable with VCTRL at ground, 10 MHz range
* ----------------------------------------------------------------------------

.param vsupply={vdd}
.param range_2m5=0 coarse=26 fine=32
.param enable_at=200n

.include benches/harness.spice
Vsupply supply_pin 0 {vsupply}
Ven_n en_n 0 pwl(0 {vsupply} {enable_at} {vsupply} {enable_at + edge} 0)
Erange_n range_n 0 supply_pin 0 {1 - range_2m5}
Etc0 tc0_source 0 supply_pin 0 {bit(coarse, 0)}
Rtc0 tc0_source tc0 {trim_ohms}
.include circuits/clip_fll.spice
.include build/phase_gen/fll_phase_gen.spice

* EN is low until enable_at, which holds VCTRL at ground
.ic v(xdut.vctrl)=0 v(xdut.xvco.ring1)=0

* KLU reads about 120 ppm high, far inside the 0.5% of the lock tolerance
.option klu

.control
set num_threads=1
save v(clk_out) v(xdut.vctrl)

* The meter's window reads the final frequency to 0.025% by 8.86 us at slow, the
* latest corner, in the KLU run of commit 98a3691
tran 1n 9.5u 0 0.25n
write lock.raw v(clk_out) v(xdut.vctrl)
.endc
.end
