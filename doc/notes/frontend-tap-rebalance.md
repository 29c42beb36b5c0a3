# Front end: TC tap balanced against the rest of the loop

With VR at joint 67, the whole loop trimmed at 27 C at tt read a frequency error of -0.37% at -40 C and +0.38% at 125 C in the accuracy_10m run, a residual of about +45 ppm/K. The front end alone moves its balance period by +0.25% at -40 C and -0.13% at 125 C at tt with the res_xhigh_po TC restored, so the rest of the loop adds +0.12% of period at -40 C and -0.24% at 125 C. Added to the front end's own drift at each corner, this gives 0.57% at the slow corner at 125 C. With the kit's flat res_xhigh_po the same front end reads -2.24% and +4.71% at tt.

The table gives the change of the balance period from 27 C, nominal code, 10 MHz leg, for VR at each joint, and the worst magnitude over the three corners after adding the loop's extra drift measured at tt. Each row comes from the balance search of the frontend_drift testbench (`python3 -m clipfll.frontend drift`) with the corner headers of `signoff sim signoff/fll_frontend.toml frontend_drift --corner tt|slow|fast`, on copies of the schematic with its estimated wire loads and the four-plate C0 fixed part, and VR moved with five joints left open on each side.

| joint | period at 27 C, tt | tt -40 C | tt 125 C | slow -40 C | slow 125 C | fast -40 C | fast 125 C | worst with loop |
|-------|--------------------|----------|----------|------------|------------|------------|------------|-----------------|
| 53    | 72.2 ns            | -0.07%   | +0.41%   | -0.10%     | +0.25%     | -0.09%     | +0.63%     | 0.38%           |
| 55    | 75.8 ns            | -0.03%   | +0.34%   | -0.06%     | +0.17%     | -0.05%     | +0.57%     | 0.32%           |
| 57    | 79.6 ns            | +0.01%   | +0.27%   | -0.01%     | +0.10%     | -0.01%     | +0.50%     | 0.25%           |
| 58    | 81.5 ns            | +0.03%   | +0.23%   | +0.01%     | +0.06%     | +0.01%     | +0.46%     | 0.22%           |
| 59    | 83.4 ns            | +0.06%   | +0.20%   | +0.03%     | +0.02%     | +0.03%     | +0.43%     | 0.22%           |
| 60    | 85.4 ns            | +0.08%   | +0.16%   | +0.06%     | -0.02%     | +0.05%     | +0.39%     | 0.26%           |
| 61    | 87.4 ns            | +0.10%   | +0.12%   | +0.08%     | -0.06%     | +0.07%     | +0.35%     | 0.30%           |
| 63    | 91.5 ns            | +0.15%   | +0.04%   | +0.13%     | -0.14%     | +0.12%     | +0.27%     | 0.39%           |
| 65    | 95.6 ns            | +0.19%   | -0.05%   | +0.18%     | -0.23%     | +0.17%     | +0.19%     | 0.48%           |
| 67    | 100.0 ns           | +0.25%   | -0.13%   | +0.23%     | -0.33%     | +0.22%     | +0.11%     | 0.57%           |

Joint 58 is the best tap, at 0.22% set by the fast corner at 125 C. The slow and fast corners stay 0.38% to 0.44% apart at 125 C at every joint, and no tap removes that spread. One joint moves the drift by about 4 ppm/K but also the balance period by 2.4%, because the ratio R1/R2 moves with it. At joint 58 the nominal code balances 18.5% short at every corner, and the fast corner would need 1.64 pF on VC, beyond the 1.41 pF of the trim. The tap therefore moves only together with a re-centred period. R0 legs of 5 and 20 units bring the tt balance to 102.1 ns and change the drift by less than 0.02% at every corner. The move also rescales XMREP (Ron_rep/R2 = 1.31 Ron/R0 at x = 0.77) and XCVR_UP (1.29 pF, R2/R1 of XCVR_DN), and the schematic keeps joint 67 until both changes land.

The extracted front end reads +0.38% at -40 C and -0.37% at 125 C at tt at joint 67. Its difference to the schematic is +0.14% and -0.23% at all three corners to within 0.01%, and it falls to within 0.03% of the schematic when the extracted wiring capacitors are left out. If it stays, the same sum puts the loop's worst case at joint 67 near 0.8% and the best joint about six joints further up, near 52, so the tap is chosen again on the extracted core once the layout is final.

