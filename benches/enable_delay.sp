fll_enable_delay late enable bench
* ----------------------------------------------------------------------------
* enable_delay.sp    EN_LATE release and hold time after EN falls
* ----------------------------------------------------------------------------

* EN through a kit inverter, high from 10 ns to 1.01 us
Vdd   vdd   0  {vdd}
Ven_n en_n  0  pwl(0 {vdd} 10n {vdd} 10.2n 0 1.01u 0 1.0102u {vdd})
Xen   en_n  0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* Nine flop clears, the clamp gate and the wire
Xdut  vdd 0 en en_late fll_enable_delay
Cload en_late 0 30f

.control
set num_threads=1
save v(vdd) v(en) v(en_late) v(xdut.hold) i(vdd)
tran 1n 4u 0 2n
let half = 0.5*v(vdd)[0]
let upper = 0.9*v(vdd)[0]
let lower = 0.1*v(vdd)[0]
meas tran release_s trig v(en) val=half rise=1 targ v(en_late) val=half rise=1
meas tran hold_s    trig v(en) val=half fall=1 targ v(en_late) val=half fall=1
meas tran late_fall_s trig v(en_late) val=upper fall=1 targ v(en_late) val=lower fall=1
meas tran idle_high_a avg i(vdd) from=0.5u to=1u
meas tran idle_low_a  avg i(vdd) from=3.5u to=4u
let release_ns   = release_s*1e9
let hold_us      = hold_s*1e6
let late_fall_ns = late_fall_s*1e9
let idle_high_na = -idle_high_a*1e9
let idle_low_na  = -idle_low_a*1e9
print release_ns hold_us late_fall_ns idle_high_na idle_low_na
.endc
.end
