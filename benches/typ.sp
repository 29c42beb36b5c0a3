clip_fll typ bench
* ----------------------------------------------------------------------------
* typ.sp    Whole loop near lock on both ranges, nominal code
* ----------------------------------------------------------------------------

.param vsupply={vdd}
.param range_2m5=0 coarse=26 fine=32
.param enable_at=0.2n
.param vctrl_start=0.8

.include benches/harness.spice
Vsupply supply_pin 0 {vsupply}
Ven_n en_n 0 pwl(0 {vsupply} {enable_at} {vsupply} {enable_at + edge} 0)
Erange_n range_n 0 supply_pin 0 {1 - range_2m5}
Etc0 tc0_source 0 supply_pin 0 {bit(coarse, 0)}
Rtc0 tc0_source tc0 {trim_ohms}
.include circuits/clip_fll.spice
.include build/phase_gen/fll_phase_gen.spice

* Start near lock, with the held samples at the divider ratio
.ic v(xdut.vctrl)={vctrl_start} v(xdut.vin)={0.616*vsupply} v(xdut.xvco.ring1)=0

* KLU reads about 120 ppm high, far inside the 5% of the typical rows
.option klu

.control
set num_threads=1
save v(clk_out) i(vsupply)

* 10 MHz range, 60 periods: from about 2% off the meter's window may open at its
* 18-period floor when the mean is read to 0.25%
tran 1n 6u 0 0.25n
write typ_10m.raw v(clk_out) i(vsupply)

* 2.5 MHz range
alterparam range_2m5=1
reset
tran 4n 24u 0 0.5n
write typ_2m5.raw v(clk_out) i(vsupply)
.endc
.end
