* ----------------------------------------------------------------------------
* fll_frontend.spice    RC front end with trimmed C0
* ----------------------------------------------------------------------------

.subckt fll_frontend VDD VSS PH_RST_B PH_RST PH_DCHG_10M PH_DCHG_2M5 PH_SMP PH_SMP_B
+ TRIM_C0 TRIM_C1 TRIM_C2 TRIM_C3 TRIM_C4 TRIM_C5
+ TRIM_F0 TRIM_F1 TRIM_F2 TRIM_F3 TRIM_F4 TRIM_F5 VIN VRS

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------

* RST_GATE rises through a weak pull-up, so most of the channel charge of XMRST
* drains back to VDD instead of onto C0. C0 leaves VDD 2 to 5 ns after XMVRS opens.
XMRG_N     RST_GATE  PH_RST      VSS      VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast turn-on
XMRG_P     RST_GATE  PH_RST      VDD      VDD  sky130_fd_pr__pfet_01v8     W=0.42  L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, ramps RST_GATE in 3 to 5 ns

XMRST      VC        RST_GATE    VDD      VDD  sky130_fd_pr__pfet_01v8_hvt W=8     L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ settles 1.65 pF to 0.01% in 12.5 ns at ss, -40 C
XMRSTS     SERIES    RST_GATE    VDD      VDD  sky130_fd_pr__pfet_01v8_hvt W=3     L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ SERIES swings a fifth of VC

* ----------------------------------------------------------------------------
* R0 legs
* ----------------------------------------------------------------------------

* Both legs are strings of one 8.8 kohm unit, so R0_2M5 is exactly 4 R0_10M. The legs
* stay separate because an idle section below a shared tap would recharge from C0.
* The divider's high_po units share this unit, so a change of its length also moves
* the TC balance, by about 1.6 joints per percent of its value.

* 10 MHz leg
XR10M_1    VC        R10M_1    VSS  sky130_fd_pr__res_high_po_0p35   L=7.86  $ narrow unit, 8.78 kohm
XR10M_2    R10M_1    R10M_2    VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR10M_3    R10M_2    R10M_3    VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR10M_4    R10M_3    R10M_4    VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR10M_5    R10M_4    R10M_5    VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR10M_6    R10M_5    TAP_10M   VSS  sky130_fd_pr__res_high_po_0p35   L=7.86

* 2.5 MHz leg
XR2M5_1    VC        R2M5_1    VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_2    R2M5_1    R2M5_2    VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_3    R2M5_2    R2M5_3    VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_4    R2M5_3    R2M5_4    VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_5    R2M5_4    R2M5_5    VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_6    R2M5_5    R2M5_6    VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_7    R2M5_6    R2M5_7    VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_8    R2M5_7    R2M5_8    VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_9    R2M5_8    R2M5_9    VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_10   R2M5_9    R2M5_10   VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_11   R2M5_10   R2M5_11   VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_12   R2M5_11   R2M5_12   VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_13   R2M5_12   R2M5_13   VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_14   R2M5_13   R2M5_14   VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_15   R2M5_14   R2M5_15   VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_16   R2M5_15   R2M5_16   VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_17   R2M5_16   R2M5_17   VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_18   R2M5_17   R2M5_18   VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_19   R2M5_18   R2M5_19   VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_20   R2M5_19   R2M5_20   VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_21   R2M5_20   R2M5_21   VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_22   R2M5_21   R2M5_22   VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_23   R2M5_22   R2M5_23   VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XR2M5_24   R2M5_23   TAP_2M5   VSS  sky130_fd_pr__res_high_po_0p35   L=7.86

