# Integrator: the lvt input pair fails at VR = 0.62 VDD

When the TC tap moved to joint 51, VIN and VRS rose from 0.50 to 0.62 of VDD. The accuracy_2m5 testbench at the slow
corner (ss, 1.62 V) then read -2.84% at -40 C and -2.67% at 27 C, against -0.28% at 125 C, while tt and fast read
0.07% and 0.28% (`CLIPFLL_FULL=1 signoff sim signoff/clip_fll.toml accuracy_2m5 --corner tt,slow,fast` on the
circuits of commit cc01ce9). The loop locked with VCTRL at 0.42 V at -40 C and 0.48 V at 27 C, and the inputs sat at
0.98 V.

Cause. The OTA's input pair was nfet_01v8_lvt, chosen for the tail's headroom when the inputs sat at 0.81 V. With
the gates at 0.98 V and VCTRL at 0.42 V, the device on the VCTRL side leaves saturation, and the OTA's gain at that
output voltage collapses. A copy of the integrator_gain deck at slow, -40 C, with VCTRL held and the input
difference that nulls its current read as the input error, gives for the 2.5 MHz slice:

| VCTRL  | lvt, inputs at 0.50 VDD | lvt, inputs at 0.616 VDD | svt, inputs at 0.616 VDD |
|--------|-------------------------|--------------------------|--------------------------|
| 0.35 V | 2.7 mV                  | 138 mV                   | 9.1 mV                   |
| 0.40 V | 1.5 mV                  | 36 mV                    | 2.4 mV                   |
| 0.45 V | 0.9 mV                  | 8.1 mV                   | 0.9 mV                   |
| 0.50 V | 0.5 mV                  | 1.7 mV                   | 0.4 mV                   |

Through K_FE (0.49 V at slow) 13 mV is the 2.7% that the loop read. The findings testbench integrator_gain did not
show it, because it measures A with VCTRL at Vbal (0.56 V at slow), where the lvt pair still gave 36.5 dB.

Fix. The input pair is nfet_01v8 (svt) at the same W = 1 um and L = 8 um. Its larger VGS lowers the tail node, so
the VCTRL-side device stays in saturation about 50 mV further down: at 0.45 V the input error is what the lvt pair
had there with the inputs at 0.50 VDD. The tail keeps its headroom because the inputs now sit 0.19 V higher.
integrator_gain at tt, slow and fast gives A = 44.9, 45.2 and 42.4 dB on the 10 MHz range (41.0, 38.8 and 39.9 dB
with lvt), L = 0.187, 0.152 and 0.223, and VCTRL - Vbal with the replica current stays at 0.09 to 0.58 mV
(integrator_balance). The slew per cycle does not change.
