integrator slew bench
* ----------------------------------------------------------------------------
* integrator_slew.sp    Slew on a differential step and the EN clamp
* ----------------------------------------------------------------------------

.include ../circuits/fll_integrator.spice
.include ../circuits/fll_bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vring = 0.9
.param vstep = 0.1
.param rsrc  = 10k
.param chold = 0.25p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD_LOGIC  vdd_logic  0  {vdd}
VDD_OTA    vdd_ota    0  {vdd}
VDD_BIAS   vdd_bias   0  {vdd}
VDD_VCO    vdd_vco    0  {vdd}
VRING      ring       0  {vring}

* ----------------------------------------------------------------------------
* Logic through kit inverters
* ----------------------------------------------------------------------------
* EN stays low until 1 us, so VCTRL starts clamped while the OTA pushes it up.
VENABLE  enable_in    0          PWL(0 0 1u 0 1.002u {vdd})
RENABLE  enable_in    enable_rc  1k
CENABLE  enable_rc    0          2f
XIE1     enable_rc    0 0 vdd_logic vdd_logic  en_b         sky130_fd_sc_hd__inv_1
XIE2     en_b         0 0 vdd_logic vdd_logic  en           sky130_fd_sc_hd__inv_1
VLOW     low          0  0
VHIGH    high         0  {vdd}
XIR1     low          0 0 vdd_logic vdd_logic  range_b      sky130_fd_sc_hd__inv_1
XIR2     range_b      0 0 vdd_logic vdd_logic  range        sky130_fd_sc_hd__inv_1
XIR3     high         0 0 vdd_logic vdd_logic  range_b_2m5  sky130_fd_sc_hd__inv_1
XIR4     range_b_2m5  0 0 vdd_logic vdd_logic  range_2m5    sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Differential steps, +vstep and then -vstep
* ----------------------------------------------------------------------------
* The 2.5 MHz range slews four times slower, so its step reverses later.
VCM        cm         0          DC {0.616*vdd}
VDIFF_10M  diff_10m   0          PWL(0 {vstep} 10u {vstep} 10.002u {-vstep})
VDIFF_2M5  diff_2m5   0          PWL(0 {vstep} 36u {vstep} 36.002u {-vstep})
EPOS_10M   src_p_10m  cm         diff_10m 0   0.5
ENEG_10M   src_n_10m  cm         diff_10m 0  -0.5
EPOS_2M5   src_p_2m5  cm         diff_2m5 0   0.5
ENEG_2M5   src_n_2m5  cm         diff_2m5 0  -0.5
RP_10M     src_p_10m  vinp_10m   {rsrc}
RN_10M     src_n_10m  vinn_10m   {rsrc}
RP_2M5     src_p_2m5  vinp_2m5   {rsrc}
RN_2M5     src_n_2m5  vinn_2m5   {rsrc}
CHP_10M    vinp_10m   0          {chold}
CHN_10M    vinn_10m   0          {chold}
CHP_2M5    vinp_2m5   0          {chold}
CHN_2M5    vinn_2m5   0          {chold}

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------
XBIAS_10M  vdd_bias  0 ibias_10m fll_bias
XOTA_10M   vdd_ota   0 vinp_10m vinn_10m vctrl_10m ibias_10m en en_b range range_b fll_integrator
XBIAS_2M5  vdd_bias  0 ibias_2m5 fll_bias
XOTA_2M5   vdd_ota   0 vinp_2m5 vinn_2m5 vctrl_2m5 ibias_2m5 en en_b range_2m5 range_b_2m5 fll_integrator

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
save v(vctrl_10m) v(vctrl_2m5)

