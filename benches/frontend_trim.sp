fll_frontend trim testbench
* ----------------------------------------------------------------------------
* frontend_trim.sp    C0 against trim code, reset of the largest C0
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/fll_frontend.spice

.options reltol=1e-4

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------

.param edge    = 0.15n
.param vc_bias = 0.7
.param r0_nom  = 36k

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

Vsupply supply_pin 0 {vdd}
Rsupply supply_pin vdd 1

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* The dc values hold the 10 MHz discharge for the ac runs. The transient starts a
* reset at 1 ns with VC at half the supply.
Vrst_b_in  rst_b_in  0 dc {vdd} pwl(0 {vdd} 1n {vdd} {1n + edge} 0)
Vrst_in    rst_in    0 dc 0     pwl(0 0 1n 0 {1n + edge} {vdd})
Vdch10_in  dch10_in  0 dc {vdd} pwl(0 0 1 0)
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
* The control section sets them for each code.
Vtc0_n tc0_n 0 0
Vtc1_n tc1_n 0 0
Vtc2_n tc2_n 0 0
Vtc3_n tc3_n 0 0
Vtc4_n tc4_n 0 0
Vtc5_n tc5_n 0 0
Vtf0_n tf0_n 0 0
Vtf1_n tf1_n 0 0
Vtf2_n tf2_n 0 0
Vtf3_n tf3_n 0 0
Vtf4_n tf4_n 0 0
Vtf5_n tf5_n 0 0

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

* Biases VC at vc_bias*VDD through the 10 MHz leg and carries the ac probe current
Iforce 0 xdut.vc dc {vc_bias*vdd/r0_nom} ac 1 pwl(0 0 1 0)

* Ties that put floating plates at their level during a discharge. Without them the
* operating point leaves these nodes wherever leakage balances and moves cmin by 5 fF.
* At 1 GOhm they are invisible to the 1 MHz probe.
Rtie_cb0 xdut.cbot0  xdut.vc     1g
Rtie_cb1 xdut.cbot1  xdut.vc     1g
Rtie_cb2 xdut.cbot2  xdut.vc     1g
Rtie_cb3 xdut.cbot3  xdut.vc     1g
Rtie_cb4 xdut.cbot4  xdut.vc     1g
Rtie_cb5 xdut.cbot5  xdut.vc     1g
Rtie_ser xdut.series vdd         1g
Rtie_fb0 xdut.fbot0  xdut.series 1g
Rtie_fb1 xdut.fbot1  xdut.series 1g
Rtie_fb2 xdut.fbot2  xdut.series 1g
Rtie_fb3 xdut.fbot3  xdut.series 1g
Rtie_fb4 xdut.fbot4  xdut.series 1g
Rtie_fb5 xdut.fbot5  xdut.series 1g
Rtie_cp0 xdut.cpull0 vdd         1g
Rtie_cp1 xdut.cpull1 vdd         1g
Rtie_cp2 xdut.cpull2 vdd         1g
Rtie_cp3 xdut.cpull3 vdd         1g
Rtie_cp4 xdut.cpull4 vdd         1g
Rtie_cp5 xdut.cpull5 vdd         1g
Rtie_fp0 xdut.fpull0 vdd         1g
Rtie_fp1 xdut.fpull1 vdd         1g
Rtie_fp2 xdut.fpull2 vdd         1g
Rtie_fp3 xdut.fpull3 vdd         1g
Rtie_fp4 xdut.fpull4 vdd         1g
Rtie_fp5 xdut.fpull5 vdd         1g
Rtie_vin vin         xdut.vc     1g

.ic v(xdut.vc)={0.5*vdd} v(xdut.series)={0.93*vdd} v(vin)={0.5*vdd}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save vdd ph_rst_b xdut.vc

* Codes: coarse 0, 31, 32, 63 at fine 0, the fine sweep at coarse 0, then (32, 32),
* (63, 32), the nominal (26, 32), (0, 32) and last (63, 63) for the reset run
let n_codes = 73
let coarse  = vector(n_codes)*0
let fine    = vector(n_codes)*0
let coarse[1] = 31
let coarse[2] = 32
let coarse[3] = 63
let k = 0
while k < 64
  let fine[4 + k] = k
  let k = k + 1
end
let coarse[68] = 32
let fine[68]   = 32
let coarse[69] = 63
let fine[69]   = 32
let coarse[70] = 26
let fine[70]   = 32
let fine[71]   = 32
let coarse[72] = 63
let fine[72]   = 63

let c_code = vector(n_codes)*0
let vsup   = vector(2)*0
let w      = 2*pi*1e6
op
let vsup[0] = v(vdd)

