# fll_frontend layout

## 1. Floorplan

The RC front end is drawn in Magic by `make layout`, which runs layout/fll_frontend.tcl in batch and writes
build/layout/fll_frontend.gds. Every device of the schematic is placed by the kit's own generator at its schematic
type and size, and all wiring is straight metal drawn by coordinates. The cell holds four rows of devices separated
by routing channels, and the divider row has one more channel below it. Terminals reach their net's metal 3 track
in the neighbouring channel on a metal 2 stub (metal 4 for MIM plates), and a net that appears in more than one
channel climbs a metal 4 spine placed at the median of its terminals.

The rows are listed below from the bottom of the cell to the top.

| row        | contents                                                                                    |
|------------|---------------------------------------------------------------------------------------------|
| divider    | CVR_UP, CVR_DN, CVRS and CHOLD, the ten short res_xhigh_po runs standing in one array with a dummy at each end, and the four long runs lying in a stack with a dummy above and below |
| R0         | the eight 10 MHz discharge switches, 35 res_high_po units (both R0 legs and the divider's high_po part, interleaved) with a dummy at each end, then the two 2.5 MHz switches and the replica NMOS |
| transistor | coarse trim switches and pull-ups, the sample and reset switches, fine trim switches and pull-ups |
| capacitor  | coarse bank with the fixed part of C0, XCSER, both XCPAR plates, fine bank                   |

The long divider runs (62.99 um and 46.73 um) are each drawn as one resistor, turned across the row, with the R1
and R2 runs alternating in the stack and every level shifted by 1.5 um so that no head stub crosses another head.
The R0 array begins with the last unit of the 10 MHz leg (XR10M_6) and ends with the last units of the divider
and the 2.5 MHz leg (XRH_5, XR2M5_24). Each tap therefore meets its own switches at its own end of the array, in
the same orientation as the replica, and TAP_10M is a short strap with no TAP_2M5 run beside it.

All C0 units are 2.3 um MIM units of 12.0 fF in one array of eight rows framed by a ring of dummy units. The
fixed part takes two columns at each end (7, 7, 7 and 6 units) and the coarse bits take one column each for bits
0 to 3, two for bit 4 and four for bit 5, interleaved as 5 4 5 2 0 1 3 5 4 5 between the fixed columns. The fine
bank is a second array of the same kind built from 2.0 um units. Every dummy resistor and dummy MIM unit has both
terminals on VSS. The trim switches of each bank are placed below it in the order of its columns.

The picture doc/fll_frontend_layout.png is written from the GDS by
`$PYTHON_EXE tools/plot_layout.py build/layout/fll_frontend.gds doc/fll_frontend_layout.png`.

## 2. Area

The cell measures 228.7 um by 137.7 um, an area of 31,487 um² (figure fll_frontend.area_um2 of
`signoff run signoff/fll_frontend.toml --only drc,lvs,pex,faults` on the layout of commit cc01ce9). The coarse array with its fixed columns and the
transistor row below it set the width.

## 3. Parasitic capacitance

The schematic carries no estimated wire loads, and every simulation of the drawn block takes its parasitics from
the extracted netlist, written by `signoff extract signoff/fll_frontend.toml fll_frontend`. Its wiring capacitance
is 1133 fF in all (figure fll_frontend.wiring_fF of the pex check). The table gives the sum of all its capacitors
on each net, from the extraction of the layout of commit cc01ce9, against the budget of the plan's section on
budgets.

| net     | extracted | budget                                         |
|---------|-----------|------------------------------------------------|
| VC      | 148.9 fF  | C0 range 0.72 pF to 1.40 pF counting wiring    |
| TAP_10M | 13.8 fF   | 10 fF on the active R0 tap, junctions included |
| TAP_2M5 | 4.3 fF    |                                                |
| SERIES  | 124.2 fF  |                                                |

Part of these figures belongs to the MIM units themselves. Magic extracts about 0.6 fF from top plate to bottom
plate and 0.19 fF from top plate to substrate for every unit, beside the device. Of the 148.9 fF on VC, 64.0 fF is
to VSS, 32.9 fF to CBOT5, 16.8 fF to CBOT4 and 9.7 fF to SERIES. The bottom plate nets carry 8.0 fF (CBOT0) to
80.5 fF (CBOT5) and 8.4 fF (FBOT0) to 69.2 fF (FBOT5).

TAP_10M is still over its budget, although it no longer runs beside TAP_2M5. Nearly all of its 13.8 fF is to VSS,
spread over the eight discharge switches, each of which brings its drain stub next to the source stub on the other
side of its gate and its own body ring. A shorter strap would need the eight switches drawn as one multi-finger
device with shared drains.

## 4. Trim range

The frontend_trim testbench measures C0 on VC against the trim code at 1 MHz. The figures below come from `signoff
sim signoff/clip_fll.toml frontend_trim --corner tt|slow|fast` on the front end of commit cc01ce9, which simulates
the extracted netlist, because signoff/clip_fll.toml gives fll_frontend its layout. The slow corner runs the high
resistor and capacitor corners at -40 C, and the fast corner the low ones at 125 C.

| figure                        | tt        | slow      | fast      | plan                       |
|-------------------------------|-----------|-----------|-----------|----------------------------|
| C0 at code 0/0                | 0.721 pF  | 0.811 pF  | 0.641 pF  | 0.72 pF or less at tt      |
| C0 at the nominal code 26/32  | 1.038 pF  | 1.192 pF  | 0.901 pF  | near 1.00 pF at tt         |
| C0 at code 63/63              | 1.463 pF  | 1.707 pF  | 1.249 pF  | 1.40 pF or more at tt      |
| code 0/0 over nominal         | 0.695     | 0.680     | 0.711     | 0.781 or less (1/1.28)     |
| code 63/63 over nominal       | 1.410     | 1.432     | 1.386     | 1.333 or more (1/0.75)     |
| coarse step, average          | 11.5 fF   | 13.9 fF   | 9.4 fF    |                            |
| coarse step, 31 to 32         | 17.8 fF   | 20.7 fF   | 15.0 fF   |                            |
| fine span                     | 16.1 fF   | 19.5 fF   | 13.1 fF   |                            |
| fine span over the MSB step   | 0.90      | 0.94      | 0.87      | 1.5 or more                |
| largest fine step             | 0.109%    | 0.112%    | 0.105%    | 0.08% of C0 or less        |
| reset error after 12.5 ns at the largest C0 | 0.044% | 0.085% | 0.032% | 0.01% for 1.4 pF   |
| reset error after 25 ns at the largest C0   | 0.007% | 0.014% | 0.005% |                    |

The range holds the trim that both corners need. At the nominal code the front end balances at 7.956 MHz at slow
and 12.465 MHz at fast (frontend_phases at the same corners), so 10 MHz needs 0.796 and 1.247 of the nominal C0,
against 0.680 and 1.386 that the codes reach. C0 at code 0/0 is 1 fF above the plan at tt. The capacitance on VC counts the
body of the idle R0 leg, which follows VC at 1 MHz, so it grew with the legs of 6 and 24 units. The fine bank
neither bridges the coarse step from 31 to 32 nor keeps its step below 0.08%, and both come from the bottom plate
parasitics, as section 6 states. The reset error after 12.5 ns is above 0.01% at every corner, because the 24 units
of the 2.5 MHz leg follow VC through their own resistance; after 25 ns, one VCO period at 10 MHz, it is at most
0.014%.

## 5. Verification

The checks below were run from the project root with
`signoff run signoff/fll_frontend.toml --only drc,lvs,pex,faults`, which ends with every one of them passing.
DRC takes about 5 s, LVS about 2 s, the extraction about 2 s and the fault about 8 s.

| check   | result                                                     |
|---------|------------------------------------------------------------|
| drc     | no violation (KLayout deck and Magic full rules)           |
| lvs     | matches circuits/fll_frontend.spice                        |
| pex     | passes, 1133 fF of wiring                                  |
| faults  | c0_column_bit caught by lvs                                |

The planted fault c0_column_bit joins one coarse column to bit 4 in place of bit 5, so both bits are drawn with
24 units. LVS reports the merged size of the XCC4 and XCC5 units as different from the schematic. Antenna and
density rules are not run by the drc check.

## 6. Open items

The following items are not met by this layout.

| item                          | state                                                                  |
|-------------------------------|------------------------------------------------------------------------|
| capacitance on TAP_10M        | 13.8 fF extracted against a 10 fF budget that also holds the junctions |
| fine span over the MSB step   | 0.90 at tt, against 1.5                                                |
| largest fine step             | 0.109% of C0 at tt, against 0.08%                                      |
| reset error at the largest C0 | 0.044% at tt after 12.5 ns, against 0.01%                              |

The two fine-bank items share one cause. An off bit adds its bottom plate parasitic in series with its units, and
the small bits carry 8 fF to 11 fF each, almost as much as their own units. A scratch copy of the frontend_trim
testbench that steps the coarse code at fine code 0 (tt, extracted netlist) gives 9.4 fF for bit 0 in place of
12.0 fF, and 17.6 fF to 20.5 fF at the steps where small bits turn off and a large bit turns on (31 to 32, 15 to
16, 23 to 24). The fine bank shows the same, with its largest step from 7 to 8. Resizing XCSER and XCPAR moves the
fine span and the fine step together, and cannot meet both limits while the bottom plates are this large.