* ----------------------------------------------------------------------------
* 100 mV step, tail partly steered
* ----------------------------------------------------------------------------
tran 10n 64u 0 20n
meas tran clamp_10m  find v(vctrl_10m) at=0.95u
meas tran clamp_2m5  find v(vctrl_2m5) at=0.95u
meas tran up_a_10m   when v(vctrl_10m)=0.4 rise=1
meas tran up_b_10m   when v(vctrl_10m)=0.7 rise=1
meas tran up_a_2m5   when v(vctrl_2m5)=0.4 rise=1
meas tran up_b_2m5   when v(vctrl_2m5)=0.7 rise=1
meas tran turn_10m   find v(vctrl_10m) at=10u
meas tran turn_2m5   find v(vctrl_2m5) at=36u
let from_10m = turn_10m - 0.05
let to_10m   = turn_10m - 0.35
let from_2m5 = turn_2m5 - 0.05
let to_2m5   = turn_2m5 - 0.35
set from_10m = "$&from_10m"
set to_10m   = "$&to_10m"
set from_2m5 = "$&from_2m5"
set to_2m5   = "$&to_2m5"
meas tran down_a_10m when v(vctrl_10m)=$from_10m fall=1 td=10u
meas tran down_b_10m when v(vctrl_10m)=$to_10m   fall=1 td=10u
meas tran down_a_2m5 when v(vctrl_2m5)=$from_2m5 fall=1 td=36u
meas tran down_b_2m5 when v(vctrl_2m5)=$to_2m5   fall=1 td=36u

* Slew in mV per 100 ns over 0.3 V of travel
* The fall is timed from 50 mV below the level at the reversal, because the
* small step at the slow corner reverses before VCTRL reaches 0.9 V.
let clamp_mv_10m           = clamp_10m*1e3
let clamp_mv_2m5           = clamp_2m5*1e3
let slew_small_up_mv_10m   = 300/((up_b_10m - up_a_10m)/100n)
let slew_small_down_mv_10m = 300/((down_b_10m - down_a_10m)/100n)
let slew_small_up_mv_2m5   = 300/((up_b_2m5 - up_a_2m5)/100n)
let slew_small_down_mv_2m5 = 300/((down_b_2m5 - down_a_2m5)/100n)
print clamp_mv_10m clamp_mv_2m5
print slew_small_up_mv_10m slew_small_down_mv_10m slew_small_up_mv_2m5 slew_small_down_mv_2m5

* ----------------------------------------------------------------------------
* 400 mV step, whole tail steered as during capture
* ----------------------------------------------------------------------------
alterparam vstep = 0.4
reset
tran 10n 64u 0 20n
meas tran up_a_10m   when v(vctrl_10m)=0.4 rise=1
meas tran up_b_10m   when v(vctrl_10m)=0.7 rise=1
meas tran up_a_2m5   when v(vctrl_2m5)=0.4 rise=1
meas tran up_b_2m5   when v(vctrl_2m5)=0.7 rise=1
meas tran turn_10m   find v(vctrl_10m) at=10u
meas tran turn_2m5   find v(vctrl_2m5) at=36u
let from_10m = turn_10m - 0.05
let to_10m   = turn_10m - 0.35
let from_2m5 = turn_2m5 - 0.05
let to_2m5   = turn_2m5 - 0.35
set from_10m = "$&from_10m"
set to_10m   = "$&to_10m"
set from_2m5 = "$&from_2m5"
set to_2m5   = "$&to_2m5"
meas tran down_a_10m when v(vctrl_10m)=$from_10m fall=1 td=10u
meas tran down_b_10m when v(vctrl_10m)=$to_10m   fall=1 td=10u
meas tran down_a_2m5 when v(vctrl_2m5)=$from_2m5 fall=1 td=36u
meas tran down_b_2m5 when v(vctrl_2m5)=$to_2m5   fall=1 td=36u

let slew_up_mv_10m    = 300/((up_b_10m - up_a_10m)/100n)
let slew_down_mv_10m  = 300/((down_b_10m - down_a_10m)/100n)
let slew_up_mv_2m5    = 300/((up_b_2m5 - up_a_2m5)/100n)
let slew_down_mv_2m5  = 300/((down_b_2m5 - down_a_2m5)/100n)
let slew_cycle_mv_2m5 = 4*slew_up_mv_2m5
print slew_up_mv_10m slew_down_mv_10m slew_up_mv_2m5 slew_down_mv_2m5 slew_cycle_mv_2m5
.endc

.end
