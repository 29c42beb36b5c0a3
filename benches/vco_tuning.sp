fll_vco tuning curve on both ranges
*-------------------------------------------------------------------------------
* vco_tuning.sp    VCO tuning curve and phase generator speed
*-------------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/fll_vco.spice
.include build/phase_gen/fll_phase_gen.spice

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
VDD      vdd        0          {vdd}
VLOGIC   vdd_logic  0          {vdd}
VDRV     vdd_drv    0          {vdd}

*-------------------------------------------------------------------------------
* Control voltage and range select
*-------------------------------------------------------------------------------
* VCTRL sees a source resistance and a capacitor to VDD, as from the OTA and CINT
VCSET    vctrl_set  0          0.8
RCTRL    vctrl_set  vctrl      20k
CCTRL    vctrl      vdd        2p

VSEL     select     0          0
XSEL1    select     0 0 vdd_drv vdd_drv range_b sky130_fd_sc_hd__inv_1
XSEL2    range_b    0 0 vdd_drv vdd_drv range   sky130_fd_sc_hd__inv_1

*-------------------------------------------------------------------------------
* Block and load
*-------------------------------------------------------------------------------
XDUT     vdd 0 vctrl range range_b clk_vco fll_vco
CLOAD    clk_vco    0          20f

*-------------------------------------------------------------------------------
* Phase generator
*-------------------------------------------------------------------------------
* A NAND mux clocks it from CLK_VCO or from a driven clock, so that the
* division at the VCO's top frequency and the toggle limit time the same cells.
* The mux selects the parked driven clock during the tuning runs, which keeps
* the flops still and the runs short.
VCLOCK   clock_in   0          pulse(0 {vdd} 1 50p 50p 1n 2n)
XCLOCK   clock_in   0 0 vdd_drv vdd_drv clock_driven sky130_fd_sc_hd__buf_2

VCHOOSE  choose_in  0          {vdd}
XCHOOSE1 choose_in  0 0 vdd_drv vdd_drv choose_b sky130_fd_sc_hd__inv_1
XCHOOSE2 choose_b   0 0 vdd_drv vdd_drv choose   sky130_fd_sc_hd__inv_1
XPICKV   clk_vco      choose_b 0 0 vdd_logic vdd_logic pick_vco    sky130_fd_sc_hd__nand2_1
XPICKD   clock_driven choose   0 0 vdd_logic vdd_logic pick_driven sky130_fd_sc_hd__nand2_1
XPICK    pick_vco pick_driven  0 0 vdd_logic vdd_logic clock       sky130_fd_sc_hd__nand2_1

XPHASE   clock enable range ph_rst_b ph_rst ph_dchg_10m ph_dchg_2m5 ph_smp ph_smp_b
+        clk_out phase_en_b phase_range_b vdd_logic 0 fll_phase_gen

* EN rises at 2 ns in every run, so the flops leave reset from a known state
VENABLE  enable_in  0          pwl(0 0 2n 0 2.2n {vdd})
XEN1     enable_in  0 0 vdd_drv vdd_drv enable_b sky130_fd_sc_hd__inv_1
XEN2     enable_b   0 0 vdd_drv vdd_drv enable   sky130_fd_sc_hd__inv_1

CW_DRIVEN    clock_driven  0  5f
CW_CLOCK     clock         0  5f
CW_RST_B     ph_rst_b      0  5f
CW_RST       ph_rst        0  5f
CW_DCHG_10M  ph_dchg_10m   0  5f
CW_DCHG_2M5  ph_dchg_2m5   0  5f
CW_SMP       ph_smp        0  5f
CW_SMP_B     ph_smp_b      0  5f
CLOAD_OUT    clk_out       0  20f

* One ring node is pulled low at the operating point, so that every run starts
* at once instead of waiting for the ring to leave its metastable point.
.ic v(xdut.ring1)=0 v(xdut.vring)=0.8

.control
set num_threads=1
save v(clk_vco) v(clk_out) v(ph_dchg_10m) v(ph_smp) v(ph_rst_b) i(VDD)

