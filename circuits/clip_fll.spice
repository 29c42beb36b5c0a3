* ----------------------------------------------------------------------------
* clip_fll.spice    clip-fll top level, blocks and wiring
* ----------------------------------------------------------------------------

.subckt clip_fll VDD VSS EN RANGE TRIM_C0 TRIM_C1 TRIM_C2 TRIM_C3 TRIM_C4 TRIM_C5
+ TRIM_F0 TRIM_F1 TRIM_F2 TRIM_F3 TRIM_F4 TRIM_F5 CLK_OUT

* RC front end
Xfrontend VDD VSS PH_RST_B PH_RST PH_DCHG_10M PH_DCHG_2M5 PH_SMP PH_SMP_B
+ TRIM_C0 TRIM_C1 TRIM_C2 TRIM_C3 TRIM_C4 TRIM_C5
+ TRIM_F0 TRIM_F1 TRIM_F2 TRIM_F3 TRIM_F4 TRIM_F5 VIN VRS fll_frontend

* Integrator and bias
Xintegrator VDD VSS VIN VRS VCTRL IBIAS EN EN_B RANGE RANGE_B fll_integrator
Xbias VDD VSS IBIAS fll_bias

* VCO
Xvco VDD VSS VCTRL RANGE RANGE_B CLK_VCO fll_vco

* Phase generator
Xphase CLK_VCO EN RANGE PH_RST_B PH_RST PH_DCHG_10M PH_DCHG_2M5 PH_SMP PH_SMP_B
+ CLK_OUT EN_B RANGE_B VDD VSS fll_phase_gen

* Estimated wire loads between blocks
Cw_VIN         VIN         VSS  3f
Cw_VRS         VRS         VSS  3f
Cw_VCTRL       VCTRL       VSS  5f
Cw_IBIAS       IBIAS       VSS  3f
Cw_CLK_VCO     CLK_VCO     VSS  5f
Cw_PH_RST_B    PH_RST_B    VSS  5f
Cw_PH_RST      PH_RST      VSS  5f
Cw_PH_DCHG_10M PH_DCHG_10M VSS  5f
Cw_PH_DCHG_2M5 PH_DCHG_2M5 VSS  5f
Cw_PH_SMP      PH_SMP      VSS  5f
Cw_PH_SMP_B    PH_SMP_B    VSS  5f
Cw_EN_B        EN_B        VSS  5f
Cw_RANGE_B     RANGE_B     VSS  5f
Cw_CLK_OUT     CLK_OUT     VSS  3f

.ends clip_fll
