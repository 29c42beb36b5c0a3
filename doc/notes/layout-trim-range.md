# Layout: trim range lost to extraction

The first extraction of the front end moved the whole C0 trim range up. At tt, code 0/0 gave 0.908 pF against at
most 0.72 pF, the nominal code 26/32 gave 1.199 pF against about 1.00 pF, and code 63/63 gave 1.589 pF. The fine
span covered only 0.97 of the coarse step from 31 to 32.

The fixed part had been sized against estimated wire loads of a few fF, while the drawn block puts 141 fF of wiring
and MIM parasitics on VC. The bottom plates of the banks carry 8 fF to 80 fF each, so an off bit still adds its
parasitic in series with its units, which lifts code 0/0 and narrows the range.

The estimated wire loads are gone from the schematic, and the fixed part is now 27 units in the coarse array
(two columns at each end, inside the same dummy ring) in place of four 8.04 um plates. The coarse and fixed units
grew from 2.2 um to 2.3 um (12.0 fF) to win back the span. At tt the extracted range is 0.695 pF to 1.436 pF with
the nominal code at 1.011 pF, and it covers R0 C0 from 0.75 to 1.28 at the slow and fast corners. The fine span
over the MSB step (0.91) and the largest fine step (0.113%) are still not met, because the small bits' bottom
plate parasitics are close to their own capacitance.