* Results are kept in a plot of their own, since each run opens a new one
setplot new
set keep    = $curplot
let vsup    = @vdd[dc]
let vh      = vsup/2
set vhalf   = $&vh
set first   = 3
set last    = 9
let periods = 6
let grid    = vector(5)*0.2 + 0.4
let fmeas   = vector(5)
let vlocks  = vector(2)
let ftops   = vector(2)
set names   = ( _10m _2m5 )
let index   = 0

foreach selection 0 1
  let index = index + 1
  set range = $names[$&index]
  let fgoal = 40e6/(1 + 3*$selection)
  let vsel  = vsup*$selection
  alter VSEL dc = $&vsel

  * VCTRL at VSS
  alter VCSET dc = 0
  let tstop = 8/fgoal
  let tmax  = 1/(50*fgoal)
  tran 20p $&tstop 0 $&tmax
  let tp = -1
  meas tran tp trig v(clk_vco) val=$vhalf rise=$first targ v(clk_vco) val=$vhalf rise=$last
  set tranplot = $curplot
  setplot $keep
  let fnow  = periods/{$tranplot}.tp
  let ftops[index - 1] = fnow
  let fmhz  = fnow/1e6
  echo "f{$range}_vctrl_0_mhz = $&fmhz"
  destroy $tranplot

  * Grid over the lock points of every corner
  * Each window is sized from the last frequency and 1.5 times the last slope,
  * which overestimates the period.
  let fprev = fnow/3
  let vprev = grid[0]
  let slope = 4
  let point = 0
  while point < 5
    let vset  = grid[point]
    alter VCSET dc = $&vset
    let fest  = fprev*exp(-1.5*slope*(vset - vprev))
    let tstop = ($last + 2)/fest
    let tmax  = 1/(40*fest)
    tran 20p $&tstop 0 $&tmax
    let tp = -1
    meas tran tp trig v(clk_vco) val=$vhalf rise=$first targ v(clk_vco) val=$vhalf rise=$last
    set tranplot = $curplot
    setplot $keep
    let fnow  = periods/{$tranplot}.tp
    let fmeas[point] = fnow
    let fmhz  = fnow/1e6
    let vmv   = vset*1000
    echo "f{$range}_vctrl_$&vmv{mv}_mhz = $&fmhz"
    destroy $tranplot
    if point > 0
      let slope = ln(fprev/fnow)/(vset - vprev)
      if slope < 4
        let slope = 4
      end
    end
    let fprev = fnow
    let vprev = vset
    let point = point + 1
  end

  * First estimate of the lock point from the grid
  let lower = 0
  let point = 0
  while point < 3
    if fmeas[point + 1] > fgoal
      let lower = point + 1
    end
    let point = point + 1
  end
  let va    = grid[lower]
  let fa    = fmeas[lower]
  let fb    = fmeas[lower + 1]
  let vguess = va + ln(fa/fgoal)*0.2/ln(fa/fb)

  * Pair 25 mV either side, for the gain and the lock point
  let side  = 0
  let fpair = vector(2)
  while side < 2
    let vset  = vguess + 0.05*side - 0.025
    alter VCSET dc = $&vset
    let tstop = ($last + 2)/(0.6*fgoal)
    let tmax  = 1/(40*fgoal)
    tran 20p $&tstop 0 $&tmax
    let tp = -1
    meas tran tp trig v(clk_vco) val=$vhalf rise=$first targ v(clk_vco) val=$vhalf rise=$last
    set tranplot = $curplot
    setplot $keep
    let fpair[side] = periods/{$tranplot}.tp
    destroy $tranplot
    let side  = side + 1
  end
  let kvco  = ln(fpair[0]/fpair[1])/0.05
  let vlock = vguess - 0.025 + ln(fpair[0]/fgoal)/kvco
  let vlocks[index - 1] = vlock
  echo "k_vco{$range}_per_v = $&kvco"
  echo "vctrl_lock{$range}_v = $&vlock"

  * Run at the lock point for frequency, current and duty cycle
  alter VCSET dc = $&vlock
  let tstop = ($last + 2)/(0.8*fgoal)
  let tmax  = 1/(40*fgoal)
  tran 20p $&tstop 0 $&tmax
  let tp = -1
  meas tran tp trig v(clk_vco) val=$vhalf rise=$first targ v(clk_vco) val=$vhalf rise=$last
  meas tran tstart when v(clk_vco)=$vhalf rise=$first
  meas tran tend when v(clk_vco)=$vhalf rise=$last
  set tstart = "$&tstart"
  set tend = "$&tend"
  meas tran tfall when v(clk_vco)=$vhalf fall=1 td=$tstart
  meas tran iavg avg i(VDD) from=$tstart to=$tend
  set tranplot = $curplot
  setplot $keep
  let flock = periods/{$tranplot}.tp/1e6
  let iua   = -1e6*{$tranplot}.iavg
  let duty  = 100*({$tranplot}.tfall - {$tranplot}.tstart)*periods/{$tranplot}.tp
  destroy $tranplot
  echo "f{$range}_lock_mhz = $&flock"
  echo "idd_lock{$range}_ua = $&iua"
  echo "duty{$range}_pct = $&duty"

  * VCTRL at VDD, kept running by the keep-alive current
  alter VCSET dc = $&vsup
  tran 2n 20u 0 40n
  let tp = -1
  meas tran tp trig v(clk_vco) val=$vhalf rise=2 targ v(clk_vco) val=$vhalf rise=4
  set tranplot = $curplot
  setplot $keep
  let fnow  = 2/{$tranplot}.tp
  let fmhz  = fnow/1e6
  echo "f{$range}_vctrl_vdd_mhz = $&fmhz"
  destroy $tranplot
