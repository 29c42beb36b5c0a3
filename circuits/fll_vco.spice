*-------------------------------------------------------------------------------
* fll_vco.spice    current-starved ring VCO with range select
*-------------------------------------------------------------------------------

.subckt fll_vco VDD VSS VCTRL RANGE RANGE_B CLK_VCO

*-------------------------------------------------------------------------------
* Control source
*-------------------------------------------------------------------------------
* Replica units of the OTA load, 16 in all. XCTL1 to XCTL4 always follow VCTRL,
* XCTL5 to XCTL16 take VCTRL_SW and are turned off on the 2.5 MHz range.
XCTL1    VRING VCTRL    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ replica unit
XCTL2    VRING VCTRL    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ replica unit
XCTL3    VRING VCTRL    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ replica unit
XCTL4    VRING VCTRL    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ replica unit
XCTL5    VRING VCTRL_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ replica unit
XCTL6    VRING VCTRL_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ replica unit
XCTL7    VRING VCTRL_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ replica unit
XCTL8    VRING VCTRL_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ replica unit
XCTL9    VRING VCTRL_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ replica unit
XCTL10   VRING VCTRL_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ replica unit
XCTL11   VRING VCTRL_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ replica unit
XCTL12   VRING VCTRL_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ replica unit
XCTL13   VRING VCTRL_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ replica unit
XCTL14   VRING VCTRL_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ replica unit
XCTL15   VRING VCTRL_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ replica unit
XCTL16   VRING VCTRL_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ replica unit

* Gate switch
* The gates, not the drains, are switched so that no DC current flows through
* a switch and the active units keep exactly the bias of the OTA load.
XSELN    VCTRL_SW RANGE_B VCTRL VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes VCTRL up to about 1.1 V
XSELP    VCTRL_SW RANGE   VCTRL VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt, little leakage into VCTRL when off
XSELU    VCTRL_SW RANGE_B VDD   VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt, little leakage into VCTRL when off

* Keep-alive current
* The ring must keep running at VCTRL = VDD, but a current that flows at lock
* would follow VDD. The stack is therefore enabled only when VCTRL comes within
* about 0.4 V of VDD, where KEEP_B is pulled low. Only the end device of each
* stack is switched, so that no inner node floats at -40 C.
XKD      KEEP_B VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1    L=1  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 for leakage at 125 C
XKN1     KEEP_B VDD   KN1 VSS sky130_fd_pr__nfet_01v8     W=0.42 L=18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak stack, L=20 fails at ss
XKN2     KN1    VDD   KN2 VSS sky130_fd_pr__nfet_01v8     W=0.42 L=18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak stack, L=20 fails at ss
XKN3     KN2    VCTRL VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak stack, L=20 fails at ss
XKA1     KA1    KEEP_B VDD VDD sky130_fd_pr__pfet_01v8    W=0.42 L=18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long stack, 0.15 uA at tt
XKA2     KA2    VSS    KA1 VDD sky130_fd_pr__pfet_01v8    W=0.42 L=18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long stack, 0.15 uA at tt
XKA3     KA3    VSS    KA2 VDD sky130_fd_pr__pfet_01v8    W=0.42 L=18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long stack, 0.15 uA at tt
XKA4     VRING  VSS    KA3 VDD sky130_fd_pr__pfet_01v8    W=0.42 L=18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long stack, 0.15 uA at tt

XCRAIL   VRING VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF, holds VRING through each edge

*-------------------------------------------------------------------------------
* Ring
*-------------------------------------------------------------------------------
* Five stages from VRING. The PMOS wells sit at VRING. Lengths keep the off
* current at ff and 125 C well below the keep-alive current.
XRN1     RING2 RING1 VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, runs near threshold
XRP1     RING2 RING1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1    nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ L=1 for leakage
XRN2     RING3 RING2 VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, runs near threshold
XRP2     RING3 RING2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1    nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ L=1 for leakage
XRN3     RING4 RING3 VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, runs near threshold
XRP3     RING4 RING3 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1    nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ L=1 for leakage
XRN4     RING5 RING4 VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, runs near threshold
XRP4     RING5 RING4 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1    nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ L=1 for leakage
XRN5     RING1 RING5 VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, runs near threshold
XRP5     RING1 RING5 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1    nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ L=1 for leakage

* Stage loads
XCR1     RING1 VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 $ sets 40 MHz at VCTRL = 0.8 V
XCR2     RING2 VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 $ sets 40 MHz at VCTRL = 0.8 V
XCR3     RING3 VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 $ sets 40 MHz at VCTRL = 0.8 V
XCR4     RING4 VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 $ sets 40 MHz at VCTRL = 0.8 V
XCR5     RING5 VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 $ sets 40 MHz at VCTRL = 0.8 V