* Discharge switches
* One unit for every switch, so Ron/R0 is the same on both ranges and one replica
* serves both.
XMD10M_1   TAP_10M   PH_DCHG_10M VSS      VSS  sky130_fd_pr__nfet_01v8     W=1.33  L=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24  $ eight units, Ron 0.14% of R0
XMD10M_2   TAP_10M   PH_DCHG_10M VSS      VSS  sky130_fd_pr__nfet_01v8     W=1.33  L=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XMD10M_3   TAP_10M   PH_DCHG_10M VSS      VSS  sky130_fd_pr__nfet_01v8     W=1.33  L=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XMD10M_4   TAP_10M   PH_DCHG_10M VSS      VSS  sky130_fd_pr__nfet_01v8     W=1.33  L=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XMD10M_5   TAP_10M   PH_DCHG_10M VSS      VSS  sky130_fd_pr__nfet_01v8     W=1.33  L=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XMD10M_6   TAP_10M   PH_DCHG_10M VSS      VSS  sky130_fd_pr__nfet_01v8     W=1.33  L=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XMD10M_7   TAP_10M   PH_DCHG_10M VSS      VSS  sky130_fd_pr__nfet_01v8     W=1.33  L=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XMD10M_8   TAP_10M   PH_DCHG_10M VSS      VSS  sky130_fd_pr__nfet_01v8     W=1.33  L=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XMD2M5_1   TAP_2M5   PH_DCHG_2M5 VSS      VSS  sky130_fd_pr__nfet_01v8     W=1.33  L=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24  $ two units, four times the Ron
XMD2M5_2   TAP_2M5   PH_DCHG_2M5 VSS      VSS  sky130_fd_pr__nfet_01v8     W=1.33  L=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------

* TC tap, a design constant
* VR is joint 51 of a string of 118 xhigh_po segments of 3.0 kohm, counted from VDD.
* R1 is segments 1 to 51 (153 kohm). R2 is segments 52 to 118 (201 kohm), 5 high_po
* units (44 kohm) and the replica. One joint moves the period drift by about
* 3 ppm/K. Away from the tap, runs of 23 and 31 segments are drawn as one resistor
* of the same value, because each xhigh_po body is a behavioural element that
* ngspice evaluates at every iteration. Joints 47 to 56 stay open as taps.

* R1
XRD_1_23   VDD       DIV_23    VSS  sky130_fd_pr__res_xhigh_po_1p41  L=46.73  $ 23 segments as one, same 69 kohm
XRD_24_46  DIV_23    DIV_46    VSS  sky130_fd_pr__res_xhigh_po_1p41  L=46.73
XRD_47     DIV_46    DIV_47    VSS  sky130_fd_pr__res_xhigh_po_1p41  L=2
XRD_48     DIV_47    DIV_48    VSS  sky130_fd_pr__res_xhigh_po_1p41  L=2
XRD_49     DIV_48    DIV_49    VSS  sky130_fd_pr__res_xhigh_po_1p41  L=2
XRD_50     DIV_49    DIV_50    VSS  sky130_fd_pr__res_xhigh_po_1p41  L=2
XRD_51     DIV_50    VR        VSS  sky130_fd_pr__res_xhigh_po_1p41  L=2

* R2, xhigh_po part
XRD_52     VR        DIV_52    VSS  sky130_fd_pr__res_xhigh_po_1p41  L=2
XRD_53     DIV_52    DIV_53    VSS  sky130_fd_pr__res_xhigh_po_1p41  L=2
XRD_54     DIV_53    DIV_54    VSS  sky130_fd_pr__res_xhigh_po_1p41  L=2
XRD_55     DIV_54    DIV_55    VSS  sky130_fd_pr__res_xhigh_po_1p41  L=2
XRD_56     DIV_55    DIV_56    VSS  sky130_fd_pr__res_xhigh_po_1p41  L=2
XRD_57_87  DIV_56    DIV_87    VSS  sky130_fd_pr__res_xhigh_po_1p41  L=62.99  $ 31 segments as one, same 93 kohm
XRD_88_118 DIV_87    HIGH_0    VSS  sky130_fd_pr__res_xhigh_po_1p41  L=62.99

* R2, high_po part
XRH_1      HIGH_0    HIGH_1    VSS  sky130_fd_pr__res_high_po_0p35   L=7.86  $ same unit as R0
XRH_2      HIGH_1    HIGH_2    VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XRH_3      HIGH_2    HIGH_3    VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XRH_4      HIGH_3    HIGH_4    VSS  sky130_fd_pr__res_high_po_0p35   L=7.86
XRH_5      HIGH_4    REPLICA   VSS  sky130_fd_pr__res_high_po_0p35   L=7.86

