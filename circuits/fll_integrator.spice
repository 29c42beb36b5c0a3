* ----------------------------------------------------------------------------
* fll_integrator.spice    gm-C integrator for VCTRL
* ----------------------------------------------------------------------------

.subckt fll_integrator VDD VSS VINP VINN VCTRL IBIAS EN EN_B RANGE RANGE_B

* ----------------------------------------------------------------------------
* Tail bias
* ----------------------------------------------------------------------------
XMD    IBIAS      IBIAS      VSS        VSS  sky130_fd_pr__nfet_01v8      W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ one tail unit, wide for a low VDSsat at ss

* Slice 2 to 4 tail gates
XMTS   IBIAS      RANGE_B    TAIL_GATE  VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ gate line only, carries no DC
XMTD   TAIL_GATE  RANGE      VSS        VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ holds the idle tails off

* ----------------------------------------------------------------------------
* Input slices
* ----------------------------------------------------------------------------
* Slice 1, always on
XMT1A  TAIL_1     IBIAS      VSS        VSS  sky130_fd_pr__nfet_01v8      W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ two units, I_tail/4 per slice
XMT1B  TAIL_1     IBIAS      VSS        VSS  sky130_fd_pr__nfet_01v8      W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1   MIRROR     VINP       TAIL_1     VSS  sky130_fd_pr__nfet_01v8      W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ svt, so VCTRL near 0.42 V at ss stays clear of the inputs at 0.62 VDD; W/L sets tail/gm
XMN1   VCTRL      VINN       TAIL_1     VSS  sky130_fd_pr__nfet_01v8      W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Slice 2
XMT2A  TAIL_2     TAIL_GATE  VSS        VSS  sky130_fd_pr__nfet_01v8      W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2B  TAIL_2     TAIL_GATE  VSS        VSS  sky130_fd_pr__nfet_01v8      W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2   MIRROR     VINP       TAIL_2     VSS  sky130_fd_pr__nfet_01v8      W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2   VCTRL      VINN       TAIL_2     VSS  sky130_fd_pr__nfet_01v8      W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Slice 3
XMT3A  TAIL_3     TAIL_GATE  VSS        VSS  sky130_fd_pr__nfet_01v8      W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3B  TAIL_3     TAIL_GATE  VSS        VSS  sky130_fd_pr__nfet_01v8      W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3   MIRROR     VINP       TAIL_3     VSS  sky130_fd_pr__nfet_01v8      W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3   VCTRL      VINN       TAIL_3     VSS  sky130_fd_pr__nfet_01v8      W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Slice 4
XMT4A  TAIL_4     TAIL_GATE  VSS        VSS  sky130_fd_pr__nfet_01v8      W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4B  TAIL_4     TAIL_GATE  VSS        VSS  sky130_fd_pr__nfet_01v8      W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4   MIRROR     VINP       TAIL_4     VSS  sky130_fd_pr__nfet_01v8      W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4   VCTRL      VINN       TAIL_4     VSS  sky130_fd_pr__nfet_01v8      W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Replica mirror load
* ----------------------------------------------------------------------------
* The unit is 0.56 um wide, not 0.55 um, because the ff card of the
* 0.42 to 0.55 um bin has a negative Pclm near its edge and ngspice stops.
XMLD1  MIRROR     MIRROR     VDD        VDD  sky130_fd_pr__pfet_01v8_lvt  W=0.56 L=8 ad=0.162 as=0.162 pd=1.7 ps=1.7        $ replica unit, density of the VCO control
XMLD2  MIRROR     MIRROR_SW  VDD        VDD  sky130_fd_pr__pfet_01v8_lvt  W=0.56 L=8 ad=0.162 as=0.162 pd=1.7 ps=1.7
XMLD3  MIRROR     MIRROR_SW  VDD        VDD  sky130_fd_pr__pfet_01v8_lvt  W=0.56 L=8 ad=0.162 as=0.162 pd=1.7 ps=1.7
XMLD4  MIRROR     MIRROR_SW  VDD        VDD  sky130_fd_pr__pfet_01v8_lvt  W=0.56 L=8 ad=0.162 as=0.162 pd=1.7 ps=1.7