The tap was chosen again on the extracted front end, with the loop's extra drift measured at tt (+0.12% at -40 C, -0.24% at 125 C) added at every corner. R0 is re-centred by its number of units, because the five high_po units of R2 keep R0's unit and their length is a TC knob of its own: at joint 52, units lengthened to 12.75 um brought the tt period to 96.9 ns but moved the drift to +1.16% at -40 C and -1.83% at 125 C. Legs of 6 and 24 units balance joints 50 and 51 near 100 ns, and shortening every unit to 7.86 um moves the drift by about 1.6 joints per percent of the unit's value. The table gives the change of the balance period from 27 C, nominal code, 10 MHz leg, from `signoff sim signoff/fll_frontend.toml frontend_drift --corner tt|slow|fast` on the extracted netlist of a copy of each layout, with five joints left open on each side of VR and every layout passing `signoff run signoff/fll_frontend.toml --only drc,lvs`.

| joint | R0 legs, unit       | period at 27 C, tt | tt -40 C | tt 125 C | slow -40 C | slow 125 C | fast -40 C | fast 125 C | worst with loop |
|-------|---------------------|--------------------|----------|----------|------------|------------|------------|------------|-----------------|
| 48    | 6 and 24, 8.06 um   | 94.3 ns            | +0.04%   | +0.17%   | +0.02%     | +0.05%     | +0.05%     | +0.35%     | 0.19%           |
| 50    | 6 and 24, 8.06 um   | 99.7 ns            | +0.07%   | +0.14%   | +0.05%     | +0.01%     | +0.07%     | +0.31%     | 0.23%           |
| 51    | 6 and 24, 7.86 um   | 100.5 ns           | +0.04%   | +0.21%   | +0.01%     | +0.08%     | +0.04%     | +0.38%     | 0.16%           |
| 51    | 6 and 24, 8.06 um   | 102.4 ns           | +0.08%   | +0.12%   | +0.06%     | -0.01%     | +0.08%     | +0.29%     | 0.25%           |
| 52    | 6 and 24, 8.06 um   | 105.2 ns           | +0.10%   | +0.09%   | +0.08%     | -0.04%     | +0.10%     | +0.27%     | 0.28%           |
| 54    | 6 and 24, 8.06 um   | 110.8 ns           | +0.13%   | +0.04%   | +0.11%     | -0.09%     | +0.13%     | +0.22%     | 0.33%           |
| 56    | 6 and 24, 8.06 um   | 116.7 ns           | +0.16%   | -0.01%   | +0.14%     | -0.16%     | +0.16%     | +0.18%     | 0.40%           |

Joint 51 with 7.86 um units is the best tap found, at 0.16% with the loop, where the -40 C side at tt and fast and the slow corner at 125 C come out equal. Its nominal code balances at 100.5 ns at tt. The move rescales XMREP to W = 1.81 (Ron_rep/R2 = 1.26 Ron/R0 at x = 0.62) and XCVR_UP to 28.14 um (1.61 pF, R2/R1 of XCVR_DN), and VR sits at 0.616 of VDD. A copy of the layout with these changes measures 228.7 um by 137.7 um with 1133 fF of wiring, and `signoff run signoff/fll_frontend.toml --only drc,lvs,pex,faults` passes on it.

The change is in the design. Joint 51 moves VR from 0.50 to 0.62 of VDD, which leaves the native sample switches
less overdrive, raises the OTA's input common mode to about 1.0 V at 1.62 V, and lowers K_FE from 0.62 V to
0.54 V. Its checks, on the extracted front end at tt, slow and fast (`make findings`, with the integrator
testbenches' inputs moved to 0.616 VDD), are in the design review's second table of block figures: the sampling
share of VIN is 0.78 to 0.81 and the 2.5 MHz leg balances at 2.500 MHz at tt at the nominal code. The OTA's lvt
input pair did not hold the higher inputs where the loop locks at slow and -40 C, and the 2.5 MHz loop read -2.8%
there; the pair is now svt (design note "Integrator: the lvt input pair fails at VR = 0.62 VDD"), with A of 42.4
to 45.2 dB and L of 0.152 to 0.228 on both ranges.

Two testbenches failed on the new front end and were mended. The typ testbench, a plain deck that starts the loop
at a fixed VCTRL, read its 10 MHz run as not settled, because the loop at the lower L took 36 of its 64 periods; it
now runs 80. The leakage testbench read 12 nA into VC at tt, which was the idle 24-unit leg still following VC
60 ns after the probe stopped; it now holds VC at the balance point and reads after 250 ns (0.014 nA at tt).

The whole loop with the TC restored, trimmed at 27 C, reads -0.21%, -0.04% and +0.02% at -40 C, 27 C and 125 C at
tt, -0.27%, -0.09% and +0.21% at slow and +0.05%, +0.14% and -0.15% at fast (accuracy_10m in the `.ci/run` of
commit 1631f2d, with the svt input pair), against 0.70%, 0.69% and 0.37% worst at joint 67. The stretch row of
0.5% is met at every corner. The same testbench estimates what the part would read with the kit's flat
res_xhigh_po from the front end's balance with either device: at tt -2.21% and +4.64% of period at -40 C and
125 C in place of +0.04% and +0.20%, so 4.22% of frequency at worst.