end

* Lock points of the two ranges
let gap = 1000*abs(vlocks[1] - vlocks[0])
echo "vctrl_lock_gap_mv = $&gap"

*-------------------------------------------------------------------------------
* Division at the VCO's top frequency
*-------------------------------------------------------------------------------
* Edges are counted over 16 VCO periods after the enable, and CLK_OUT is timed
* only when enough edges came, so that no measure fails while the cells do.
* The clock is timed from the edge that launched the first CLK_OUT edge.
alter VSEL dc = 0
alter VCSET dc = 0
alter VCHOOSE dc = 0
let period = 1/ftops[0]
let tstart = 2.2e-9 + 8*period
let tend   = tstart + 16*period
let tstop  = tstart + 22*period
let tmax   = period/50
set tdelay = "$&tstart"
tran 5p $&tstop 0 $&tmax
let final   = length(time) - 1
let inside  = (time[1,final] gt {$keep}.tstart) and (time[1,final] le {$keep}.tend)
let clk_hi  = v(clk_vco) gt {$keep}.vh
let out_hi  = v(clk_out) gt {$keep}.vh
let dchg_hi = v(ph_dchg_10m) gt {$keep}.vh
let clk_up  = (clk_hi[1,final] - clk_hi[0,final - 1]) gt 0.5
let out_up  = (out_hi[1,final] - out_hi[0,final - 1]) gt 0.5
let dchg_up = (dchg_hi[1,final] - dchg_hi[0,final - 1]) gt 0.5
let n_clk   = floor(mean(clk_up and inside)*final + 0.5)
let n_out   = floor(mean(out_up and inside)*final + 0.5)
let n_dchg  = floor(mean(dchg_up and inside)*final + 0.5)
let ratio   = n_out/n_clk
if n_out ge 4
  meas tran t_out1 when v(clk_out)=$vhalf rise=1 td=$tdelay
  meas tran t_out5 when v(clk_out)=$vhalf rise=5 td=$tdelay
  let t_launch = t_out1 - {$keep}.period
  set tlaunch = "$&t_launch"
  meas tran tp_clk trig v(clk_vco) val=$vhalf rise=1 td=$tlaunch targ v(clk_vco) val=$vhalf rise=17 td=$tlaunch
  let ratio = tp_clk/(4*(t_out5 - t_out1))
