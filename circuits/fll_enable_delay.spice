* ----------------------------------------------------------------------------
* fll_enable_delay.spice    Late enable, released at once, held after EN
* ----------------------------------------------------------------------------

.subckt fll_enable_delay VDD VSS EN EN_LATE

* ----------------------------------------------------------------------------
* EN complement
* ----------------------------------------------------------------------------
XMIN_N   EN_N     EN       VSS      VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives two gates only
XMIN_P   EN_N     EN       VDD      VDD  sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Hold node
* ----------------------------------------------------------------------------
* HOLD charges in a few ns while EN is high and runs down through XRH_1 to
* XRH_4 once EN falls. No leg conducts in either steady state, so the block
* draws no static current.
XMCH     HOLD     EN_N     VDD      VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ charges 1 pF in under 10 ns at ss
XMDIS    R_FOOT   EN_N     VSS      VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ carries under 1 uA, Ron negligible against R

XRH_1    HOLD     R_1      VSS      sky130_fd_pr__res_xhigh_po_0p35  L=78                                          $ 4 x 0.45 Mohm, RC of 1.8 us
XRH_2    R_1      R_2      VSS      sky130_fd_pr__res_xhigh_po_0p35  L=78
XRH_3    R_2      R_3      VSS      sky130_fd_pr__res_xhigh_po_0p35  L=78
XRH_4    R_3      R_FOOT   VSS      sky130_fd_pr__res_xhigh_po_0p35  L=78

XCH      HOLD     VSS      sky130_fd_pr__cap_mim_m3_1  W=22.2 L=22.2                                               $ 1.0 pF, EN_LATE falls 1.2 us to 2.2 us after EN

* Snap
* Once LATE_N starts to rise, XMSNAP pulls HOLD to VSS, so EN_LATE falls in
* one clean edge from a ramp of microseconds. It also holds HOLD at VSS in the
* operating point with EN low.
XMSNAP   HOLD     LATE_N   VSS      VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ empties 1 pF in about 10 ns

* ----------------------------------------------------------------------------
* EN or HOLD
* ----------------------------------------------------------------------------
XMNR_NA  LATE_N   EN       VSS      VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ EN releases EN_LATE within one gate delay
XMNR_NB  LATE_N   HOLD     VSS      VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNR_PA  NOR_MID  EN       VDD      VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ series pair, threshold near 0.9 V on HOLD
XMNR_PB  LATE_N   HOLD     NOR_MID  VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

XMOUT_N  EN_LATE  LATE_N   VSS      VSS  sky130_fd_pr__nfet_01v8  W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nine clears and the clamp gate
XMOUT_P  EN_LATE  LATE_N   VDD      VDD  sky130_fd_pr__pfet_01v8  W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_EN_N     EN_N     VSS  2f
Cw_HOLD     HOLD     VSS  3f
Cw_R_1      R_1      VSS  1f
Cw_R_2      R_2      VSS  1f
Cw_R_3      R_3      VSS  1f
Cw_R_FOOT   R_FOOT   VSS  1f
Cw_NOR_MID  NOR_MID  VSS  1f
Cw_LATE_N   LATE_N   VSS  2f

.ends fll_enable_delay
