* ----------------------------------------------------------------------------
* harness.spice    Supply, control drivers and load around clip_fll
* ----------------------------------------------------------------------------
* The including deck sets vsupply, coarse and fine, and writes the supply
* source Vsupply (supply_pin to ground), the sources en_n and range_n that hold
* the complements of EN and RANGE, and the drive of tc0, the coarse LSB, so
* that a run can shape the supply, toggle RANGE and EN, or step the LSB.

* Integration accuracy
* The discharge width is the time reference, so its switch edges must be
* resolved to a few ps. At the default reltol the loop reads several tenths of
* a percent of numerical jitter from the switch turn-off. Every deck also caps
* the step (0.25 ns on 10 MHz, 0.5 ns on 2.5 MHz), because the clock comes from
* the ring and sets no breakpoints.
.option reltol=2e-4

* Supply impedance
Rsupply supply_pin vdd 1

* Control inputs
* EN and RANGE come through kit inverters, each source holding the complement
* of its pin. The static trim pins carry only DC in a run, so a source behind
* a register's output resistance stands in for each driver. The sources
* follow the supply pin, as a register's output would under a stepped or
* rippled supply.
.param edge = 0.2n
.param trim_ohms = 2k
.func pin(level) {vsupply*level}
.func pin_n(level) {vsupply*(1 - level)}
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k + 1))}

Xen_drive    en_n    0 0 vdd vdd en    sky130_fd_sc_hd__inv_1
Xrange_drive range_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

Etc1 tc1_source 0 supply_pin 0 {bit(coarse, 1)}
Etc2 tc2_source 0 supply_pin 0 {bit(coarse, 2)}
Etc3 tc3_source 0 supply_pin 0 {bit(coarse, 3)}
Etc4 tc4_source 0 supply_pin 0 {bit(coarse, 4)}
Etc5 tc5_source 0 supply_pin 0 {bit(coarse, 5)}
Etf0 tf0_source 0 supply_pin 0 {bit(fine, 0)}
Etf1 tf1_source 0 supply_pin 0 {bit(fine, 1)}
Etf2 tf2_source 0 supply_pin 0 {bit(fine, 2)}
Etf3 tf3_source 0 supply_pin 0 {bit(fine, 3)}
Etf4 tf4_source 0 supply_pin 0 {bit(fine, 4)}
Etf5 tf5_source 0 supply_pin 0 {bit(fine, 5)}
Rtc1 tc1_source tc1 {trim_ohms}
Rtc2 tc2_source tc2 {trim_ohms}
Rtc3 tc3_source tc3 {trim_ohms}
Rtc4 tc4_source tc4 {trim_ohms}
Rtc5 tc5_source tc5 {trim_ohms}
Rtf0 tf0_source tf0 {trim_ohms}
Rtf1 tf1_source tf1 {trim_ohms}
Rtf2 tf2_source tf2 {trim_ohms}
Rtf3 tf3_source tf3 {trim_ohms}
Rtf4 tf4_source tf4 {trim_ohms}
Rtf5 tf5_source tf5 {trim_ohms}

* Device under test
Xdut vdd 0 en range tc0 tc1 tc2 tc3 tc4 tc5 tf0 tf1 tf2 tf3 tf4 tf5 clk_out clip_fll
Cload clk_out 0 20f
