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
