fll_frontend phases testbench
* ----------------------------------------------------------------------------
* frontend_phases.sp    Front end under generator-like phases
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/fll_frontend.spice

.options reltol=1e-4

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------

.param tv      = 25n
.param sel_10m = 1
.param sel_2m5 = 0
.param coarse  = 26
.param fine    = 32
.param edge    = 0.15n
.param iforce  = 10u
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k + 1))}

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

Vsupply supply_pin 0 {vdd}
Rsupply supply_pin vdd 1

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* Reset from 3.5 Tv to 4.5 Tv, discharge in cycle 1, sample from 2.5 Tv to 3 Tv.
* The dc values set the R0 measurement (operating point only, 10 MHz leg on).
Vrst_b_in  rst_b_in  0 dc {vdd} pulse(0 {vdd} {0.5*tv - edge/2} {edge} {edge} {3*tv - edge} {4*tv})
Vrst_in    rst_in    0 dc 0     pulse({vdd} 0 {0.5*tv - edge/2} {edge} {edge} {3*tv - edge} {4*tv})
Vdch10_in  dch10_in  0 dc {vdd} pulse(0 {vdd*sel_10m} {tv - edge/2} {edge} {edge} {tv - edge} {4*tv})
Vdch25_in  dch25_in  0 dc 0     pulse(0 {vdd*sel_2m5} {tv - edge/2} {edge} {edge} {tv - edge} {4*tv})
Vsmp_in    smp_in    0 dc 0     pulse(0 {vdd} {2.5*tv - edge/2} {edge} {edge} {0.5*tv - edge} {4*tv})
Vsmp_b_in  smp_b_in  0 dc {vdd} pulse({vdd} 0 {2.5*tv - edge/2} {edge} {edge} {0.5*tv - edge} {4*tv})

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
* Device under test and OTA load
* ----------------------------------------------------------------------------

Xdut vdd 0 ph_rst_b ph_rst ph_dchg_10m ph_dchg_2m5 ph_smp ph_smp_b
+ tc0 tc1 tc2 tc3 tc4 tc5 tf0 tf1 tf2 tf3 tf4 tf5 vin vrs fll_frontend

Cota_vin vin 0 20f
Cota_vrs vrs 0 20f

* R0 probe, live in the operating point only
Iforce 0 xdut.vc dc {iforce} pwl(0 0 1 0)

.ic v(vin)={0.616*vdd}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save vdd ph_rst_b ph_dchg_10m ph_dchg_2m5 ph_smp xdut.vc xdut.vr xdut.tap_10m xdut.tap_2m5 vin vrs

* Figures kept across analyses
let i_force = 10e-6
* Hold capacitance with the OTA input and wire loads
let c_vin   = 273e-15
let c_vrs   = 523e-15
let r0      = vector(2)
let ron     = vector(2)
let vsup    = vector(2)
let tvs     = vector(2)
let tvs[0]  = 25e-9
let tvs[1]  = 100e-9
let n       = 0

* R0 of each leg, switch included
op
let r0[0]   = v(xdut.vc)/i_force
let ron[0]  = v(xdut.tap_10m)/i_force
let vsup[0] = v(vdd)
alter vdch10_in dc = 0
alter vdch25_in dc = $&vsup
op
let r0[1]   = v(xdut.vc)/i_force
let ron[1]  = v(xdut.tap_2m5)/i_force

