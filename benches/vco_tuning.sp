fll_vco tuning curve on both ranges
*-------------------------------------------------------------------------------
* vco_tuning.sp    VCO frequency against VCTRL, lock point and gain
*-------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/fll_vco.spice

.param vdd = 1.8

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
VDD      vdd        0          {vdd}
VDRV     vdd_drv    0          {vdd}

*-------------------------------------------------------------------------------
* Control voltage and range select
*-------------------------------------------------------------------------------
* VCTRL sees a source resistance and a capacitor to VDD, as from the OTA and CINT
VCSET    vctrl_set  0          0.8
RCTRL    vctrl_set  vctrl      20k
CCTRL    vctrl      vdd        2p

VSEL     select     0          0
XSEL1    select     0 0 vdd_drv vdd_drv range_b sky130_fd_sc_hd__inv_2
XSEL2    range_b    0 0 vdd_drv vdd_drv range   sky130_fd_sc_hd__inv_2

*-------------------------------------------------------------------------------
* Block and load
*-------------------------------------------------------------------------------
XDUT     vdd 0 vctrl range range_b clk_vco fll_vco
CLOAD    clk_vco    0          20f

* One ring node is pulled low at the operating point, so that every run starts
* at once instead of waiting for the ring to leave its metastable point.
.ic v(xdut.ring1)=0 v(xdut.vring)=0.8

.control
set num_threads=1
save v(clk_vco) i(VDD)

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
.endc

.end