* Range trim loads
* VRING falls by about a fifth when the current drops to a quarter, which alone
* would lock the 2.5 MHz range near 0.9 V. These loads are added on that range
* so that both ranges lock at the same VCTRL.
XSN1     SW1 RANGE   RING1 VSS   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, RC well under a stage delay
XSP1     SW1 RANGE_B RING1 VRING sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ covers the top of the swing
XSD1     SW1 RANGE_B VSS   VSS   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the idle plate at VSS
XSN2     SW2 RANGE   RING2 VSS   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, RC well under a stage delay
XSP2     SW2 RANGE_B RING2 VRING sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ covers the top of the swing
XSD2     SW2 RANGE_B VSS   VSS   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the idle plate at VSS
XSN3     SW3 RANGE   RING3 VSS   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, RC well under a stage delay
XSP3     SW3 RANGE_B RING3 VRING sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ covers the top of the swing
XSD3     SW3 RANGE_B VSS   VSS   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the idle plate at VSS
XSN4     SW4 RANGE   RING4 VSS   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, RC well under a stage delay
XSP4     SW4 RANGE_B RING4 VRING sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ covers the top of the swing
XSD4     SW4 RANGE_B VSS   VSS   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the idle plate at VSS
XSN5     SW5 RANGE   RING5 VSS   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, RC well under a stage delay
XSP5     SW5 RANGE_B RING5 VRING sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ covers the top of the swing
XSD5     SW5 RANGE_B VSS   VSS   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the idle plate at VSS
XCS1     SW1 VSS sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 $ equal lock VCTRL on both ranges at tt
XCS2     SW2 VSS sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 $ equal lock VCTRL on both ranges at tt
XCS3     SW3 VSS sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 $ equal lock VCTRL on both ranges at tt
XCS4     SW4 VSS sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 $ equal lock VCTRL on both ranges at tt
XCS5     SW5 VSS sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 $ equal lock VCTRL on both ranges at tt

*-------------------------------------------------------------------------------
* Level shifter
*-------------------------------------------------------------------------------
* Tail from four more units on VCTRL, so its speed tracks the ring. They stay
* on in both ranges, because a quarter of the tail is too slow for the output.
XLT1     TAIL VCTRL    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ 2 uA tail at lock
XLT2     TAIL VCTRL    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ 2 uA tail at lock
XLT3     TAIL VCTRL    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ 2 uA tail at lock
XLT4     TAIL VCTRL    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.56 L=8 nf=1 ad=0.16 as=0.16 pd=1.70 ps=1.70 $ 2 uA tail at lock
XLK1     LK1  VSS      VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the shifter alive at VCTRL = VDD
XLK2     TAIL VSS      LK1 VDD sky130_fd_pr__pfet_01v8     W=0.42 L=18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the shifter alive at VCTRL = VDD

* PMOS pair on two adjacent stages
* The pair inputs sit near VSS, where a PMOS pair keeps its tail headroom at
* any ring swing down to about 0.3 V.
XLPA     DA RING1 TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small load on the ring
XLPB     DB RING2 TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small load on the ring

* Mirrors to a full-swing output
XLDA     DA    DA VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode
XLDB     DB    DB VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode
XLNO     LSOUT DA VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1:1 pull-down
XLNM     PD    DB VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half current in the PMOS diode
XLPD     PD    PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode
XLPO     LSOUT PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2:1, pull-up equals pull-down

*-------------------------------------------------------------------------------
* Output
*-------------------------------------------------------------------------------
XO1N     OUT1    LSOUT VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits crowbar on slow edges
XO1P     OUT1    LSOUT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate, keeps LSOUT fast
XO2N     CLK_VCO OUT1  VSS VSS sky130_fd_pr__nfet_01v8     W=1    L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 20 fF in about 150 ps
XO2P     CLK_VCO OUT1  VDD VDD sky130_fd_pr__pfet_01v8     W=2    L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 20 fF in about 150 ps

*-------------------------------------------------------------------------------
* Estimated wire loads
*-------------------------------------------------------------------------------
Cw_VCTRL     VCTRL    VSS 3f
Cw_VCTRL_SW  VCTRL_SW VSS 3f
Cw_RANGE     RANGE    VSS 3f
Cw_RANGE_B   RANGE_B  VSS 3f
Cw_VRING     VRING    VSS 5f
Cw_KA1       KA1      VSS 1f
Cw_KA2       KA2      VSS 1f
Cw_KA3       KA3      VSS 1f
Cw_KEEP_B    KEEP_B   VSS 2f
Cw_KN1       KN1      VSS 1f
Cw_KN2       KN2      VSS 1f
Cw_RING1     RING1    VSS 2f
Cw_RING2     RING2    VSS 2f
Cw_RING3     RING3    VSS 1f
Cw_RING4     RING4    VSS 1f
Cw_RING5     RING5    VSS 1f
Cw_SW1       SW1      VSS 1f
Cw_SW2       SW2      VSS 1f
Cw_SW3       SW3      VSS 1f
Cw_SW4       SW4      VSS 1f
Cw_SW5       SW5      VSS 1f
Cw_TAIL      TAIL     VSS 2f
Cw_LK1       LK1      VSS 1f
Cw_DA        DA       VSS 1f
Cw_DB        DB       VSS 1f
Cw_PD        PD       VSS 1f
Cw_LSOUT     LSOUT    VSS 2f
Cw_OUT1      OUT1     VSS 1f
Cw_CLK_VCO   CLK_VCO  VSS 3f

.ends fll_vco
