# Layout: wiring capacitance on TAP_10M and VC

The first complete layout passed DRC and LVS, but its extracted netlist held 117 fF on TAP_10M against a budget
of 10 fF, and 311 fF on VC. All spines stood at the right edge of the cell, so every multi-channel net ran a track
across the whole width in each channel it used, and the discharge switches sat in the transistor row, far from
the R0 array.

The spines now stand at the median of their terminals, clear of the plate drops. The discharge switches and the
replica sit in the R0 row next to the last unit of their string, transistors hang from the top of their row so
their drain stubs are short, and VC, TAP_10M, TAP_2M5 and SERIES take the tracks nearest the devices. The trim
switches follow the order of the bank columns above them.

TAP_10M is now 16.6 fF and VC 141.0 fF. About 50 fF of VC belongs to the MIM units as Magic extracts them, and
TAP_10M is still over its budget.
