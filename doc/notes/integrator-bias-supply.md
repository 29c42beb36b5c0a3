# A resistor-fed OTA bias moves Vbal with VDD

With the OTA tail fed from a plain res_xhigh_po resistor (2.4 Mohm from VDD into the diode at IBIAS), the tail
current follows VDD - VGS. From 1.62 V to 1.98 V at tt it rises by a third, and VDD - Vbal (the balance point
measured from VDD) rises by 69 mV. The ring is current-fed, so its locked control current is meant to stay fixed
against VDD, and VCTRL - Vbal then moves by the same 69 mV. Divided by A K_FE (136 x 0.62 V) this is 0.08% of
frequency over the supply range, or 0.23 %/V, more than half of the specification's 0.4 %/V.

The balance point tracks the VCO only while the load units carry the same current as the control units. A bias
that scales with VDD breaks that match by ln(I ratio)/k, with k about 4 /V for the replica unit.

fll_bias is now a peaking current source. A res_xhigh_po leg sets I1 into M1, R2 (res_high_po) drops I1 R2 near
n VT between the gates of M1 and M2, and M2 runs at I1 exp(-I1 R2 / n VT), which is flat in I1 at the peak. A PMOS
mirror turns it into IBIAS. Over 1.62 V to 1.98 V the same OTA now moves VDD - Vbal by 0.9 mV end to end (3 mV at
most inside the range). There is no feedback loop, so there is no start-up state to guard.