* Replica switch
XMREP      REPLICA   VDD         VSS      VSS  sky130_fd_pr__nfet_01v8     W=1.81  L=0.15 nf=1 ad=0.5249 as=0.5249 pd=4.2 ps=4.2  $ Ron_rep/R2 = 1.26 Ron/R0, same L as the switches

* VR decoupling
* The caps split as R2 to R1, so VR follows a VDD step at once.
XCVR_UP    VDD       VR        sky130_fd_pr__cap_mim_m3_1   W=28.14 L=28.14  $ 1.61 pF, R2/R1 of XCVR_DN
XCVR_DN    VR        VSS       sky130_fd_pr__cap_mim_m3_1   W=22.2  L=22.2   $ 1.0 pF

* ----------------------------------------------------------------------------
* VR sample
* ----------------------------------------------------------------------------

* Native NMOS switches, because a transmission gate barely conducts at mid rail at
* 1.62 V and -40 C. A dummy on the hold side, on the complement, takes back the charge.
XMVRS      VR        PH_RST      VRS      VSS  sky130_fd_pr__nfet_03v3_nvt W=1.68  L=0.5  nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice XMSMP for twice the hold cap
XMVRS_D    VRS       PH_RST_B    VRS      VSS  sky130_fd_pr__nfet_03v3_nvt W=0.84  L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ half of XMVRS
XCVRS      VRS       VSS       sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66  $ 0.5 pF, kT/C of 90 uV

* ----------------------------------------------------------------------------
* VC sample
* ----------------------------------------------------------------------------

XMSMP      VC        PH_SMP      VIN      VSS  sky130_fd_pr__nfet_03v3_nvt W=0.84  L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 3.3 kohm at every corner, 0.7 ns with C0 and CHOLD
XMSMP_D    VIN       PH_SMP_B    VIN      VSS  sky130_fd_pr__nfet_03v3_nvt W=0.7   L=0.5  nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ sized for the share of charge that reaches CHOLD
XCHOLD     VIN       VSS       sky130_fd_pr__cap_mim_m3_1   W=11.03 L=11.03  $ 0.25 pF, alpha = 0.8

* ----------------------------------------------------------------------------
* C0 fixed part
* ----------------------------------------------------------------------------

XC0_1      VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3    $ 27 coarse units, set the low end of the trim
XC0_2      VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_3      VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_4      VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_5      VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_6      VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_7      VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_8      VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_9      VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_10     VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_11     VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_12     VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_13     VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_14     VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_15     VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_16     VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_17     VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_18     VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_19     VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_20     VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_21     VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_22     VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_23     VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_24     VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_25     VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_26     VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XC0_27     VC        VSS       sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  

* ----------------------------------------------------------------------------
* C0 coarse bank
* ----------------------------------------------------------------------------

* An off bit is lifted to VDD during reset, so its plate follows VC down from VDD
* and never falls below VSS. The pull-up only refreshes leakage, and is kept weak
* because a strong one overcharges the plate while VC is still rising.

* Bit 0
XCC0_1     VC        CBOT0     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3    $ 12.0 fF unit
XMCS0      CBOT0     TRIM_C0     VSS      VSS  sky130_fd_pr__nfet_01v8     W=0.42  L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 86 ohm per 32 units, long for leakage
XMCU0A     CPULL0    TRIM_C0     VDD      VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 2 uA
XMCU0B     CBOT0     RST_GATE    CPULL0   VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ short for least channel charge

* Bit 1
XCC1_1     VC        CBOT1     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC1_2     VC        CBOT1     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XMCS1      CBOT1     TRIM_C1     VSS      VSS  sky130_fd_pr__nfet_01v8     W=0.84  L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 86 ohm per 32 units, long for leakage
XMCU1A     CPULL1    TRIM_C1     VDD      VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 2 uA
XMCU1B     CBOT1     RST_GATE    CPULL1   VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ short for least channel charge

