integrator gain bench
* ----------------------------------------------------------------------------
* integrator_gain.sp    DC gain, gm, tail and Vbal on both ranges
* ----------------------------------------------------------------------------

.include ../circuits/fll_integrator.spice
.include ../circuits/fll_bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vring = 0.9
.param rsrc  = 10k
.param chold = 0.25p

* ----------------------------------------------------------------------------
* Supplies, one per block
* ----------------------------------------------------------------------------
VDD_LOGIC     vdd_logic     0  {vdd}
VDD_OTA_10M   vdd_ota_10m   0  {vdd}
VDD_OTA_2M5   vdd_ota_2m5   0  {vdd}
VDD_BIAS_10M  vdd_bias_10m  0  {vdd}
VDD_BIAS_2M5  vdd_bias_2m5  0  {vdd}
VDD_VCO       vdd_vco       0  {vdd}
VRING         ring          0  {vring}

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
* Differential input around the divider's VR (0.616 VDD), through the hold network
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
* Devices under test
* ----------------------------------------------------------------------------
XBIAS_10M   vdd_bias_10m  0 ibias_10m fll_bias
VSENSE_10M  ibias_10m     ibias_ota_10m  0
XOTA_10M    vdd_ota_10m   0 vinp vinn vctrl_10m ibias_ota_10m en en_b range range_b fll_integrator

XBIAS_2M5   vdd_bias_2m5  0 ibias_2m5 fll_bias
VSENSE_2M5  ibias_2m5     ibias_ota_2m5  0
XOTA_2M5    vdd_ota_2m5   0 vinp vinn vctrl_2m5 ibias_ota_2m5 en en_b range_2m5 range_b_2m5 fll_integrator

* Output hold, left open until the gm step
RHOLD_10M   vctrl_10m  hold_10m  1e15
VHOLD_10M   hold_10m   0         0.9
RHOLD_2M5   vctrl_2m5  hold_2m5  1e15
VHOLD_2M5   hold_2m5   0         0.9

* ----------------------------------------------------------------------------
* VCO control gates as load, 16 units on 10 MHz and 4 on 2.5 MHz
* ----------------------------------------------------------------------------
.subckt vco_gate_quad VDD G D
XU1  D G VDD VDD  sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 ad=0.162 as=0.162 pd=1.7 ps=1.7
XU2  D G VDD VDD  sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 ad=0.162 as=0.162 pd=1.7 ps=1.7
XU3  D G VDD VDD  sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 ad=0.162 as=0.162 pd=1.7 ps=1.7
XU4  D G VDD VDD  sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 ad=0.162 as=0.162 pd=1.7 ps=1.7
.ends vco_gate_quad

XL1  vdd_vco  vctrl_10m  ring  vco_gate_quad
XL2  vdd_vco  vctrl_10m  ring  vco_gate_quad
XL3  vdd_vco  vctrl_10m  ring  vco_gate_quad
XL4  vdd_vco  vctrl_10m  ring  vco_gate_quad
XL5  vdd_vco  vctrl_2m5  ring  vco_gate_quad

.control
set num_threads=1
let alpha = 0.8
* K_FE = VR ln(VDD/VR) at VR = 0.616 VDD and 1.8 V
let kfe   = 0.537
let kvco  = 4

* ----------------------------------------------------------------------------
* Operating point at zero input
* ----------------------------------------------------------------------------
op
let vbal_v_10m    = v(vctrl_10m)
let vbal_v_2m5    = v(vctrl_2m5)
let itail_ua_10m  = -i(vdd_ota_10m)*1e6
let itail_ua_2m5  = -i(vdd_ota_2m5)*1e6
let ibias_ua_10m  = i(vsense_10m)*1e6
let ibias_ua_2m5  = i(vsense_2m5)*1e6
let idd_bias_ua   = -i(vdd_bias_10m)*1e6
print vbal_v_10m vbal_v_2m5
print itail_ua_10m itail_ua_2m5
print ibias_ua_10m ibias_ua_2m5 idd_bias_ua

* ----------------------------------------------------------------------------
* Open-loop gain, sign and node admittance
* ----------------------------------------------------------------------------
ac dec 1 1 100k
let out_10m      = v(vctrl_10m)
let out_2m5      = v(vctrl_2m5)
let gain_10m     = mag(out_10m[0])
let gain_2m5     = mag(out_2m5[0])
let a_db_10m     = db(gain_10m)
let a_db_2m5     = db(gain_2m5)
let polarity_10m = real(out_10m[0])/gain_10m
let polarity_2m5 = real(out_2m5[0])/gain_2m5
let y_10m        = 1/out_10m[5]
let y_2m5        = 1/out_2m5[5]
print a_db_10m a_db_2m5 polarity_10m polarity_2m5

* ----------------------------------------------------------------------------
* Transconductance with VCTRL held at Vbal
* ----------------------------------------------------------------------------
alter vhold_10m dc = op1.vbal_v_10m
alter vhold_2m5 dc = op1.vbal_v_2m5
alter rhold_10m = 1
alter rhold_2m5 = 1
op
ac lin 1 1 1
let gm_10m    = mag(i(vhold_10m))
let gm_2m5    = mag(i(vhold_2m5))
let gm_us_10m = gm_10m*1e6
let gm_us_2m5 = gm_2m5*1e6
let tail_over_gm_v_10m = op1.itail_ua_10m*1e-6/gm_10m
let tail_over_gm_v_2m5 = op1.itail_ua_2m5*1e-6/gm_2m5
print gm_us_10m gm_us_2m5 tail_over_gm_v_10m tail_over_gm_v_2m5

* ----------------------------------------------------------------------------
* Node capacitance at 100 kHz and L over one output period
* ----------------------------------------------------------------------------
let cnode_pf_10m  = gm_10m*imag(ac1.y_10m)/(2*pi*100e3)*1e12
let cnode_pf_2m5  = gm_2m5*imag(ac1.y_2m5)/(2*pi*100e3)*1e12
let loop_gain_10m = alpha*kfe*kvco*gm_10m*100e-9/(cnode_pf_10m*1e-12)
let loop_gain_2m5 = alpha*kfe*kvco*gm_2m5*400e-9/(cnode_pf_2m5*1e-12)
print cnode_pf_10m cnode_pf_2m5 loop_gain_10m loop_gain_2m5
.endc

.end
