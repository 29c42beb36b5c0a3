fll_vco supply sensitivity at fixed source-gate voltage
*-------------------------------------------------------------------------------
* vco_supply.sp    VCO frequency against VDD with VSG held
*-------------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/fll_vco.spice

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
VDD      vdd        0          {vdd}
VDRV     vdd_drv    0          {vdd}

*-------------------------------------------------------------------------------
* Control voltage and range select
*-------------------------------------------------------------------------------
* VCTRL is set below VDD, so the control units keep their VSG as VDD moves
VCSET    vdd        vctrl_set  1.0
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

.ic v(xdut.ring1)=0 v(xdut.vring)=0.8

.control
set num_threads=1
save v(clk_vco)

setplot new
set keep    = $curplot
set first   = 3
set last    = 11
let periods = 8
let supply  = vector(3)*0.18 + 1.62
let fsup    = vector(3)
set names   = ( _10m _2m5 )
let index   = 0

foreach selection 0 1
  let index = index + 1
  set range = $names[$&index]
  let fgoal = 40e6/(1 + 3*$selection)

  * VSG of the lock point at 1.8 V, by secant steps on ln f
  alter VDD dc = 1.8
  alter VDRV dc = 1.8
  let vsel  = 1.8*$selection
  alter VSEL dc = $&vsel
  let vsgs  = vector(3)
  let fvsg  = vector(3)
  let vsgs[0] = 1.0
  let fest  = 0.25*fgoal
  let point = 0
  while point < 3
    let vsg   = vsgs[point]
    alter VCSET dc = $&vsg
    let tstop = ($last + 2)/fest
    let tmax  = 1/(40*fgoal)
    tran 20p $&tstop 0 $&tmax
    let tp = -1
    meas tran tp trig v(clk_vco) val=0.9 rise=$first targ v(clk_vco) val=0.9 rise=$last
    set tranplot = $curplot
    setplot $keep
    let fvsg[point] = periods/{$tranplot}.tp
    destroy $tranplot
    if point = 0
      let vsgs[1] = vsgs[0] + ln(fgoal/fvsg[0])/3 + 0.05
    end
    if point = 1
      let vsgs[2] = vsgs[1] + ln(fgoal/fvsg[1])*(vsgs[1] - vsgs[0])/ln(fvsg[1]/fvsg[0])
    end
    let fest  = 0.6*fgoal
    let point = point + 1
  end
  let vsg   = vsgs[2] + ln(fgoal/fvsg[2])*(vsgs[2] - vsgs[1])/ln(fvsg[2]/fvsg[1])
  alter VCSET dc = $&vsg
  echo "vsg_lock{$range}_v = $&vsg"

  * Three supplies at that VSG
  let point = 0
  while point < 3
    let vnow  = supply[point]
    let vhalf = vnow/2
    set vhalf = "$&vhalf"
    alter VDD dc = $&vnow
    alter VDRV dc = $&vnow
    let vsel  = vnow*$selection
    alter VSEL dc = $&vsel
    let tstop = ($last + 2)/(0.7*fgoal)
    let tmax  = 1/(150*fgoal)
    tran 20p $&tstop 0 $&tmax
    let tp = -1
    meas tran tp trig v(clk_vco) val=$vhalf rise=$first targ v(clk_vco) val=$vhalf rise=$last
    set tranplot = $curplot
    setplot $keep
    let fsup[point] = periods/{$tranplot}.tp
    let fmhz  = fsup[point]/1e6
    let vmv   = vnow*1000
    echo "f{$range}_vdd_$&vmv{mv}_mhz = $&fmhz"
    destroy $tranplot
    let point = point + 1
  end

  * Sensitivity over the supply range, in % per V
  let sens  = 100*(fsup[2] - fsup[0])/(fsup[1]*0.36)
  let mag   = abs(sens)
  echo "supply_sens{$range}_signed_pct_per_v = $&sens"
  echo "supply_sens{$range}_pct_per_v = $&mag"
end
.endc

.end