XMLO1  VCTRL      MIRROR     VDD        VDD  sky130_fd_pr__pfet_01v8_lvt  W=0.56 L=8 ad=0.162 as=0.162 pd=1.7 ps=1.7
XMLO2  VCTRL      MIRROR_SW  VDD        VDD  sky130_fd_pr__pfet_01v8_lvt  W=0.56 L=8 ad=0.162 as=0.162 pd=1.7 ps=1.7
XMLO3  VCTRL      MIRROR_SW  VDD        VDD  sky130_fd_pr__pfet_01v8_lvt  W=0.56 L=8 ad=0.162 as=0.162 pd=1.7 ps=1.7
XMLO4  VCTRL      MIRROR_SW  VDD        VDD  sky130_fd_pr__pfet_01v8_lvt  W=0.56 L=8 ad=0.162 as=0.162 pd=1.7 ps=1.7

* Unit 2 to 4 gate switch
XMSN   MIRROR     RANGE_B    MIRROR_SW  VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ full transmission gate, MIRROR spans 0.5 V to 1.1 V
XMSP   MIRROR     RANGE      MIRROR_SW  VDD  sky130_fd_pr__pfet_01v8      W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ gate line only, carries no DC
XMSU   MIRROR_SW  RANGE_B    VDD        VDD  sky130_fd_pr__pfet_01v8      W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ parks the idle gates at VDD

* ----------------------------------------------------------------------------
* Enable clamp
* ----------------------------------------------------------------------------
XMC    VCTRL      EN_B       VSS        VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=1.2 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak, so a 1 ns enable edge moves VCTRL by a few mV

* ----------------------------------------------------------------------------
* CINT
* ----------------------------------------------------------------------------
* The bottom plate (c1) goes to VDD to keep its substrate parasitic off VCTRL.
XC1    VCTRL      VDD                        sky130_fd_pr__cap_mim_m3_1   W=22 L=22                                         $ 18 x 0.98 pF, L of 0.17 to 0.26 over corners
XC2    VCTRL      VDD                        sky130_fd_pr__cap_mim_m3_1   W=22 L=22
XC3    VCTRL      VDD                        sky130_fd_pr__cap_mim_m3_1   W=22 L=22
XC4    VCTRL      VDD                        sky130_fd_pr__cap_mim_m3_1   W=22 L=22
XC5    VCTRL      VDD                        sky130_fd_pr__cap_mim_m3_1   W=22 L=22
XC6    VCTRL      VDD                        sky130_fd_pr__cap_mim_m3_1   W=22 L=22
XC7    VCTRL      VDD                        sky130_fd_pr__cap_mim_m3_1   W=22 L=22
XC8    VCTRL      VDD                        sky130_fd_pr__cap_mim_m3_1   W=22 L=22
XC9    VCTRL      VDD                        sky130_fd_pr__cap_mim_m3_1   W=22 L=22
XC10   VCTRL      VDD                        sky130_fd_pr__cap_mim_m3_1   W=22 L=22
XC11   VCTRL      VDD                        sky130_fd_pr__cap_mim_m3_1   W=22 L=22
XC12   VCTRL      VDD                        sky130_fd_pr__cap_mim_m3_1   W=22 L=22
XC13   VCTRL      VDD                        sky130_fd_pr__cap_mim_m3_1   W=22 L=22
XC14   VCTRL      VDD                        sky130_fd_pr__cap_mim_m3_1   W=22 L=22
XC15   VCTRL      VDD                        sky130_fd_pr__cap_mim_m3_1   W=22 L=22
XC16   VCTRL      VDD                        sky130_fd_pr__cap_mim_m3_1   W=22 L=22
XC17   VCTRL      VDD                        sky130_fd_pr__cap_mim_m3_1   W=22 L=22
XC18   VCTRL      VDD                        sky130_fd_pr__cap_mim_m3_1   W=22 L=22

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_VINP       VINP       VSS  3f
Cw_VINN       VINN       VSS  3f
Cw_VCTRL      VCTRL      VSS  5f
Cw_IBIAS      IBIAS      VSS  3f
Cw_MIRROR     MIRROR     VSS  3f
Cw_MIRROR_SW  MIRROR_SW  VSS  2f
Cw_TAIL_GATE  TAIL_GATE  VSS  2f
Cw_TAIL_1     TAIL_1     VSS  1f
Cw_TAIL_2     TAIL_2     VSS  1f
Cw_TAIL_3     TAIL_3     VSS  1f
Cw_TAIL_4     TAIL_4     VSS  1f
Cw_EN_B       EN_B       VSS  2f
Cw_RANGE      RANGE      VSS  2f
Cw_RANGE_B    RANGE_B    VSS  2f

.ends fll_integrator
