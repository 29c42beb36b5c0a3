fll_frontend leakage testbench
* ----------------------------------------------------------------------------
* frontend_leakage.sp    Net leakage on VC during hold
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/fll_frontend.spice

.options reltol=1e-5 abstol=1e-15 method=gear

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------

.param coarse  = 26
.param fine    = 32
.param edge    = 0.15n
* VC holds at the divider's VR, where a discharge ends at lock.
.param hold_at = 0.616
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k + 1))}

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

Vsupply supply_pin 0 {vdd}
Rsupply supply_pin vdd 1

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* One reset from 0 to 10 ns, then every switch stays off.
Vrst_b_in  rst_b_in  0 pwl(0 0 10n 0 {10n + edge} {vdd})
Vrst_in    rst_in    0 pwl(0 {vdd} 10n {vdd} {10n + edge} 0)
Vdch10_in  dch10_in  0 0
Vdch25_in  dch25_in  0 0
Vsmp_in    smp_in    0 0
Vsmp_b_in  smp_b_in  0 {vdd}

Xbuf_rst_b rst_b_in 0 0 vdd vdd ph_rst_b    sky130_fd_sc_hd__buf_2
Xbuf_rst   rst_in   0 0 vdd vdd ph_rst      sky130_fd_sc_hd__buf_2
Xbuf_dch10 dch10_in 0 0 vdd vdd ph_dchg_10m sky130_fd_sc_hd__buf_2
Xbuf_dch25 dch25_in 0 0 vdd vdd ph_dchg_2m5 sky130_fd_sc_hd__buf_2
Xbuf_smp   smp_in   0 0 vdd vdd ph_smp      sky130_fd_sc_hd__buf_2
Xbuf_smp_b smp_b_in 0 0 vdd vdd ph_smp_b    sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Trim code
* ----------------------------------------------------------------------------

* Each source holds the complement of its bit, because the inverter flips it.
Vtc0_n tc0_n 0 {vdd*(1 - bit(coarse, 0))}
Vtc1_n tc1_n 0 {vdd*(1 - bit(coarse, 1))}
Vtc2_n tc2_n 0 {vdd*(1 - bit(coarse, 2))}
Vtc3_n tc3_n 0 {vdd*(1 - bit(coarse, 3))}
Vtc4_n tc4_n 0 {vdd*(1 - bit(coarse, 4))}
Vtc5_n tc5_n 0 {vdd*(1 - bit(coarse, 5))}
Vtf0_n tf0_n 0 {vdd*(1 - bit(fine, 0))}
Vtf1_n tf1_n 0 {vdd*(1 - bit(fine, 1))}
Vtf2_n tf2_n 0 {vdd*(1 - bit(fine, 2))}
Vtf3_n tf3_n 0 {vdd*(1 - bit(fine, 3))}
Vtf4_n tf4_n 0 {vdd*(1 - bit(fine, 4))}
Vtf5_n tf5_n 0 {vdd*(1 - bit(fine, 5))}

Xinv_tc0 tc0_n 0 0 vdd vdd tc0 sky130_fd_sc_hd__inv_1
Xinv_tc1 tc1_n 0 0 vdd vdd tc1 sky130_fd_sc_hd__inv_1
Xinv_tc2 tc2_n 0 0 vdd vdd tc2 sky130_fd_sc_hd__inv_1
Xinv_tc3 tc3_n 0 0 vdd vdd tc3 sky130_fd_sc_hd__inv_1
Xinv_tc4 tc4_n 0 0 vdd vdd tc4 sky130_fd_sc_hd__inv_1
Xinv_tc5 tc5_n 0 0 vdd vdd tc5 sky130_fd_sc_hd__inv_1
Xinv_tf0 tf0_n 0 0 vdd vdd tf0 sky130_fd_sc_hd__inv_1
Xinv_tf1 tf1_n 0 0 vdd vdd tf1 sky130_fd_sc_hd__inv_1
Xinv_tf2 tf2_n 0 0 vdd vdd tf2 sky130_fd_sc_hd__inv_1
Xinv_tf3 tf3_n 0 0 vdd vdd tf3 sky130_fd_sc_hd__inv_1
Xinv_tf4 tf4_n 0 0 vdd vdd tf4 sky130_fd_sc_hd__inv_1
Xinv_tf5 tf5_n 0 0 vdd vdd tf5 sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Device under test, OTA load and probe
* ----------------------------------------------------------------------------

Xdut vdd 0 ph_rst_b ph_rst ph_dchg_10m ph_dchg_2m5 ph_smp ph_smp_b
+ tc0 tc1 tc2 tc3 tc4 tc5 tf0 tf1 tf2 tf3 tf4 tf5 vin vrs fll_frontend

Cota_vin vin 0 20f
Cota_vrs vrs 0 20f

* The probe follows a discharge from VDD to hold_at*VDD, then holds VC still, so every
* floating plate carries its real charge and its drift reaches the probe.
Vprobe probe 0 pwl(0 {vdd} 15n {vdd} 40n {hold_at*vdd} 1 {hold_at*vdd})
Vmeter probe xdut.vc 0

.ic v(vin)={hold_at*vdd}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save vdd xdut.vc xdut.vr vin i(vmeter)
tran 0.1n 400n 0 0.5n

* Charge of the ramp gives the capacitance on VC
meas tran q_ramp integ i(vmeter) from=15n to=40n
meas tran v_top  find v(xdut.vc) at=15n
meas tran v_hold find v(xdut.vc) at=40n
* The idle R0 legs follow VC through their own resistance, and the body capacitance
* of the 24 units of the 2.5 MHz leg settles with about 7 ns, so leakage is read late.
meas tran i_leak avg i(vmeter) from=250n to=400n
meas tran vr     avg v(xdut.vr) from=250n to=400n
meas tran vsup   avg v(vdd) from=250n to=400n

* i(vmeter) flows from the probe into VC, so leakage into VC reads negative.
let c_vc    = q_ramp/(v_hold - v_top)
let leak    = -i_leak
let k_fe    = vr*ln(vsup/vr)
let err_10m = abs(leak)*2.5*25e-9/(c_vc*k_fe)*100
let err_2m5 = abs(leak)*2.5*100e-9/(c_vc*k_fe)*100

let figure_c_vc_pf = c_vc*1e12
echo c_vc_pf = $&figure_c_vc_pf
let figure_leak_na = abs(leak)*1e9
echo leak_na = $&figure_leak_na
let figure_leak_into_vc_na = leak*1e9
echo leak_into_vc_na = $&figure_leak_into_vc_na
echo k_fe_v = $&k_fe
echo leak_err_10m_pct = $&err_10m
echo leak_err_2m5_pct = $&err_2m5
rusage totcputime
.endc

.end
