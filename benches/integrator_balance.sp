integrator balance bench
* ----------------------------------------------------------------------------
* integrator_balance.sp    VCTRL - Vbal at lock on both ranges
* ----------------------------------------------------------------------------

.include ../circuits/fll_integrator.spice
.include ../circuits/fll_bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vring = 0.9
.param rsrc  = 10k
.param chold = 0.25p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD_LOGIC    vdd_logic    0  {vdd}
VDD_OTA_10M  vdd_ota_10m  0  {vdd}
VDD_OTA_2M5  vdd_ota_2m5  0  {vdd}
VDD_BIAS     vdd_bias     0  {vdd}
VDD_VCO      vdd_vco      0  {vdd}
VRING_10M    ring_10m     0  {vring}
VRING_2M5    ring_2m5     0  {vring}

* ----------------------------------------------------------------------------
* Static logic through kit inverters
* ----------------------------------------------------------------------------
VLOW   low          0  0
VHIGH  high         0  {vdd}
XIE1   high         0 0 vdd_logic vdd_logic  en_b         sky130_fd_sc_hd__inv_1
XIE2   en_b         0 0 vdd_logic vdd_logic  en           sky130_fd_sc_hd__inv_1
XIR1   low          0 0 vdd_logic vdd_logic  range_b      sky130_fd_sc_hd__inv_1
XIR2   range_b      0 0 vdd_logic vdd_logic  range        sky130_fd_sc_hd__inv_1
XIR3   high         0 0 vdd_logic vdd_logic  range_b_2m5  sky130_fd_sc_hd__inv_1
XIR4   range_b_2m5  0 0 vdd_logic vdd_logic  range_2m5    sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Inputs at the divider's VR (0.616 VDD) through the hold network
* ----------------------------------------------------------------------------
VCM    cm     0     DC {0.616*vdd}
VDIFF  diff   0     DC 0 AC 1
EPOS   src_p  cm    diff 0   0.5
ENEG   src_n  cm    diff 0  -0.5
RP     src_p  vinp  {rsrc}
RN     src_n  vinn  {rsrc}
CHP    vinp   0     {chold}
CHN    vinn   0     {chold}

* ----------------------------------------------------------------------------
* Devices under test, each with its own bias
* ----------------------------------------------------------------------------
XBIAS_10M  vdd_bias     0 ibias_10m fll_bias
XOTA_10M   vdd_ota_10m  0 vinp vinn vctrl_10m ibias_10m en en_b range range_b fll_integrator
XBIAS_2M5  vdd_bias     0 ibias_2m5 fll_bias
XOTA_2M5   vdd_ota_2m5  0 vinp vinn vctrl_2m5 ibias_2m5 en en_b range_2m5 range_b_2m5 fll_integrator

* ----------------------------------------------------------------------------
* VCO control device, 16 units on 10 MHz and 4 on 2.5 MHz
* ----------------------------------------------------------------------------
* Both groups hang on the swept gate VGATE, with their drains at the estimated
* starved-node voltage of the ring.
.subckt vco_control_quad VDD G D
XU1  D G VDD VDD  sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 ad=0.162 as=0.162 pd=1.7 ps=1.7
XU2  D G VDD VDD  sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 ad=0.162 as=0.162 pd=1.7 ps=1.7
XU3  D G VDD VDD  sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 ad=0.162 as=0.162 pd=1.7 ps=1.7
XU4  D G VDD VDD  sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 ad=0.162 as=0.162 pd=1.7 ps=1.7
.ends vco_control_quad

VGATE  gate  0  0.8
XQ1  vdd_vco  gate  ring_10m  vco_control_quad
XQ2  vdd_vco  gate  ring_10m  vco_control_quad
XQ3  vdd_vco  gate  ring_10m  vco_control_quad
XQ4  vdd_vco  gate  ring_10m  vco_control_quad
XQ5  vdd_vco  gate  ring_2m5  vco_control_quad

.control
set num_threads=1
let kfe = 0.62

* ----------------------------------------------------------------------------
* Balance point and gain at zero input
* ----------------------------------------------------------------------------
op
let vbal_10m  = v(vctrl_10m)
let vbal_2m5  = v(vctrl_2m5)
let itail_10m = -i(vdd_ota_10m)
let itail_2m5 = -i(vdd_ota_2m5)

ac dec 1 1 10
let out_10m  = v(vctrl_10m)
let out_2m5  = v(vctrl_2m5)
let gain_10m = mag(out_10m[0])
let gain_2m5 = mag(out_2m5[0])

* ----------------------------------------------------------------------------
* Gate voltage at the load unit current
* ----------------------------------------------------------------------------
* A load unit carries I_tail/8 on 10 MHz (4 per side) and I_tail/2 on
* 2.5 MHz (1 per side).
dc vgate 0 2 1m
let miss_10m = i(vring_10m) - 16*op1.itail_10m/8
let miss_2m5 = i(vring_2m5) - 4*op1.itail_2m5/2
meas dc vlock_10m find v(gate) when miss_10m=0
meas dc vlock_2m5 find v(gate) when miss_2m5=0

* Same on 10 MHz with the VCO drawing 10% more than the replica ratio
let miss_high_10m = i(vring_10m) - 1.1*16*op1.itail_10m/8
meas dc vhigh_10m find v(gate) when miss_high_10m=0

* ----------------------------------------------------------------------------
* Offset from Vbal and its frequency error
* ----------------------------------------------------------------------------
let vbal_v_10m       = op1.vbal_10m
let vbal_v_2m5       = op1.vbal_2m5
let dv_signed_mv_10m = (vlock_10m - vbal_v_10m)*1e3
let dv_signed_mv_2m5 = (vlock_2m5 - vbal_v_2m5)*1e3
let dv_mv_10m        = abs(dv_signed_mv_10m)
let dv_mv_2m5        = abs(dv_signed_mv_2m5)
let err_pct_10m      = dv_mv_10m*1e-3/(ac1.gain_10m*kfe)*100
let err_pct_2m5      = dv_mv_2m5*1e-3/(ac1.gain_2m5*kfe)*100
print vbal_v_10m vlock_10m dv_signed_mv_10m dv_mv_10m err_pct_10m
print vbal_v_2m5 vlock_2m5 dv_signed_mv_2m5 dv_mv_2m5 err_pct_2m5
let dv_per_10pct_mv_10m = abs(vhigh_10m - vlock_10m)*1e3
print dv_per_10pct_mv_10m
.endc

.end