end
let dchg_ratio = n_dchg/n_clk
set tranplot = $curplot
setplot $keep
let figure_ratio = {$tranplot}.ratio
let figure_dchg  = {$tranplot}.dchg_ratio
echo "clk_out_ratio_10m_vctrl_0 = $&figure_ratio"
echo "dchg_ratio_10m_vctrl_0 = $&figure_dchg"
destroy $tranplot

*-------------------------------------------------------------------------------
* Toggle limit on a driven clock
*-------------------------------------------------------------------------------
* The VCO is parked at VCTRL = VDD on the 10 MHz range. A clock frequency passes
* when CLK_OUT, PH_DCHG_10M, PH_SMP and PH_RST_B each rise exactly 4 times in
* 16 clock periods. Doublings run up from the top frequency to the first
* failure, and two halvings of the bracket follow, so the limit is known to
* about 20%.
alter VCSET dc = $&vsup
alter VCHOOSE dc = $&vsup
let fpass  = 0
let ffail  = 0
let fclock = 2*ftops[0]
let tries  = 0
while tries < 8
  let period = 1/fclock
  let edge   = 0.05*period
  let width  = 0.45*period
  alter @vclock[pulse] = [ 0 $&vsup 0 $&edge $&edge $&width $&period ]
  let tstart = 2.2e-9 + 6.25*period
  let tend   = tstart + 16*period
  let tstop  = tend + period
  let tmax   = period/40
  tran 5p $&tstop 0 $&tmax
  let final   = length(time) - 1
  let inside  = (time[1,final] gt {$keep}.tstart) and (time[1,final] le {$keep}.tend)
  let out_hi  = v(clk_out) gt {$keep}.vh
  let dchg_hi = v(ph_dchg_10m) gt {$keep}.vh
  let smp_hi  = v(ph_smp) gt {$keep}.vh
  let rst_hi  = v(ph_rst_b) gt {$keep}.vh
  let out_up  = (out_hi[1,final] - out_hi[0,final - 1]) gt 0.5
  let dchg_up = (dchg_hi[1,final] - dchg_hi[0,final - 1]) gt 0.5
  let smp_up  = (smp_hi[1,final] - smp_hi[0,final - 1]) gt 0.5
  let rst_up  = (rst_hi[1,final] - rst_hi[0,final - 1]) gt 0.5
  let n_out   = floor(mean(out_up and inside)*final + 0.5)
  let n_dchg  = floor(mean(dchg_up and inside)*final + 0.5)
  let n_smp   = floor(mean(smp_up and inside)*final + 0.5)
  let n_rst   = floor(mean(rst_up and inside)*final + 0.5)
  let divides = (n_out eq 4) and (n_dchg eq 4) and (n_smp eq 4) and (n_rst eq 4)
  set tranplot = $curplot
  setplot $keep
  let divides = {$tranplot}.divides
  destroy $tranplot

  if divides
    let fpass = fclock
  else
    let ffail = fclock
  end
  if ffail eq 0
    let fclock = 2*fclock
  else
    if fpass eq 0
      let fclock = fclock/2
    else
      if ffail/fpass lt 1.2
        break
      end
      let fclock = sqrt(fpass*ffail)
    end
  end
  let tries = tries + 1
end

* No pass leaves the limit at zero, and no failure leaves it at the highest pass
let flimit_mhz = fpass/1e6
let ffail_mhz  = ffail/1e6
let margin_pct = 100*(fpass/ftops[0] - 1)
let bracketed  = (fpass gt 0) and (ffail gt 0)
echo "f_toggle_limit_mhz = $&flimit_mhz"
echo "f_toggle_fail_mhz = $&ffail_mhz"
echo "toggle_margin_pct = $&margin_pct"
echo "toggle_bracketed = $&bracketed"
.endc

.end