* Bit 2
XCC2_1     VC        CBOT2     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC2_2     VC        CBOT2     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC2_3     VC        CBOT2     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC2_4     VC        CBOT2     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XMCS2      CBOT2     TRIM_C2     VSS      VSS  sky130_fd_pr__nfet_01v8     W=1.68  L=0.25 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 86 ohm per 32 units, long for leakage
XMCU2A     CPULL2    TRIM_C2     VDD      VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 2 uA
XMCU2B     CBOT2     RST_GATE    CPULL2   VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ short for least channel charge

* Bit 3
XCC3_1     VC        CBOT3     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC3_2     VC        CBOT3     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC3_3     VC        CBOT3     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC3_4     VC        CBOT3     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC3_5     VC        CBOT3     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC3_6     VC        CBOT3     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC3_7     VC        CBOT3     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC3_8     VC        CBOT3     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XMCS3      CBOT3     TRIM_C3     VSS      VSS  sky130_fd_pr__nfet_01v8     W=3.36  L=0.25 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ 86 ohm per 32 units, long for leakage
XMCU3A     CPULL3    TRIM_C3     VDD      VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 2 uA
XMCU3B     CBOT3     RST_GATE    CPULL3   VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ short for least channel charge

* Bit 4
XCC4_1     VC        CBOT4     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC4_2     VC        CBOT4     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC4_3     VC        CBOT4     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC4_4     VC        CBOT4     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC4_5     VC        CBOT4     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC4_6     VC        CBOT4     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC4_7     VC        CBOT4     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC4_8     VC        CBOT4     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC4_9     VC        CBOT4     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC4_10    VC        CBOT4     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC4_11    VC        CBOT4     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC4_12    VC        CBOT4     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC4_13    VC        CBOT4     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC4_14    VC        CBOT4     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC4_15    VC        CBOT4     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC4_16    VC        CBOT4     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XMCS4      CBOT4     TRIM_C4     VSS      VSS  sky130_fd_pr__nfet_01v8     W=6.72  L=0.25 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ 86 ohm per 32 units, long for leakage
XMCU4A     CPULL4    TRIM_C4     VDD      VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 2 uA
XMCU4B     CBOT4     RST_GATE    CPULL4   VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ short for least channel charge

* Bit 5
XCC5_1     VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_2     VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_3     VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_4     VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_5     VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_6     VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_7     VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_8     VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_9     VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_10    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_11    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_12    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_13    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_14    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_15    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_16    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_17    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_18    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_19    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_20    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_21    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_22    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_23    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_24    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_25    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_26    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_27    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_28    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_29    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_30    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_31    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XCC5_32    VC        CBOT5     sky130_fd_pr__cap_mim_m3_1   W=2.3   L=2.3  
XMCS5      CBOT5     TRIM_C5     VSS      VSS  sky130_fd_pr__nfet_01v8     W=13.44 L=0.25 nf=1 ad=3.898 as=3.898 pd=27.46 ps=27.46  $ 86 ohm per 32 units, long for leakage
XMCU5A     CPULL5    TRIM_C5     VDD      VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 2 uA
XMCU5B     CBOT5     RST_GATE    CPULL5   VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ short for least channel charge

* ----------------------------------------------------------------------------
* C0 fine bank
* ----------------------------------------------------------------------------

* The bank sits behind XCSER. SERIES is reset to VDD with VC, so it never swings below
* VSS, and off plates are lifted as in the coarse bank.
XCSER      VC        SERIES    sky130_fd_pr__cap_mim_m3_1   W=9.25  L=9.25   $ 177 fF, sets the fine step
XCPAR_1    SERIES    VSS       sky130_fd_pr__cap_mim_m3_1   W=11.35 L=11.35  $ 0.53 pF in two plates, sets span over step
XCPAR_2    SERIES    VSS       sky130_fd_pr__cap_mim_m3_1   W=11.35 L=11.35