* 10 MHz range, then 2.5 MHz range
while n < 2
  if n = 0
    set rng = "10m"
  else
    set rng = "2m5"
    alterparam tv = 100n
    alterparam sel_10m = 0
    alterparam sel_2m5 = 1
    reset
  end
  let tstop = 12*tvs[n]
  let tstep = tvs[n]/50
  let tmax  = tvs[n]/25
  tran $&tstep $&tstop 0 $&tmax
  let tvn   = tvs[n]
  let tstop = 12*tvn

  let half   = 0.5*vsup[0]
  let tenth  = 0.1*vsup[0]
  let ninety = 0.9*vsup[0]
  if n = 0
    meas tran t_on  when v(ph_dchg_10m)=$&half rise=3
    meas tran t_off when v(ph_dchg_10m)=$&half fall=3
  else
    meas tran t_on  when v(ph_dchg_2m5)=$&half rise=3
    meas tran t_off when v(ph_dchg_2m5)=$&half fall=3
  end
  meas tran t_rst when v(ph_rst_b)=$&tenth rise=3
  meas tran t_rst0 when v(ph_rst_b)=$&half fall=2
  meas tran t_smp when v(ph_smp)=$&ninety fall=3
  let t_pre   = t_rst - 0.3e-9
  let t_half  = t_rst0 + 12.5e-9
  let t_in1   = t_on + 0.1*tvn
  let t_in2   = t_off - 0.1*tvn
  let t_hold  = t_rst + 0.3*tvn
  let t_rech  = t_off + 0.4*tvn
  let t_after = t_smp + 0.1*tvn
  let t_end   = tstop - 0.05*tvn
  let t_prev  = tstop - 4.05*tvn
  let t_first = tstop - 8.05*tvn
  let t_last  = tstop - 4*tvn
  meas tran vdd_rst  find v(vdd)     at=$&t_pre
  meas tran vc_rst   find v(xdut.vc) at=$&t_pre
  meas tran vdd_half find v(vdd)     at=$&t_half
  meas tran vc_half  find v(xdut.vc) at=$&t_half
  meas tran vc_hold  find v(xdut.vc) at=$&t_hold
  meas tran vc_start find v(xdut.vc) at=$&t_on
  meas tran vc_end   find v(xdut.vc) at=$&t_off
  meas tran vc_in1   find v(xdut.vc) at=$&t_in1
  meas tran vc_in2   find v(xdut.vc) at=$&t_in2
  meas tran vc_rech  find v(xdut.vc) at=$&t_rech
  meas tran vc_smp0  find v(xdut.vc) at=$&t_smp
  meas tran vc_smp1  find v(xdut.vc) at=$&t_after
  meas tran vin_smp0 find v(vin)     at=$&t_smp
  meas tran vin_smp1 find v(vin)     at=$&t_after
  meas tran vrs_pre  find v(vrs)     at=$&t_pre
  meas tran vrs_hold find v(vrs)     at=$&t_hold
  meas tran vin_first find v(vin)    at=$&t_first
  meas tran vin_prev find v(vin)     at=$&t_prev
  meas tran vin_end  find v(vin)     at=$&t_end
  meas tran vrs_end  find v(vrs)     at=$&t_end
  meas tran vr_avg   avg v(xdut.vr)  from=$&t_last to=$&tstop
  meas tran vdd_avg  avg v(vdd)      from=$&t_last to=$&tstop

  let t_d     = t_off - t_on
  let tau     = (t_in2 - t_in1)/ln(vc_in1/vc_in2)
  let c_eff   = tau/r0[n]
  let t_edge  = tau*ln(vc_start/vc_end) - t_d
  let tlock_f = tau*ln(vdd_avg/vr_avg)

  * VIN settles by a fixed ratio per sample, so extrapolate its last two moves
  let move_1  = vin_prev - vin_first
  let move_2  = vin_end - vin_prev
  let vin_ss  = vin_end
  let ratio   = 0
  if abs(move_1) > 1e-5
    let ratio = move_2/move_1
    if abs(ratio) < 0.9
      let vin_ss = vin_end + move_2*ratio/(1 - ratio)
    end
  end
  let tlock_s = t_d + tau*ln(vin_ss/vrs_end)

  * Figures, each in its own vector so that a failed measure cannot print a stale value
  let figure_r0_kohm = r0[n]/1e3
  echo r0_{$rng}_kohm = $&figure_r0_kohm
  let figure_ron_over_r0_pct = ron[n]/r0[n]*100
  echo ron_over_r0_{$rng}_pct = $&figure_ron_over_r0_pct
  let figure_c_eff_pf = c_eff*1e12
  echo c_eff_{$rng}_pf = $&figure_c_eff_pf
  let figure_t_d_ns = t_d*1e9
  echo t_d_{$rng}_ns = $&figure_t_d_ns
  let figure_t_edge_ps = t_edge*1e12
  echo t_edge_{$rng}_ps = $&figure_t_edge_ps
  let figure_reset_err_pct = abs(vdd_rst - vc_rst)/vdd_rst*100
  echo reset_err_{$rng}_pct = $&figure_reset_err_pct
  let figure_reset_err_half_pct = abs(vdd_half - vc_half)/vdd_half*100
  echo reset_err_half_{$rng}_pct = $&figure_reset_err_half_pct
  let figure_vc_end_v = vc_end
  echo vc_end_{$rng}_v = $&figure_vc_end_v
  let figure_vr_v = vr_avg
  echo vr_{$rng}_v = $&figure_vr_v
  let figure_vrs_v = vrs_end
  echo vrs_{$rng}_v = $&figure_vrs_v
  let figure_vin_v = vin_end
  echo vin_{$rng}_v = $&figure_vin_v
  let figure_vin_settled_v = vin_ss
  echo vin_settled_{$rng}_v = $&figure_vin_settled_v
  let figure_vin_move_mv = move_2*1e3
  echo vin_move_{$rng}_mv = $&figure_vin_move_mv
  let figure_alpha = 1 - ratio
  echo alpha_{$rng} = $&figure_alpha
  let figure_q_reset_fc = (vc_hold - vdd_rst)*c_eff*1e15
  echo q_reset_{$rng}_fc = $&figure_q_reset_fc
  let figure_q_tap_fc = (vc_end - vc_rech)*c_eff*1e15
  echo q_tap_{$rng}_fc = $&figure_q_tap_fc
  let figure_q_smp_hold_fc = (vin_smp1 - vin_smp0)*c_vin*1e15
  echo q_smp_hold_{$rng}_fc = $&figure_q_smp_hold_fc
  let figure_q_smp_c0_fc = (vc_smp1 - vc_smp0)*c_eff*1e15
  echo q_smp_c0_{$rng}_fc = $&figure_q_smp_c0_fc
  let figure_q_vrs_fc = (vrs_hold - vrs_pre)*c_vrs*1e15
  echo q_vrs_{$rng}_fc = $&figure_q_vrs_fc
  let figure_step_vin_minus_vrs_mv = (vin_smp1 - vin_smp0 - vrs_hold + vrs_pre)*1e3
  echo step_vin_minus_vrs_{$rng}_mv = $&figure_step_vin_minus_vrs_mv
  let figure_tlock_formula_ns = tlock_f*1e9
  echo tlock_formula_{$rng}_ns = $&figure_tlock_formula_ns
  let figure_tlock_ns = tlock_s*1e9
  echo tlock_{$rng}_ns = $&figure_tlock_ns
  let figure_period_ns = 4*tlock_s*1e9
  echo period_{$rng}_ns = $&figure_period_ns
  let figure_f_mhz = 0.25e-6/tlock_s
  echo f_{$rng}_mhz = $&figure_f_mhz
  let n = n + 1
end
rusage totcputime
.endc

.end
