integrator balance bench
* ----------------------------------------------------------------------------
* integrator_balance.sp    VCTRL - Vbal and held input error at lock
* ----------------------------------------------------------------------------

.include ../circuits/fll_integrator.spice
.include ../circuits/fll_bias.spice
.include ../circuits/fll_vco.spice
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
VDD_OSC      vdd_osc      0  {vdd}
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

* Output hold, left open until the held-error sweeps
RHOLD_10M  vctrl_10m  hold_10m  1e15
VHOLD_10M  hold_10m   0         0.9
RHOLD_2M5  vctrl_2m5  hold_2m5  1e15
VHOLD_2M5  hold_2m5   0         0.9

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

* ----------------------------------------------------------------------------
* VCO block on a held VCTRL
* ----------------------------------------------------------------------------
VOSC    vctrl_osc  0  0.8
VSEL    select     0  0
XSEL1   select     0 0 vdd_logic vdd_logic  osc_range_b  sky130_fd_sc_hd__inv_1
XSEL2   osc_range_b 0 0 vdd_logic vdd_logic osc_range    sky130_fd_sc_hd__inv_1
XOSC    vdd_osc 0 vctrl_osc osc_range osc_range_b clk_vco fll_vco
XCLK    clk_vco    0 0 vdd_logic vdd_logic  clk_vco_b    sky130_fd_sc_hd__inv_1
CLOAD   clk_vco    0  20f

* One ring node starts low, so that every run oscillates at once
.ic v(xosc.ring1)=0 v(xosc.vring)=0.8

.control
set num_threads=1
let vsup = @vdd_logic[dc]
let kfe  = 0.616*vsup*ln(1/0.616)
set vtop = "$&vsup"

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

* ----------------------------------------------------------------------------
* VCTRL at which the VCO block runs at 40 MHz and 10 MHz
* ----------------------------------------------------------------------------
* From Vbal each run steps by ln(f/fgoal)/k_VCO, with k_VCO taken from the
* last two runs once they lie 5 mV apart. Runs repeat to 0.25% in f, about
* 1 mV of VCTRL, because the VCO's period over six edges scatters by about
* 0.2% from run to run. A run too short for its nine edges is repeated with
* twice the window.
setplot new
set keep   = $curplot
let vh     = vsup/2
set vhalf  = $&vh
let vbals  = vector(2)
let vbals[0] = op1.vbal_10m
let vbals[1] = op1.vbal_2m5
let vlocks = vector(2)
let index  = 0
set names  = ( _10m _2m5 )

foreach selection 0 1
  let index = index + 1
  set range = $names[$&index]
  let fgoal = 40e6/(1 + 3*$selection)
  let vsel  = vsup*$selection
  alter VSEL dc = $&vsel
  let vnow  = vbals[index - 1]
  let fwin  = fgoal/2
  let kvco  = 3.5
  let runs  = 0
  let good  = 0
  let found = 0
  while runs < 8
    alter VOSC dc = $&vnow
    let tstop = 11/fwin
    let tmax  = 1/(40*fgoal)
    tran 20p $&tstop 0 $&tmax
    let tp = -1
    meas tran tp trig v(clk_vco) val=$vhalf rise=3 targ v(clk_vco) val=$vhalf rise=9
    set tranplot = $curplot
    setplot $keep
    let tp = {$tranplot}.tp
    destroy $tranplot
    let runs = runs + 1
    if tp le 0
      let fwin = fwin/2
    else
      let fnow = 6/tp
      let miss = ln(fnow/fgoal)
      if good gt 0
        if abs(vnow - vprev) gt 5e-3
          let kvco = ln(fprev/fnow)/(vnow - vprev)
        end
        if kvco lt 1
          let kvco = 1
        end
      end
      let good  = good + 1
      let vprev = vnow
      let fprev = fnow
      let vnow  = vnow + miss/kvco
      let fwin  = 0.8*fgoal
      if abs(miss) lt 2.5e-3
        let found = 1
        break
      end
    end
  end
  if found
    let vlocks[index - 1] = vnow
    let vshow = vnow
    let fshow = fprev/1e6
    echo "vlock_vco{$range} = $&vshow"
    echo "f_vco_last_mhz{$range} = $&fshow"
  else
    echo "error: the VCO block reached no lock point on{$range} in $&runs runs"
  end
  echo "vco_runs{$range} = $&runs"
end
alter VSEL dc = 0

* ----------------------------------------------------------------------------
* Held input error at the VCO's lock point
* ----------------------------------------------------------------------------
* VCTRL is held and VIN - VRS is swept to null the OTA's output current.
* Two more sweeps find where on VCTRL the held error reaches -1 mV and +1 mV.
let vhold_10m_at = vlocks[0]
let vhold_2m5_at = vlocks[1]
alter rhold_10m = 1
alter rhold_2m5 = 1
alter vhold_10m dc = $&vhold_10m_at
alter vhold_2m5 dc = $&vhold_2m5_at
dc vdiff -0.15 0.15 0.1m
let held_10m = -1
let held_2m5 = -1
meas dc held_10m find v(diff) when i(vhold_10m)=0
meas dc held_2m5 find v(diff) when i(vhold_2m5)=0
set heldplot = $curplot

setplot $keep
let reach = vector(4)
let edge  = 0
foreach slice _10m _2m5
  foreach error -1m 1m
    alter vdiff dc = $error
    dc vhold{$slice} 0 $vtop 1m
    let vedge = -1
    meas dc vedge find v(hold{$slice}) when i(vhold{$slice})=0
    set edgeplot = $curplot
    setplot $keep
    let reach[edge] = {$edgeplot}.vedge
    destroy $edgeplot
    let edge = edge + 1
  end
end
alter vdiff dc = 0

setplot $keep
let held_error_signed_mv_10m = {$heldplot}.held_10m*1e3
let held_error_signed_mv_2m5 = {$heldplot}.held_2m5*1e3
let held_error_mv_10m        = abs(held_error_signed_mv_10m)
let held_error_mv_2m5        = abs(held_error_signed_mv_2m5)
let held_error_pct_10m       = held_error_mv_10m*1e-3/kfe*100
let held_error_pct_2m5       = held_error_mv_2m5*1e-3/kfe*100
let held_1mv_low_v_10m       = reach[0]
let held_1mv_high_v_10m      = reach[1]
let held_1mv_low_v_2m5       = reach[2]
let held_1mv_high_v_2m5      = reach[3]
print held_error_signed_mv_10m held_error_mv_10m held_error_pct_10m held_1mv_low_v_10m held_1mv_high_v_10m
print held_error_signed_mv_2m5 held_error_mv_2m5 held_error_pct_2m5 held_1mv_low_v_2m5 held_1mv_high_v_2m5
.endc

.end