let i = 0
while i < n_codes
  let cc = coarse[i]
  let ff = fine[i]
  let l0 = vsup[0]*(1 - (floor(cc/1) - 2*floor(cc/2)))
  let l1 = vsup[0]*(1 - (floor(cc/2) - 2*floor(cc/4)))
  let l2 = vsup[0]*(1 - (floor(cc/4) - 2*floor(cc/8)))
  let l3 = vsup[0]*(1 - (floor(cc/8) - 2*floor(cc/16)))
  let l4 = vsup[0]*(1 - (floor(cc/16) - 2*floor(cc/32)))
  let l5 = vsup[0]*(1 - (floor(cc/32) - 2*floor(cc/64)))
  alter vtc0_n dc = $&l0
  alter vtc1_n dc = $&l1
  alter vtc2_n dc = $&l2
  alter vtc3_n dc = $&l3
  alter vtc4_n dc = $&l4
  alter vtc5_n dc = $&l5
  let l0 = vsup[0]*(1 - (floor(ff/1) - 2*floor(ff/2)))
  let l1 = vsup[0]*(1 - (floor(ff/2) - 2*floor(ff/4)))
  let l2 = vsup[0]*(1 - (floor(ff/4) - 2*floor(ff/8)))
  let l3 = vsup[0]*(1 - (floor(ff/8) - 2*floor(ff/16)))
  let l4 = vsup[0]*(1 - (floor(ff/16) - 2*floor(ff/32)))
  let l5 = vsup[0]*(1 - (floor(ff/32) - 2*floor(ff/64)))
  alter vtf0_n dc = $&l0
  alter vtf1_n dc = $&l1
  alter vtf2_n dc = $&l2
  alter vtf3_n dc = $&l3
  alter vtf4_n dc = $&l4
  alter vtf5_n dc = $&l5
  ac lin 1 1e6 1e6
  let c_code[i] = imag(1/v(xdut.vc))/w
  let i = i + 1
end

* Figures
let c_fine  = c_code[4,67]
let steps   = c_fine[1,63] - c_fine[0,62]
let step_pct = vecmax(steps/c_fine[0,62])*100
let step_min = vecmin(steps)
let span    = c_fine[63] - c_fine[0]
let coarse_avg = (c_code[3] - c_code[0])/63
let coarse_msb = c_code[2] - c_code[1]
let coarse_max = coarse_msb
if coarse_avg > coarse_msb
  let coarse_max = coarse_avg
end
let overlap = span/coarse_max

let figure_cmin_pf = c_code[0]*1e12
echo cmin_pf = $&figure_cmin_pf
let figure_cmax_pf = c_code[72]*1e12
echo cmax_pf = $&figure_cmax_pf
let figure_c_coarse0_pf = c_code[71]*1e12
echo c_coarse0_pf = $&figure_c_coarse0_pf
let figure_c_coarse32_pf = c_code[68]*1e12
echo c_coarse32_pf = $&figure_c_coarse32_pf
let figure_c_coarse63_pf = c_code[69]*1e12
echo c_coarse63_pf = $&figure_c_coarse63_pf
let figure_c_nominal_pf = c_code[70]*1e12
echo c_nominal_pf = $&figure_c_nominal_pf
let figure_coarse_step_ff = coarse_avg*1e15
echo coarse_step_ff = $&figure_coarse_step_ff
let figure_coarse_step_msb_ff = coarse_msb*1e15
echo coarse_step_msb_ff = $&figure_coarse_step_msb_ff
let figure_fine_step_max_ff = vecmax(steps)*1e15
echo fine_step_max_ff = $&figure_fine_step_max_ff
let figure_fine_step_min_ff = step_min*1e15
echo fine_step_min_ff = $&figure_fine_step_min_ff
echo fine_step_pct = $&step_pct
let figure_fine_span_ff = span*1e15
echo fine_span_ff = $&figure_fine_span_ff
echo overlap_coarse_steps = $&overlap

* Reset of the largest C0 from half the supply
option reltol=1e-5
tran 0.02n 30n 0 0.1n
meas tran t_start when v(ph_rst_b)=0.9 fall=1
let t_half = t_start + 12.5e-9
let t_full = t_start + 25e-9
meas tran vc_half find v(xdut.vc) at=$&t_half
meas tran vc_full find v(xdut.vc) at=$&t_full
meas tran vdd_half find v(vdd) at=$&t_half
meas tran vdd_full find v(vdd) at=$&t_full
let figure_reset_err_half_cmax_pct = abs(vdd_half - vc_half)/vdd_half*100
echo reset_err_half_cmax_pct = $&figure_reset_err_half_cmax_pct
let figure_reset_err_cmax_pct = abs(vdd_full - vc_full)/vdd_full*100
echo reset_err_cmax_pct = $&figure_reset_err_cmax_pct
rusage totcputime
.endc

.end
