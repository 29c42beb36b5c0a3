* ----------------------------------------------------------------------------
* fll_bias.spice    Peaking reference current for the integrator
* ----------------------------------------------------------------------------

.subckt fll_bias VDD VSS IBIAS

* IBIAS varies as 1/rscale. Both lengths move together so that I1 R2 stays on
* the peak, where IBIAS is flat against VDD.
.param rscale = 1.08
.param lr1    = {45*rscale}
.param lr2    = {55*rscale}

* ----------------------------------------------------------------------------
* Input leg
* ----------------------------------------------------------------------------
XR1A   VDD     R1_1    VSS   sky130_fd_pr__res_xhigh_po_0p35  L={lr1}                                    $ 4 x 0.36 Mohm, I1 near 0.9 uA
XR1B   R1_1    R1_2    VSS   sky130_fd_pr__res_xhigh_po_0p35  L={lr1}
XR1C   R1_2    R1_3    VSS   sky130_fd_pr__res_xhigh_po_0p35  L={lr1}
XR1D   R1_3    REF     VSS   sky130_fd_pr__res_xhigh_po_0p35  L={lr1}
XR2    REF     PEAK    VSS   sky130_fd_pr__res_high_po_0p35   L={lr2}                                    $ 60 kohm, I1 R2 puts the peak at 1.8 V

XM1A   PEAK    REF     VSS   VSS  sky130_fd_pr__nfet_01v8     W=6 L=1.2 ad=1.74 as=1.74 pd=12.6 ps=12.6   $ weak inversion at I1, L clear of the L = 1 bin edge
XM1B   PEAK    REF     VSS   VSS  sky130_fd_pr__nfet_01v8     W=6 L=1.2 ad=1.74 as=1.74 pd=12.6 ps=12.6

* ----------------------------------------------------------------------------
* Peaking output
* ----------------------------------------------------------------------------
XM2A   MIRROR  PEAK    VSS   VSS  sky130_fd_pr__nfet_01v8     W=6 L=1.2 ad=1.74 as=1.74 pd=12.6 ps=12.6   $ 4 units against 2 of M1, IBIAS near 0.52 uA
XM2B   MIRROR  PEAK    VSS   VSS  sky130_fd_pr__nfet_01v8     W=6 L=1.2 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM2C   MIRROR  PEAK    VSS   VSS  sky130_fd_pr__nfet_01v8     W=6 L=1.2 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM2D   MIRROR  PEAK    VSS   VSS  sky130_fd_pr__nfet_01v8     W=6 L=1.2 ad=1.74 as=1.74 pd=12.6 ps=12.6

* ----------------------------------------------------------------------------
* PMOS mirror to IBIAS
* ----------------------------------------------------------------------------
XMP1   MIRROR  MIRROR  VDD   VDD  sky130_fd_pr__pfet_01v8     W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ L = 4 for the 0.4 V VSD step, VSG 1.1 V at ss
XMP2   IBIAS   MIRROR  VDD   VDD  sky130_fd_pr__pfet_01v8     W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_R1_1    R1_1    VSS  1f
Cw_R1_2    R1_2    VSS  1f
Cw_R1_3    R1_3    VSS  1f
Cw_REF     REF     VSS  2f
Cw_PEAK    PEAK    VSS  2f
Cw_MIRROR  MIRROR  VSS  2f
Cw_IBIAS   IBIAS   VSS  3f

.ends fll_bias