* Bit 0
XCF0_1     SERIES    FBOT0     sky130_fd_pr__cap_mim_m3_1   W=2     L=2      $ 9.2 fF unit, the smallest plate
XMFS0      FBOT0     TRIM_F0     VSS      VSS  sky130_fd_pr__nfet_01v8     W=0.42  L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ current is scaled down by XCSER
XMFU0A     FPULL0    TRIM_F0     VDD      VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 2 uA
XMFU0B     FBOT0     RST_GATE    FPULL0   VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ short for least channel charge

* Bit 1
XCF1_1     SERIES    FBOT1     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF1_2     SERIES    FBOT1     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XMFS1      FBOT1     TRIM_F1     VSS      VSS  sky130_fd_pr__nfet_01v8     W=0.42  L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ current is scaled down by XCSER
XMFU1A     FPULL1    TRIM_F1     VDD      VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 2 uA
XMFU1B     FBOT1     RST_GATE    FPULL1   VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ short for least channel charge

* Bit 2
XCF2_1     SERIES    FBOT2     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF2_2     SERIES    FBOT2     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF2_3     SERIES    FBOT2     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF2_4     SERIES    FBOT2     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XMFS2      FBOT2     TRIM_F2     VSS      VSS  sky130_fd_pr__nfet_01v8     W=0.42  L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ current is scaled down by XCSER
XMFU2A     FPULL2    TRIM_F2     VDD      VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 2 uA
XMFU2B     FBOT2     RST_GATE    FPULL2   VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ short for least channel charge

* Bit 3
XCF3_1     SERIES    FBOT3     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF3_2     SERIES    FBOT3     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF3_3     SERIES    FBOT3     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF3_4     SERIES    FBOT3     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF3_5     SERIES    FBOT3     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF3_6     SERIES    FBOT3     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF3_7     SERIES    FBOT3     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF3_8     SERIES    FBOT3     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XMFS3      FBOT3     TRIM_F3     VSS      VSS  sky130_fd_pr__nfet_01v8     W=0.84  L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ current is scaled down by XCSER
XMFU3A     FPULL3    TRIM_F3     VDD      VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 2 uA
XMFU3B     FBOT3     RST_GATE    FPULL3   VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ short for least channel charge

* Bit 4
XCF4_1     SERIES    FBOT4     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF4_2     SERIES    FBOT4     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF4_3     SERIES    FBOT4     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF4_4     SERIES    FBOT4     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF4_5     SERIES    FBOT4     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF4_6     SERIES    FBOT4     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF4_7     SERIES    FBOT4     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF4_8     SERIES    FBOT4     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF4_9     SERIES    FBOT4     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF4_10    SERIES    FBOT4     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF4_11    SERIES    FBOT4     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF4_12    SERIES    FBOT4     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF4_13    SERIES    FBOT4     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF4_14    SERIES    FBOT4     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF4_15    SERIES    FBOT4     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF4_16    SERIES    FBOT4     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XMFS4      FBOT4     TRIM_F4     VSS      VSS  sky130_fd_pr__nfet_01v8     W=1.68  L=0.25 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ current is scaled down by XCSER
XMFU4A     FPULL4    TRIM_F4     VDD      VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 2 uA
XMFU4B     FBOT4     RST_GATE    FPULL4   VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ short for least channel charge

* Bit 5
XCF5_1     SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_2     SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_3     SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_4     SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_5     SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_6     SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_7     SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_8     SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_9     SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_10    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_11    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_12    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_13    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_14    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_15    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_16    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_17    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_18    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_19    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_20    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_21    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_22    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_23    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_24    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_25    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_26    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_27    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_28    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_29    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_30    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_31    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XCF5_32    SERIES    FBOT5     sky130_fd_pr__cap_mim_m3_1   W=2     L=2    
XMFS5      FBOT5     TRIM_F5     VSS      VSS  sky130_fd_pr__nfet_01v8     W=3.36  L=0.25 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ current is scaled down by XCSER
XMFU5A     FPULL5    TRIM_F5     VDD      VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 2 uA
XMFU5B     FBOT5     RST_GATE    FPULL5   VDD  sky130_fd_pr__pfet_01v8_hvt W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ short for least channel charge

.ends fll_frontend
