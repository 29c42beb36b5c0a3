# Front end: balance period read 0.06% off at reltol 1e-4

The first balance search ran three output periods with trapezoidal integration at reltol 1e-4 and compared the extrapolated VIN with VRS over the last period. At tt its drift from 27 C read +0.18% at -40 C, against +0.25% with the same bench at reltol 1e-6, and gear at 1e-4 read the 125 C change 0.05% off. The absolute balance period moved by up to 0.08% between settings.

Two effects added up. Trapezoidal integration rings after the discharge switch opens, so the held VIN scattered by 30 uV to 50 uV from one period to the next, which is a few ps of discharge time. VRS also crept up by about 0.9 mV over six periods, settling by a ratio of about 0.7 per period, because the charge that XMVRS injects into VR every reset shifts VR through the divider's 86 kohm and its 2 pF of decoupling. A three-period run stopped 0.3 mV short of the settled VRS, or 0.05% of period.

The search now runs six output periods with gear at reltol 1e-5. VIN and the per-period mean of VRS are each extrapolated by their own ratio, and moves that stay below 100 uV without a settling ratio are averaged as noise. Every run after the first starts VIN, VR and VRS from the settled values of the nearest run, so the slow VR mode barely starts. Gear at 1e-5, with six or nine periods and with the step cap halved, agrees with gear and trapezoidal at 1e-6 to 0.01% in drift. One run of six periods takes 6 s to 9 s of CPU, and a balance point needs two to four runs.
